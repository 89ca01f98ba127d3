"""Figure tests."""

import math

import numpy
import pytest

from restref_measure import MeasureError, NotSettled
from restref_measure.figures import average, box_tc_ppm, emit, line_pct_per_v, settling_time, worst

TAU = 1e-3


# Box-method TC

def test_box_tc_parabola():
    temperature = numpy.arange(0.0, 71.0)
    a = 1e-5
    voltage = 1.0 * (1.0 + a * (temperature - 35.0) ** 2)

    # The spread is a * 35^2, and the mean of (T - 35)^2 over 0..70 C is 420
    expected = a * 35.0**2 / ((1.0 + a * 420.0) * 70.0) * 1e6
    assert box_tc_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(174.27, abs=0.01)


@pytest.mark.parametrize("slope", [-1e-4, 1e-4])
def test_box_tc_line_is_positive_for_either_slope(slope):
    temperature = numpy.linspace(0.0, 70.0, 15)
    voltage = 1.2 + slope * temperature
    expected = 7e-3 / ((1.2 + slope * 35.0) * 70.0) * 1e6
    assert box_tc_ppm(temperature, voltage) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize(
    "temperature, voltage",
    [
        ([0.0, 70.0], [1.0, 1.001]),
        ([0.0, 35.0, 70.0], [1.0, 1.001]),
        ([27.0, 27.2, 27.5], [1.0, 1.001, 1.002]),
        ([0.0, 35.0, 70.0], [1.0, math.nan, 1.0]),
        ([0.0, 35.0, 70.0], [-1.0, -1.001, -1.002]),
    ],
    ids=["two_points", "unequal", "narrow_span", "nan", "negative_mean"],
)
def test_box_tc_rejects(temperature, voltage):
    with pytest.raises(MeasureError):
        box_tc_ppm(temperature, voltage)


# Line sensitivity

@pytest.mark.parametrize("slope", [-0.002, 0.002])
def test_line_known_slope(slope):
    vdd = numpy.linspace(1.6, 3.3, 18)
    voltage = 1.1 * (1.0 + slope * (vdd - 1.8))
    assert line_pct_per_v(vdd, voltage) == pytest.approx(0.2, rel=1e-9)
    assert line_pct_per_v(vdd[::-1], voltage[::-1]) == pytest.approx(0.2, rel=1e-9)


def test_line_rejects():
    with pytest.raises(MeasureError, match="outside"):
        line_pct_per_v([2.0, 2.5, 3.3], [1.1, 1.1, 1.1])
    with pytest.raises(MeasureError, match="monotonic"):
        line_pct_per_v([1.6, 2.5, 2.0, 3.3], [1.1, 1.1, 1.1, 1.1])


# Settling time

def test_settling_rising_and_falling_exponential():
    time = numpy.linspace(0.0, 15 * TAU, 15001)
    rising = 1.0 - numpy.exp(-time / TAU)
    falling = 1.0 + numpy.exp(-time / TAU)
    expected = TAU * math.log(100.0)
    assert settling_time(time, rising, 0.0) == pytest.approx(expected, rel=1e-4)
    assert settling_time(time, falling, 0.0) == pytest.approx(expected, rel=1e-4)


def test_settling_after_overshoot_uses_the_upper_edge():
    # Rise through the lower edge at 0.94, overshoot to 1.05, and re-enter through 1.01 at 1.8
    time = numpy.linspace(0.0, 10.0, 1001)
    voltage = numpy.interp(time, [0.0, 1.0, 2.0, 10.0], [0.0, 1.05, 1.0, 1.0])
    assert settling_time(time, voltage, 0.0) == pytest.approx(1.8, abs=1e-9)
    assert settling_time(time, voltage, 0.5) == pytest.approx(1.3, abs=1e-9)
    assert settling_time(time, voltage, 5.0) == 0.0


def test_settling_short_run_is_not_settled():
    time = numpy.linspace(0.0, 3 * TAU, 3001)
    voltage = 1.0 - numpy.exp(-time / TAU)
    with pytest.raises(NotSettled, match="too short"):
        settling_time(time, voltage, 0.0)
    assert issubclass(NotSettled, MeasureError)


def test_settling_start_outside_run():
    time = numpy.linspace(0.0, 1.0, 11)
    voltage = numpy.ones(11)
    for start in (-0.1, 1.0, 2.0):
        with pytest.raises(MeasureError, match="outside"):
            settling_time(time, voltage, start)


# Average

def test_average_is_time_weighted():
    assert average([0.0, 2.0, 3.0], [1.0, 1.0, 4.0], 0.0, 3.0) == pytest.approx(1.5)
    assert average([0.0, 0.1, 0.5, 1.0], [0.0, 0.1, 0.5, 1.0], 0.25, 0.75) == pytest.approx(0.5)


def test_average_rejects_bad_window():
    for start, stop in ((0.5, 0.5), (0.7, 0.2), (-1.0, 0.5), (0.5, 4.0)):
        with pytest.raises(MeasureError):
            average([0.0, 1.0, 2.0], [1.0, 1.0, 1.0], start, stop)


# Worst case

@pytest.mark.parametrize(
    "values, kind, expected",
    [
        ([1, 3], "max", (3, 1)),
        ([3, 1], "max", (3, 0)),
        ([1, 3], "min", (1, 0)),
        ([3, 1], "min", (1, 1)),
        ([-5, 2], "abs", (-5, 0)),
        ([2, -5], "abs", (-5, 1)),
    ],
)
def test_worst_picks(values, kind, expected):
    assert worst(values, kind) == expected


def test_worst_rejects():
    for values, kind in (([], "max"), ([1.0, math.nan], "max"), ([1.0], "median")):
        with pytest.raises(MeasureError):
            worst(values, kind)


# Emit

def test_emit_prints_one_line(capsys):
    emit("vref.vref_v", 1.23456789)
    emit("power.sleep_nw", numpy.float64(2.5e-3), unit_digits=3)
    assert capsys.readouterr().out == "vref.vref_v = 1.23457\npower.sleep_nw = 0.0025\n"


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "1.0", 1j])
def test_emit_refuses_bad_value(value, capsys):
    with pytest.raises(MeasureError):
        emit("tc.sleep_ppm", value)
    assert capsys.readouterr().out == ""
