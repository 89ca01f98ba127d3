#!/usr/bin/env python3
"""restref bench figures"""

import argparse
import os
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError  # noqa: E402
from restref_measure.figures import average, emit, settling_time, worst  # noqa: E402
from restref_measure.rawfile import read_traces  # noqa: E402

BROWN_OUT = 0.120
MODE_EDGE = 0.120
UNIT_COUNTS = {"q1": 24, "q2": 192}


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


def vref(folder):
    traces = read_traces(folder / "vref.raw", ["v(vref)"])
    time, volts = traces["time"], traces["v(vref)"]
    settle = settling_time(time, volts, 0.0)
    emit("vref_v", volts[-1])
    emit("settle_ms", 1e3 * settle)


def power(folder):
    traces = read_traces(folder / "power.raw", ["v(vref)", "i(vdd)", "v(vdd)"])
    time, volts, current, supply = traces["time"], traces["v(vref)"], traces["i(vdd)"], traces["v(vdd)"]
    settling_time(time, volts, 0.0)
    emit("sleep_nw", -1e9 * average(time, current * supply, time[-1] - 0.1, time[-1]))


def brownout(folder):
    traces = read_traces(folder / "brownout.raw", ["v(vref)"])
    time, volts = traces["time"], traces["v(vref)"]

    # settled before the dip, then again after it
    early_time, early_volts = before(time, volts, BROWN_OUT)
    settling_time(early_time, early_volts, 0.0)
    settling_time(time, volts, BROWN_OUT)
    emit("restart_mv", 1e3 * (volts[-1] - early_volts[-1]))


def startup(folder):
    nodes = ["v(vref)", "v(xdut.xcore.e2)", "v(xdut.xcore.mlb)"]
    nodes += [f"v(xdut.xstack.s{index})" for index in range(12)]
    nodes += [f"v(xdut.xstack.b{index})" for index in range(1, 13)]
    traces = read_traces(folder / "startup.raw", nodes)
    time, volts = traces["time"], traces["v(vref)"]
    emit("fast_ms", 1e3 * settling_time(time, volts, 0.0))

    # largest gate-to-well voltage of any leakage unit
    stack = [traces[f"v(xdut.xstack.s{index})"] for index in range(12)] + [volts]
    across = [traces["v(xdut.xcore.e2)"], traces["v(xdut.xcore.mlb)"]]
    across += [stack[index + 1] - stack[index] for index in range(12)]
    across += [traces[f"v(xdut.xstack.b{index + 1})"] - stack[index] for index in range(12)]
    peaks = [float(numpy.max(numpy.abs(trace))) for trace in across]
    emit("oxide_max_v", worst(peaks, "max")[0])


def mode(folder):
    devices = {"q1": "xq1.xq1", "q2": "xq2.xq1", "q1_bank": "xq1b.xq1", "q2_bank": "xq2b.xq1"}
    names = ["v(vref)"] + [f"@q.xdut.xcore.{path}.qnpn13g2[{pin}]" for path in devices.values() for pin in ("ic", "ib")]
    traces = read_traces(folder / "mode.raw", names)
    time, volts = traces["time"], traces["v(vref)"]

    # settled in each mode
    sleep_time, sleep_volts = before(time, volts, MODE_EDGE)
    settling_time(sleep_time, sleep_volts, 0.0)
    settling_time(time, volts, MODE_EDGE)
    sleep, fast = sleep_volts[-1], volts[-1]
    emit("shift_pct", 100.0 * abs(fast - sleep) / sleep)

    # base current share at C1
    def pin(device, which, when):
        return value_at(time, traces[f"@q.xdut.xcore.{devices[device]}.qnpn13g2[{which}]"], when)

    for label, when, banks in (("sleep", MODE_EDGE, ()), ("fast", time[-1], ("_bank",))):
        base = collector = 0.0
        for suffix in ("",) + banks:
            base += sum(UNIT_COUNTS[device] * pin(device + suffix, "ib", when) for device in ("q1", "q2"))
            collector += UNIT_COUNTS["q1"] * pin("q1" + suffix, "ic", when)
        emit(f"base_share_{label}_pct", 100.0 * base / (base + collector))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("vref", "power", "brownout", "startup", "mode"))
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        {"vref": vref, "power": power, "brownout": brownout, "startup": startup, "mode": mode}[arguments.bench](folder)
    except MeasureError as error:
        print(f"{arguments.bench} figures failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
