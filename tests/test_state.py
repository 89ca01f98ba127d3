"""Settled states from ASCII raw files"""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError  # noqa: E402
from restref_measure.state import join, node_voltages, trace, traces  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_last_point_voltages_only():
    state = node_voltages(CASES / "state_ascii.raw")
    assert state == {"vref": pytest.approx(0.975), "xdut.pg": pytest.approx(1.42)}


def test_driven_node_skipped():
    assert "vref" not in node_voltages(CASES / "state_ascii.raw", skip=("VREF",))


def test_trace_against_time():
    time, volts = trace(CASES / "state_ascii.raw", "V(vref)")
    assert list(time) == [0.0, 0.01]
    assert list(volts) == [0.9, 0.975]


def test_missing_trace():
    with pytest.raises(MeasureError, match="no trace"):
        trace(CASES / "state_ascii.raw", "v(nothing)")


def test_truncated_state():
    with pytest.raises(MeasureError, match="words of data"):
        node_voltages(CASES / "state_truncated.raw")


@pytest.mark.parametrize("case", ["garbled.raw", "not_raw.txt"])
def test_not_ascii_raw(case):
    with pytest.raises(MeasureError):
        node_voltages(CASES / case)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such raw file"):
        node_voltages(tmp_path / "absent.raw")


def test_several_traces():
    found = traces(CASES / "state_ascii.raw", ["v(vref)", "I(vdd)"])
    assert list(found["time"]) == [0.0, 0.01]
    assert list(found["I(vdd)"]) == [-2.0e-10, -2.1e-10]


def test_several_traces_missing_one():
    with pytest.raises(MeasureError, match="no trace v\\(nothing\\)"):
        traces(CASES / "state_ascii.raw", ["v(vref)", "v(nothing)"])


# joined runs

def run_record(stop, first, last):
    return {"time": numpy.linspace(0.0, stop, 3), "v(vref)": numpy.linspace(first, last, 3)}


def test_join_continues_the_time_axis():
    joined = join([run_record(2.0, 0.0, 1.0), run_record(4.0, 1.0, 3.0)])
    assert list(joined["time"]) == [0.0, 1.0, 2.0, 4.0, 6.0]
    assert list(joined["v(vref)"]) == [0.0, 0.5, 1.0, 2.0, 3.0]


def test_join_of_joined_runs():
    first = join([run_record(2.0, 0.0, 1.0), run_record(2.0, 1.0, 2.0)])
    joined = join([first, run_record(2.0, 2.0, 3.0)])
    assert list(joined["time"]) == [0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]


def test_join_refuses_other_traces():
    other = {"time": numpy.array([0.0, 1.0]), "v(fast)": numpy.array([0.0, 1.8])}
    with pytest.raises(MeasureError, match="same traces"):
        join([run_record(2.0, 0.0, 1.0), other])


def test_join_refuses_a_run_that_does_not_start_at_zero():
    late = run_record(2.0, 0.0, 1.0)
    late["time"] = late["time"] + 1.0
    with pytest.raises(MeasureError, match="start at 0 s"):
        join([run_record(2.0, 0.0, 1.0), late])


def test_join_of_nothing():
    with pytest.raises(MeasureError, match="no runs"):
        join([])
