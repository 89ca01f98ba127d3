# Well area script tests

import importlib.util
from pathlib import Path

import pytest

from gds_cases import run_script, write_gds

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "well_areas.py"

# Layer numbers are repeated here rather than imported, so a swapped layer in the
# script shows up.
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)]


def load():
    spec = importlib.util.spec_from_file_location("well_areas", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(path, *options):
    return run_script(SCRIPT, path, *options)


def tap(x1, y1, x2, y2):
    """An n+ tap with a contact, and Metal1 up to Metal4 above it."""
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (CONT, (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08))] + \
        [(layer, (x1, y1, x2, y2)) for layer in STACK]


def layout_shapes():
    # two wells on vdd, joined on Metal1
    shapes = [(NWELL, (0, 0, 10, 20)), (NWELL, (20, 0, 25, 5))] + tap(1, 1, 3, 3) + tap(21, 1, 23, 3)
    shapes += [(STACK[0], (1, 1, 23, 3))]

    # one well on vref
    shapes += [(NWELL, (0, 30, 5, 35))] + tap(1, 31, 3, 33)

    # a stack well whose 2 um unit is gated from vref
    shapes += [(NWELL, (30, 30, 40, 40)), (ACTIV, (32, 33, 38, 35)), (PSD, (31.8, 32.8, 38.2, 35.2)),
               (POLY, (34.9, 32, 35.1, 37.8)), (POLY, (34.6, 37, 35.4, 37.8)), (CONT, (34.92, 37.32, 35.08, 37.48)),
               (CONT, (32.5, 33.5, 32.66, 33.66)), (CONT, (37.3, 33.5, 37.46, 33.66)),
               (ACTIV, (32, 31, 38, 32)), (CONT, (33, 31.4, 33.16, 31.56)), (STACK[0], (32, 31, 38, 34))]
    shapes += [(layer, (34.6, 37, 35.4, 37.8)) for layer in STACK]
    shapes += [(STACK[-1], (1, 31, 3, 37.8)), (STACK[-1], (1, 37, 35.4, 37.8))]
    return shapes


LABELS = [("vdd", 2, 2), ("vref", 2, 32)]


# known layout

def test_areas_by_net(tmp_path):
    deck = tmp_path / "wells.sp"
    result = run(write_gds(tmp_path / "wells.gds", layout_shapes(), LABELS), "--spice", str(deck))
    assert result.returncode == 0
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}
    assert rows["vdd"][:3] == ["2", "225.0", "80.0"]
    assert rows["vref"][:3] == ["1", "25.0", "20.0"]
    assert rows["s0"] == ["1", "100.0", "40.0", "2.0", "0.0", "50.0000"]
    lines = deck.read_text().splitlines()
    assert lines[0] == "* restref n-well junctions"
    assert "xdw_vdd vdd 0 ddnwpsub ab=225.00e-12 pb=80.00e-6" in lines
    assert "xdw_s0 xdut.xcore.xstack.s0 0 ddnwpsub ab=100.00e-12 pb=40.00e-6" in lines


def test_stack_names_run_down_from_vref():
    module = load()
    edges = {"a": {"vref", "b1"}, "b": {"a", "b2"}, "c": {"b", "b3"}, "m": {"e2"}}
    assert module.chain_names(edges, "vref", {"m"}) == {"a": "s2", "b": "s1", "c": "s0"}


# bad input

def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled, not a stream file" * 4)
    result = run(path)
    assert result.returncode == 1
    assert "not a readable layout" in result.stderr
    assert "ddnwpsub" not in result.stdout


def test_no_well_fails(tmp_path):
    result = run(write_gds(tmp_path / "bare.gds", tap(1, 1, 3, 3), LABELS[:1]))
    assert result.returncode == 1
    assert "no NWell" in result.stderr


def test_stray_well_fails(tmp_path):
    shapes = layout_shapes() + [(NWELL, (50, 0, 55, 5))] + tap(51, 1, 53, 3)
    result = run(write_gds(tmp_path / "stray.gds", shapes, LABELS))
    assert result.returncode == 1
    assert "neither labelled nor on the stack" in result.stderr


def test_negative_area_is_refused():
    module = load()
    with pytest.raises(module.WellError):
        module.diode_lines({"s0": {"area": -1.0, "perimeter": 4.0}})
