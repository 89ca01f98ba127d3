# Raw file test cases

The raw files of ngspice's binary format were written by `make_cases.py`, which runs ngspice in batch on small decks, so you only need to run it again (`python3 tests/cases/make_cases.py` from the tree root) when a case must change. The valid binary raw files hold the single vector v(out) of an RC step of 1 kΩ and 1 µF in `.tran` (`rc_step.raw`), a `.dc` sweep from 0 to 2 V of a divider of two 10 kΩ resistors (`divider_dc.raw`) and an `.ac` sweep of the same RC low-pass (`lowpass_ac.raw`), and the divider again with the current of its upper resistor saved as a device vector, which ngspice names `i(@r1[i])` (`device_current.raw`). The broken cases are derived from the RC step, where `truncated.raw` is cut in the middle of its data, `garbled.raw` keeps the header and carries text in place of the data, and `nan_trace.raw` has one NaN sample in v(out). The text file `not_raw.txt` is no raw file at all, and the empty and random-byte files are made by the tests themselves.

The decks `deck_default_gmin.sp` and `deck_loose_abstol.sp` and the ASCII raw files `state_ascii.raw` and `state_truncated.raw` are typed by hand. The decks lack the options that every bench deck must set, and the ASCII files stand for the settled state that the stepped sweeps carry from run to run, whole and cut short.
