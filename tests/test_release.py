"""Start-up release time tests."""

import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from post import release_time  # noqa: E402

from restref_measure import MeasureError  # noqa: E402


def pull_trace(release, stop=0.1, points=2001):
    """A pull of 2 nA that dies away with a 0.1 ms time constant from the given time."""
    time = numpy.linspace(0.0, stop, points)
    current = numpy.where(time < release, 2e-9, 2e-9 * numpy.exp(-(time - release) / 1e-4))
    return time, current


@pytest.mark.parametrize("release", [1e-3, 20e-3])
def test_release_found_a_hundredth_down(release):
    time, current = pull_trace(release)
    expected = release + 1e-4 * numpy.log(100.0)
    print(f"release at {1e3 * release:g} ms, found {1e3 * release_time(time, current):.4f} ms")
    assert release_time(time, current) == pytest.approx(expected, abs=2e-6)


def test_ramp_spike_keeps_release_in_the_decay():
    time, current = pull_trace(5e-3)
    current = current + 1e-8 * numpy.exp(-time / 2e-5)
    assert 5e-3 < release_time(time, current) < 5e-3 + 5e-4


def test_sign_of_the_current_is_ignored():
    time, current = pull_trace(5e-3)
    assert release_time(time, -current) == pytest.approx(release_time(time, current))


def test_pull_held_to_the_end_fails():
    time = numpy.linspace(0.0, 0.1, 101)
    with pytest.raises(MeasureError, match="still pulls"):
        release_time(time, numpy.full_like(time, 1e-9))


def test_no_pull_fails():
    time = numpy.linspace(0.0, 0.1, 101)
    with pytest.raises(MeasureError, match="never pulls"):
        release_time(time, numpy.zeros_like(time))
