#!/usr/bin/env python3
"""restref bench figures"""

import argparse
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
EDGE_GUARD = 0.2e-3
PULL = "@n.xdut.xstartup.xpull.nsg13_hv_nmos"
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError  # noqa: E402
from restref_measure.figures import average, emit, settling_time, worst  # noqa: E402
from restref_measure.rawfile import device_current, read_traces  # noqa: E402


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(numpy.interp(when, time, value))


def before(time, value, when):
    """The part of a trace up to a time, so that a settled check sees only that window."""
    keep = time <= when
    if keep.sum() < 3:
        raise MeasureError(f"fewer than three samples before {when:g} s")
    return time[keep], value[keep]


def overshoot_pct(volts):
    """How far a power-up rises above its final value, in percent of it (zero when it never does)."""
    return 100.0 * max(0.0, float(numpy.max(volts)) - volts[-1]) / volts[-1]


def release_time(time, current):
    """When the start-up's pull on PG last falls through a hundredth of its peak."""
    magnitude = numpy.abs(current)
    peak = float(numpy.max(magnitude))
    if peak <= 0.0:
        raise MeasureError("the start-up never pulls PG")
    above = numpy.flatnonzero(magnitude >= 0.01 * peak)
    last = above[-1]
    if last == len(time) - 1:
        raise MeasureError("the start-up still pulls PG at the end of the run")

    # interpolate the crossing on a log scale, since the pull falls exponentially
    level = numpy.log(0.01 * peak)
    low, high = numpy.log(max(magnitude[last + 1], 1e-30)), numpy.log(magnitude[last])
    share = (high - level) / (high - low) if high > low else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]))


def vref(folder):
    pull = device_current(PULL, "ids")
    traces = read_traces(folder / "vref.raw", ["v(vref)", pull])
    time, volts = traces["time"], traces["v(vref)"]
    settle = settling_time(time, volts, 0.0)
    emit("vref_v", volts[-1])
    emit("settle_ms", 1e3 * settle)
    emit("peak_pct", overshoot_pct(volts))
    emit("release_ms", 1e3 * release_time(time, traces[pull]))


def power(folder):
    traces = read_traces(folder / "power.raw", ["v(vref)", "i(vdd)", "v(vdd)"])
    time, volts, current, supply = traces["time"], traces["v(vref)"], traces["i(vdd)"], traces["v(vdd)"]
    settling_time(time, volts, 0.0)
    # average over the last third, which the settled check has just judged
    emit("sleep_nw", -1e9 * average(time, current * supply, time[-1] * 2 / 3, time[-1]))


def brownout(traces):
    """Figures of a supply dip from the sleep-mode record of VREF and VDD (time, v(vref), v(vdd))."""
    time, volts, supply = traces["time"], traces["v(vref)"], traces["v(vdd)"]

    # find the dip after the ramp
    ramped = numpy.flatnonzero(supply > 0.999 * supply.max())
    low = numpy.flatnonzero((supply < 0.98 * supply.max()) & (time > time[ramped[0]])) if len(ramped) else []
    if len(low) == 0:
        raise MeasureError("no supply dip after the ramp")
    dip = time[low[0]]

    # settled before the dip, then again after it
    early_time, early_volts = before(time, volts, dip - EDGE_GUARD)
    settling_time(early_time, early_volts, 0.0)
    settling_time(time, volts, dip)
    emit("restart_mv", 1e3 * (volts[-1] - early_volts[-1]))


def stack_node(index):
    """The vector of stack node S<index>; S10 is a port of the stack, for P1's cascode gate, so the core names it."""
    return "v(xdut.xcore.s10)" if index == 10 else f"v(xdut.xcore.xstack.s{index})"


def startup(folder):
    nodes = ["v(vref)", "v(xdut.xcore.e2)", "v(xdut.xcore.mlb)"]
    nodes += [stack_node(index) for index in range(12)]
    nodes += [f"v(xdut.xcore.xstack.b{index})" for index in range(1, 13)]
    pull = device_current(PULL, "ids")
    traces = read_traces(folder / "startup.raw", nodes + [pull])
    time, volts = traces["time"], traces["v(vref)"]
    emit("fast_ms", 1e3 * settling_time(time, volts, 0.0))
    emit("peak_pct", overshoot_pct(volts))
    emit("release_ms", 1e3 * release_time(time, traces[pull]))

    # largest gate-to-well voltage of the core's leakage units
    stack = [traces[stack_node(index)] for index in range(12)] + [volts]
    across = [traces["v(xdut.xcore.e2)"], traces["v(xdut.xcore.mlb)"]]
    across += [stack[index + 1] - stack[index] for index in range(12)]
    across += [traces[f"v(xdut.xcore.xstack.b{index + 1})"] - stack[index] for index in range(12)]
    peaks = [float(numpy.max(numpy.abs(trace))) for trace in across]
    emit("oxide_max_v", worst(peaks, "max")[0])


