"""Settled states from ASCII raw files"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError  # noqa: E402
from restref_measure.state import node_voltages, trace  # noqa: E402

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
