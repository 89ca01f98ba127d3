"""Bench post-script tests."""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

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
