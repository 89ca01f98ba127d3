#!/usr/bin/env python3
"""restref mode edges and supply dip"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy  # noqa: E402

import post  # noqa: E402
from restref_measure import MeasureError  # noqa: E402
from restref_measure.state import join, traces  # noqa: E402
from sweep import EDGE_AT, POWER_UP_SECONDS, STEP_SECONDS, Chain, progress  # noqa: E402

# residual wander
# Settled, a sleep VREF still moves 0.1 to 0.3 mV over the last third of a tight run, and at slow_cold it settled
# 0.6 mV apart after a power-up and after FAST. A settled FAST VREF sat up to 0.4 mV apart between runs with other
# maximum steps. mode.shift_pct therefore carries about 0.1 % of numerical spread, and brownout.restart_mv 0.3 mV.

# after the FAST-to-sleep edge, a coarse run of twice the 45.6 ms in which VREF comes back within 1 % at typical
# The tight runs after it are the ones judged, and VREF moves far less than the 1 % band in the coarse part.
RECOVER_SECONDS = 0.1

# the sleep-to-FAST edge 200 ms after the FAST-to-sleep edge at typical
# The off banks' floating nodes still discharge then (DVB fell from 0.98 to 0.71 V in the first 150 ms at typical),
# and a shorter sleep made the dip after the next edge 18 mV smaller, so the settled sleep state is held coarse until
# then.
SLEEP_SECONDS = 0.2
FAST_SECONDS = 0.06

# FAST runs with a maximum step of a twenty-thousandth of the run, and of FAST_STEP at most in the tight ones
# At slow_cold a settled FAST VREF moved 0.47 mV over the last third of a 180 ms run with a two-thousandth, 0.14 mV
# with an eight-thousandth and 0.04 mV with this, and its level differed by up to 0.4 mV between the three.
FAST_STEPS = 20000

DIP_VOLTS = 0.5
DIP_EDGE = 10e-6
DIP_LENGTH = 100e-6

# after the dip, a coarse run of five times the 10 ms time constant of VREF coming back at typical, then tight runs
# A tight run straight after the dip still moved 0.31 mV over its last third at slow_cold, so that the bench needed a
# second one and ran past 25 minutes. Both settled values now come from tight runs that start from a coarse state.
DIP_RECOVER_SECONDS = 0.05

# load the supply source through the dip
# At 0.5 V the supply current nets to a fraction of a picoampere between device currents a hundred times larger,
# so that its branch could not converge within abstol and the step collapsed (note "Timestep too small in the
# supply dip").
# The load is the source's own and leaves VDD, and so the circuit, exactly as before.
BLEED_OHMS = 1e9


def keep(path, record):
    """Write a joined record as CSV, time first, for plots."""
    names = ["time"] + sorted(name for name in record if name != "time")
    numpy.savetxt(path, numpy.column_stack([record[name] for name in names]), delimiter=",", header=",".join(names))


def mode(folder, temperature, supply):
    vectors = post.MODE_TRACES + ["v(vdd)", "i(vdd)"]

    # save the device currents under their own names, which the raw file wraps in i()
    currents = [name[2:-1] for name in list(post.COLLECTORS.values()) + list(post.UNITS.values())]

    def chain(mode):
        return Chain(folder, mode, steps=FAST_STEPS if mode == "fast" else 200, currents=currents)

    # settle in FAST
    fast = chain("fast")
    vref, state = fast.settle("mode_fast", temperature, 0.0, supply, POWER_UP_SECONDS["fast"])
    settled = traces(fast.raw, vectors)
    progress(f"mode: FAST settled at {vref:.6f} V")

    # leave FAST, then come back
    into_sleep, sleep_end, state = chain("sleep").follow("mode_sleep", temperature, supply, STEP_SECONDS["sleep"],
                                                         state, vectors, coarse=RECOVER_SECONDS,
                                                         least=SLEEP_SECONDS, edge=EDGE_AT)
    into_fast, _, _ = chain("fast").follow("mode_back", temperature, supply, FAST_SECONDS, state, vectors,
                                           edge=EDGE_AT)
    record = join([settled, into_sleep, into_fast])
    keep(folder / "mode.csv", record)
    post.mode(record, sleep_end=settled["time"][-1] + sleep_end)


def dip_supply(supply):
    """VDD of the dip run: 100 us at 0.5 V, with 10 us edges, from EDGE_AT."""
    corners = [EDGE_AT, EDGE_AT + DIP_EDGE, EDGE_AT + DIP_LENGTH, EDGE_AT + DIP_LENGTH + DIP_EDGE]
    return [(0.0, supply)] + list(zip(corners, [supply, DIP_VOLTS, DIP_VOLTS, supply]))


def brownout(folder, temperature, supply):
    vectors = ["v(vref)", "v(vdd)", "i(vdd)"]

    # settle in sleep
    sleep = Chain(folder, "sleep")
    vref, state = sleep.settle("brownout_start", temperature, 0.0, supply, POWER_UP_SECONDS["sleep"])
    settled = traces(sleep.raw, vectors)
    progress(f"brownout: sleep settled at {vref:.6f} V")

    # dip, then settle again
    after, _, _ = sleep.follow("brownout_dip", temperature, supply, STEP_SECONDS["sleep"], state, vectors,
                               coarse=DIP_RECOVER_SECONDS, supply_points=dip_supply(supply), bleed=BLEED_OHMS)
    record = join([settled, after])
    keep(folder / "brownout.csv", record)
    post.brownout(record)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("mode", "brownout"))
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature, supply = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    try:
        {"mode": mode, "brownout": brownout}[arguments.bench](folder, temperature, supply)
    except (MeasureError, KeyError, OSError) as error:
        print(f"{arguments.bench} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