def edges(time, level, threshold):
    """Times at which a logic waveform crosses threshold, falling and rising, after its first rise."""
    above = level > threshold
    first = numpy.flatnonzero(above)
    if len(first) == 0:
        raise MeasureError("the FAST pin never rises")
    changes = numpy.flatnonzero(above[first[0]:-1] != above[first[0] + 1:]) + first[0] + 1
    falling = [time[index] for index in changes if not above[index]]
    rising = [time[index] for index in changes if above[index]]
    if len(falling) != 1 or len(rising) != 1 or not falling[0] < rising[0]:
        raise MeasureError(f"expected one falling and then one rising FAST edge, found {len(falling)} and {len(rising)}")
    return falling[0], rising[0]


ML_UNIT = "@n.xdut.xcore.xml1.nsg13_lv_pmos"
STACK_UNIT = "@n.xdut.xcore.xstack.xu6.nsg13_lv_pmos"
# instances read for each device, and how many units each stands for
# Each array's units take their base from C1 and X in turn, so its first two units stand for half the array each.
# A bank is one instance with m for each base.
DEVICES = {"q1": {"xq1.xq1": 12, "xq1.xq2": 12}, "q2": {"xq2.xq1": 96, "xq2.xq2": 96},
           "q1_bank": {"xq1b": 1, "xq1bx": 1}, "q2_bank": {"xq2b": 1, "xq2bx": 1}}
COLLECTORS = {path: device_current(f"@q.xdut.xcore.{path}.qnpn13g2", "ic")
              for paths in DEVICES.values() for path in paths}
UNITS = {"ml": device_current(ML_UNIT, "ige"), "stack": device_current(STACK_UNIT, "ige")}
MODE_TRACES = ["v(vref)", "v(fast)"] + list(COLLECTORS.values()) + list(UNITS.values())


def mode(traces, sleep_end=None):
    """Figures of the FAST, sleep and FAST again record (time and MODE_TRACES).

    The sleep window ends at sleep_end where the record holds sleep on after its judged part.
    """
    names, units = COLLECTORS, UNITS
    time, volts = traces["time"], traces["v(vref)"]
    to_sleep, to_fast = edges(time, traces["v(fast)"], 0.5 * numpy.max(traces["v(fast)"]))
    if sleep_end is None:
        sleep_end = to_fast - EDGE_GUARD
    if not to_sleep < sleep_end <= to_fast - EDGE_GUARD:
        raise MeasureError(f"the sleep window ends at {sleep_end:g} s, outside {to_sleep:g} to {to_fast:g} s")

    # settled in each of the three windows
    # Each window ends 0.2 ms before its edge, because VREF moves as soon as the FAST pin reaches the buffer.
    first_time, first_volts = before(time, volts, to_sleep - EDGE_GUARD)
    settling_time(first_time, first_volts, 0.0)
    sleep_time, sleep_volts = before(time, volts, sleep_end)
    recover_sleep = settling_time(sleep_time, sleep_volts, to_sleep)
    recover_fast = settling_time(time, volts, to_fast)
    sleep, fast = sleep_volts[-1], volts[-1]
    emit("shift_pct", 100.0 * abs(fast - sleep) / sleep)

    # excursions after each edge
    into_sleep = sleep_volts[sleep_time > to_sleep]
    into_fast = volts[time > to_fast]
    emit("swing_sleep_mv", 1e3 * numpy.max(numpy.abs(into_sleep - sleep)))
    emit("recover_sleep_ms", 1e3 * recover_sleep)
    emit("dip_fast_mv", 1e3 * (fast - numpy.min(into_fast)))
    emit("recover_fast_ms", 1e3 * recover_fast)

    # base-current residuals at the end of each settled window
    # Q1 against Q2 collector current, and a stack unit's current against an ML unit's, each in percent.
    # Bank currents are the whole bank's, since each bank is one instance with m.
    def pin(name, when):
        return value_at(time, traces[name], when)

    for label, when, suffixes in (("sleep", sleep_end, ("",)), ("fast", time[-1], ("", "_bank"))):
        collector = {device: sum(count * pin(names[path], when)
                                 for suffix in suffixes for path, count in DEVICES[device + suffix].items())
                     for device in ("q1", "q2")}
        emit(f"collector_{label}_pct", 100.0 * (collector["q1"] / collector["q2"] - 1.0))
        emit(f"density_{label}_pct", 100.0 * (pin(units["stack"], when) / pin(units["ml"], when) - 1.0))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("vref", "power", "startup"))
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        {"vref": vref, "power": power, "startup": startup}[arguments.bench](folder)
    except MeasureError as error:
        print(f"{arguments.bench} figures failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
