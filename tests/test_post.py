"""Bench post-script tests."""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import post  # noqa: E402
from post import edges, overshoot_pct  # noqa: E402

from restref_measure import MeasureError  # noqa: E402


# Power-up peak

def test_overshoot_of_a_known_peak():
    time = numpy.linspace(0.0, 1.0, 1001)
    volts = 1.0 + 0.1 * numpy.exp(-((time - 0.2) / 0.05) ** 2)
    volts[-1] = 1.0
    assert overshoot_pct(volts) == pytest.approx(10.0, rel=1e-3)


def test_rise_from_below_has_no_overshoot():
    time = numpy.linspace(0.0, 1.0, 1001)
    assert overshoot_pct(1.0 - numpy.exp(-time / 0.1)) == 0.0


# FAST edges

def pin_waveform(fall, rise, stop=1.0):
    time = numpy.linspace(0.0, stop, 10001)
    level = numpy.where((time > 1e-3) & ((time < fall) | (time >= rise)), 1.8, 0.0)
    return time, level


@pytest.mark.parametrize("fall, rise", [(0.2, 0.7), (0.6, 0.9)])
def test_edges_found_in_order(fall, rise):
    time, level = pin_waveform(fall, rise)
    found = edges(time, level, 0.9)
    assert found == pytest.approx((fall, rise), abs=2e-4)


def test_missing_edge_fails():
    time, level = pin_waveform(0.5, 2.0)
    with pytest.raises(MeasureError, match="one falling and then one rising"):
        edges(time, level, 0.9)


def test_pin_that_never_rises_fails():
    time = numpy.linspace(0.0, 1.0, 101)
    with pytest.raises(MeasureError, match="never rises"):
        edges(time, numpy.zeros_like(time), 0.9)


# mode and brownout figures from a joined record

def mode_record(sleep_level=0.98, fast_level=0.97):
    time = numpy.linspace(0.0, 0.3, 30001)
    fast = numpy.where((time < 0.1) | (time >= 0.25), 1.8, 0.0)
    volts = numpy.full_like(time, fast_level)
    into_sleep = (time >= 0.1) & (time < 0.25)
    volts[into_sleep] = sleep_level + 0.3 * numpy.exp(-(time[into_sleep] - 0.1) / 0.005)
    into_fast = time >= 0.25
    volts[into_fast] = fast_level - 0.5 * numpy.exp(-(time[into_fast] - 0.25) / 0.002)
    record = {"time": time, "v(vref)": volts, "v(fast)": fast}
    # every device's share of a unit collector current, so that Q1 and Q2 match
    for paths in post.DEVICES.values():
        for path, count in paths.items():
            record[post.COLLECTORS[path]] = numpy.full_like(time, 1.0 / (len(paths) * count))
    record[post.UNITS["ml"]] = numpy.full_like(time, 2.0)
    record[post.UNITS["stack"]] = numpy.full_like(time, 1.9)
    return record


def printed(capsys):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_mode_figures(capsys):
    post.mode(mode_record())
    figures = printed(capsys)
    assert figures["shift_pct"] == pytest.approx(100 * 0.01 / 0.98, rel=1e-5)
    assert figures["swing_sleep_mv"] == pytest.approx(300.0, rel=1e-2)
    assert figures["dip_fast_mv"] == pytest.approx(500.0, rel=1e-2)
    assert figures["recover_sleep_ms"] == pytest.approx(5.0 * numpy.log(0.3 / 0.0098), rel=1e-2)
    assert figures["collector_sleep_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["density_fast_pct"] == pytest.approx(-5.0, rel=1e-5)


def test_mode_sleep_window_ends_early(capsys):
    record = mode_record()
    late = record["time"] > 0.2
    record["v(vref)"][late & (record["time"] < 0.25)] += 0.0004
    post.mode(record, sleep_end=0.2)
    assert printed(capsys)["shift_pct"] == pytest.approx(100 * 0.01 / 0.98, rel=1e-5)


def test_mode_sleep_window_outside_sleep():
    with pytest.raises(MeasureError, match="sleep window"):
        post.mode(mode_record(), sleep_end=0.26)


def test_brownout_figure(capsys):
    time = numpy.linspace(0.0, 0.2, 20001)
    supply = numpy.where((time >= 0.1) & (time < 0.1001), 0.5, 1.8)
    volts = numpy.full_like(time, 0.98)
    after = time >= 0.1
    volts[after] = 0.9801 - 0.1 * numpy.exp(-(time[after] - 0.1) / 0.005)
    post.brownout({"time": time, "v(vref)": volts, "v(vdd)": supply})
    assert printed(capsys)["restart_mv"] == pytest.approx(0.1, rel=1e-3)
