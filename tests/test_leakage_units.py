# Long-finger leakage unit tests

import os
import sys
from pathlib import Path

import pytest

from gds_cases import ACTIV, CONT, METAL3, NWELL, POLY, PSD, VIA2

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PYTHON = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
WIDTH = 520000
LENGTH = 130


@pytest.fixture(scope="module")
def kit():
    sys.path[:0] = [str(KLAYOUT_PYTHON), str(KLAYOUT_PYTHON / "pycell4klayout-api" / "source" / "python"),
                    str(ROOT / "layout")]
    import pya
    import sg13g2_pycell_lib  # noqa: F401
    import leakage_units
    import rules
    assert "SG13_dev" in pya.Library.library_names()
    return pya, leakage_units, rules


def region(pya, cell, layer):
    layout = cell.layout()
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def new_top(pya, name):
    layout = pya.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


def unit_cell(pya, leakage_units, fingers):
    layout, top = new_top(pya, f"unit_ng{fingers}")
    unit = leakage_units.LeakageUnit(layout, WIDTH, LENGTH, fingers)
    top.insert(pya.CellInstArray(unit.cell.cell_index(), pya.Trans()))
    return layout, unit, top


def pplus_and_ties(pya, cell):
    activ, psd, nwell = (region(pya, cell, layer) for layer in (ACTIV, PSD, NWELL))
    pplus = (activ & psd) & nwell
    ties = (activ - psd) & nwell
    return pplus, ties


@pytest.mark.parametrize("fingers", [2, 4, 8])
def test_unit_fingers(kit, fingers):
    pya, leakage_units, _ = kit
    layout, unit, top = unit_cell(pya, leakage_units, fingers)
    print(f"ng={fingers}: finger {unit.finger} nm, active {unit.active} nm, pitch {unit.pitch} nm")
    assert unit.finger == WIDTH // fingers
    gates = [polygon.bbox() for polygon in region(pya, top, POLY).each()]
    assert len(gates) == 1
    poly = region(pya, top, POLY) & region(pya, top, ACTIV)
    assert poly.count() == fingers
    assert all(box.bbox().height() == unit.finger and box.bbox().width() == LENGTH for box in poly.each())


def test_unit_well(kit):
    pya, leakage_units, _ = kit
    layout, unit, top = unit_cell(pya, leakage_units, 8)
    activ, psd, nwell = (region(pya, top, layer) for layer in (ACTIV, PSD, NWELL))
    area = leakage_units.nwell_area(top)
    print(f"ng=8: n-well {area:.1f} um2, {area / (WIDTH / 1000):.4f} um2 per um")
    assert nwell.count() == 1
    assert ((activ & psd) - nwell.sized(-310)).is_empty()
    assert ((activ - psd) - nwell.sized(-240)).is_empty()
    assert (activ - psd).count() == 2
    assert area / (WIDTH / 1000) < 0.75


def test_single_finger_bar(kit):
    pya, leakage_units, _ = kit
    layout, unit, top = unit_cell(pya, leakage_units, 1)
    poly, cont = region(pya, top, POLY), region(pya, top, CONT)
    assert (cont & poly).count() == 1
    assert ((cont & poly).sized(70) - poly).is_empty()


def test_row_ties(kit):
    pya, leakage_units, rules = kit
    layout, top = new_top(pya, "row")
    gates = (["mlb"] * 4 + ["e2"] + ["mlb"] * 4) * 12
    pins = leakage_units.draw_row(layout, top, WIDTH, LENGTH, 4, gates)
    pplus, ties = pplus_and_ties(pya, top)
    print(f"{len(gates)} units: {ties.count()} ties, {pplus.count()} P+ areas, pins {sorted(pins)}")
    assert ties.count() == 7
    assert rules.beyond(pplus, ties, 20000, exact=True).is_empty()
    assert not rules.beyond(pplus, ties, 15000, exact=True).is_empty()
    assert region(pya, top, NWELL).count() == 1
    assert set(pins) == {"mlb", "e2", "body"}


def test_row_rails(kit):
    pya, leakage_units, _ = kit
    layout, top = new_top(pya, "position")
    gates = ["gb"] * 4 + ["g"] + ["gb"] * 4
    pins = leakage_units.draw_row(layout, top, WIDTH, LENGTH, 8, gates)
    rails = region(pya, top, METAL3)
    vias = region(pya, top, VIA2)
    area = leakage_units.nwell_area(top)
    print(f"position ng=8: {rails.count()} rails, {vias.count()} vias, {area / (9 * WIDTH / 1000):.4f} um2 per um")
    assert rails.count() == 2
    assert vias.count() == len(gates)
    assert all(rail.area() * 1e-6 >= 0.144 for rail in rails.each())
    for net in ("g", "gb"):
        x, y = pins[net]
        assert rails.interacting(pya.Region(pya.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1
    assert area / (9 * WIDTH / 1000) < 0.55


def test_row_ties_every_wide_unit(kit):
    pya, leakage_units, rules = kit
    layout, top = new_top(pya, "wide")
    leakage_units.draw_row(layout, top, WIDTH, LENGTH, 52, ["g", "g"])
    pplus, ties = pplus_and_ties(pya, top)
    assert ties.count() == 3
    assert rules.beyond(pplus, ties, 20000, exact=True).is_empty()
