"""Leakage-law fit tests."""

import importlib.util
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "fit" / "leakage_fit.py"
spec = importlib.util.spec_from_file_location("leakage_fit", SCRIPT)
leakage_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leakage_fit)

VOLTAGE = numpy.arange(0.040, 0.3505, 0.001)


@pytest.mark.parametrize("k, vfb", [(8.0e-12, -0.120), (-9.1e-12, 1.008)])
def test_fit_recovers_known_law(k, vfb):
    current = leakage_fit.law(VOLTAGE, k, vfb)
    print(f"synthetic K = {k:g} A/V^2, Vfb = {vfb * 1e3:g} mV")

    fitted_k, fitted_vfb = leakage_fit.fit_law(VOLTAGE, current)

    assert fitted_k == pytest.approx(k, rel=1e-6)
    assert fitted_vfb == pytest.approx(vfb, abs=1e-6)
    error = leakage_fit.relative_error(VOLTAGE, current, fitted_k, fitted_vfb)
    assert numpy.max(numpy.abs(error)) < 1e-6


def test_fit_minimises_relative_error():
    # Use a power law with slope 0.8, which the law cannot follow, so the weighting matters
    current = 3e-13 * (VOLTAGE / 0.05) ** 0.8

    def cost(k, vfb):
        return numpy.sum(leakage_fit.relative_error(VOLTAGE, current, k, vfb) ** 2)

    k, vfb = leakage_fit.fit_law(VOLTAGE, current)

    best = cost(k, vfb)
    for k_scale, vfb_step in ((1.01, 0), (0.99, 0), (1, 1e-3), (1, -1e-3)):
        assert cost(k * k_scale, vfb + vfb_step) > best
    (a, b), *_ = numpy.linalg.lstsq(numpy.column_stack((VOLTAGE**2, VOLTAGE)), current, rcond=None)
    assert cost(a, -b / a) > 1.2 * best


def test_log_slope_of_power_law():
    current = 3e-13 * VOLTAGE**1.5

    value, slope = leakage_fit.local_log_fit(VOLTAGE, current, 0.0538)

    assert slope == pytest.approx(1.5, abs=1e-6)
    assert value == pytest.approx(3e-13 * 0.0538**1.5, rel=1e-6)


def test_delta_vbe():
    assert leakage_fit.delta_vbe(27) == pytest.approx(0.05379, abs=2e-5)
    assert leakage_fit.delta_vbe(70) == pytest.approx(0.06149, abs=2e-5)
    assert leakage_fit.delta_vbe(27) / leakage_fit.delta_vbe(0) == pytest.approx(300.15 / 273.15)


def test_good_output_is_read(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" v-sweep  -i(vg)\n 4.0e-02  3.46e-13\n 4.1e-02  3.56e-13\n")

    table = leakage_fit.read_wrdata(path, ["-i(vg)"], rows=2)

    assert table.shape == (2, 2)
    assert table[1, 1] == pytest.approx(3.56e-13)


def test_missing_output_fails(tmp_path):
    with pytest.raises(leakage_fit.SimulationError, match="missing"):
        leakage_fit.read_wrdata(tmp_path / "absent.txt", ["-i(vg)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("Error: no such vector\n", "expected vectors"),
    (" v-sweep  -i(vg)\n", "no data"),
    (" v-sweep  -i(vg)\n 4.0e-02  3.46e-13\n 4.1e-02\n", "columns"),
    (" v-sweep  -i(vg)\n 4.0e-02  3.46e-1#\n", "not numeric"),
    (" v-sweep  -i(vg)\n 4.0e-02  nan\n", "NaN"),
    (" v-sweep  -i(vg)\n 4.0e-02  3.46e-13\n", "expected 311"),
])
def test_garbled_output_fails(tmp_path, text, message):
    path = tmp_path / "garbled.txt"
    path.write_text(text)

    with pytest.raises(leakage_fit.SimulationError, match=message):
        leakage_fit.read_wrdata(path, ["-i(vg)"], rows=311)


def test_fit_refuses_zero_current():
    with pytest.raises(ValueError):
        leakage_fit.fit_law(VOLTAGE, numpy.zeros_like(VOLTAGE))
