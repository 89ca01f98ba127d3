"""Raw file reader tests."""

import random
from pathlib import Path

import numpy
import pytest

from restref_measure import MeasureError
from restref_measure.figures import emit
from restref_measure.rawfile import device_current, read_traces

CASES = Path(__file__).parent / "cases"


def post(path):
    # Read and print the way a post script does
    traces = read_traces(path, ["v(out)"])
    emit("case.final_v", traces["v(out)"][-1])


# Valid files

def test_rc_step_reads_back():
    traces = read_traces(CASES / "rc_step.raw", ["V(OUT)"])
    time = traces["time"]
    assert len(time) == 101
    assert time[0] == 0.0 and time[-1] == pytest.approx(5e-3)
    assert traces["axis"] == pytest.approx(time)

    # Compare with 1 - exp(-t / RC) for 1 kOhm and 1 uF
    expected = 1.0 - numpy.exp(-time / 1e-3)
    assert traces["V(OUT)"] == pytest.approx(expected, abs=2e-3)


def test_divider_sweep_reads_back():
    traces = read_traces(CASES / "divider_dc.raw", ["v(out)"])
    sweep = traces["v-sweep"]
    assert sweep == pytest.approx(numpy.linspace(0.0, 2.0, 21), abs=1e-12)
    assert traces["axis"] == pytest.approx(sweep)
    assert traces["v(out)"] == pytest.approx(0.5 * sweep, abs=1e-9)


def test_post_prints_a_valid_figure(capsys):
    post(CASES / "rc_step.raw")
    assert capsys.readouterr().out.startswith("case.final_v = 0.99")


def test_complex_needs_consent():
    path = CASES / "lowpass_ac.raw"
    with pytest.raises(MeasureError, match="complex"):
        read_traces(path, ["v(out)"])

    traces = read_traces(path, ["v(out)"], complex_ok=True)
    frequency = traces["frequency"]
    expected = 1.0 / (1.0 + 2j * numpy.pi * frequency * 1e-3)
    assert numpy.iscomplexobj(traces["v(out)"]) and not numpy.iscomplexobj(frequency)
    assert traces["v(out)"] == pytest.approx(expected, abs=1e-6)


# Broken files

@pytest.fixture
def broken(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    (tmp_path / "random.raw").write_bytes(random.Random(1).randbytes(2000))
    return {
        "missing": tmp_path / "missing.raw",
        "empty": tmp_path / "empty.raw",
        "random": tmp_path / "random.raw",
        "truncated": CASES / "truncated.raw",
        "garbled": CASES / "garbled.raw",
        "text": CASES / "not_raw.txt",
        "nan": CASES / "nan_trace.raw",
    }


@pytest.mark.parametrize("case", ["missing", "empty", "random", "truncated", "garbled", "text", "nan"])
def test_broken_file_prints_nothing(broken, case, capsys):
    path = broken[case]
    with pytest.raises(MeasureError) as error:
        post(path)
    assert str(path) in str(error.value)
    assert capsys.readouterr().out == ""


def test_missing_trace():
    with pytest.raises(MeasureError, match="no trace 'v\\(vref\\)'"):
        read_traces(CASES / "rc_step.raw", ["v(out)", "v(vref)"])


# Device vectors

def test_device_current_under_its_written_name():
    traces = read_traces(CASES / "device_current.raw", [device_current("@r1", "i"), "v(out)"])
    assert traces["i(@r1[i])"] == pytest.approx(traces["v(out)"] / 10e3, rel=1e-6)
    assert traces["i(@r1[i])"][-1] == pytest.approx(1e-4, rel=1e-6)


def test_device_current_bare_name_is_missing():
    with pytest.raises(MeasureError, match="no trace"):
        read_traces(CASES / "device_current.raw", ["@r1[i]"])
