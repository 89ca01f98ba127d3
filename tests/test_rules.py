# Layout rule script tests

import importlib.util
import json
import os
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from gds_cases import ACTIV, METAL1, METAL2, NWELL, PSD, TOPMETAL2, run_script, write_gds

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"
TECH = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def run(path, *options):
    return run_script(SCRIPT, path, *options)


def latchup(result):
    match = re.search(r"^LU\.b: (PASS|FAIL), (\d+) violations, largest distance "
                      r"of N\+ active from a tie ([\d.]+) um", result.stdout, re.M)
    assert match, result.stdout
    return match[1], int(match[2]), float(match[3])


def spacing(result, layer):
    match = re.search(r"^spacing: (PASS|FAIL), (\d+) violations, smallest space "
                      r"beside a wide line: (.*)$", result.stdout, re.M)
    assert match, result.stdout
    figure = re.search(rf"\b{layer} ([^,]+)", match[3])[1]
    return match[1], int(match[2]), figure


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def two_lines(layer, width, gap, length, offset=0.0):
    return [(layer, (0, 0, width, length)),
            (layer, (width + gap, offset, 2 * width + gap, offset + length))]


# check LU.b

@pytest.mark.parametrize("start, code, verdict, largest", [
    (27.0, 1, "FAIL", 25.5),
    (17.0, 0, "PASS", 15.5),
])
def test_latchup_strip(tmp_path, start, code, verdict, largest):
    shapes = tie(0, 0, 2, 10) + [(ACTIV, (start, 0, start + 0.5, 10))]
    result = run(write_gds(tmp_path / "strip.gds", shapes), "--rule", "LU.b")
    assert result.returncode == code
    found = latchup(result)
    assert found[:2] == (verdict, code)
    assert found[2] == pytest.approx(largest, abs=0.003)


def test_latchup_ignores_nwell(tmp_path):
    shapes = tie(0, 0, 2, 10) + [
        (ACTIV, (17, 0, 17.5, 10)),
        (ACTIV, (60, 0, 60.5, 10)),
        (NWELL, (55, -5, 65, 15)),
    ]
    result = run(write_gds(tmp_path / "well.gds", shapes), "--rule", "LU.b")
    assert result.returncode == 0
    assert latchup(result) == ("PASS", 0, pytest.approx(15.5, abs=0.003))


def test_latchup_is_euclidean(tmp_path):
    # the near corner is 19.8 um from the tie, the far one 21.2 um
    shapes = tie(0, 0, 1, 1) + [(ACTIV, (15, 15, 16, 16))]
    result = run(write_gds(tmp_path / "corner.gds", shapes), "--rule", "LU.b")
    assert result.returncode == 1
    assert latchup(result) == ("FAIL", 1, pytest.approx(15 * 2 ** 0.5, abs=0.003))


def test_latchup_inside_guard_ring(tmp_path):
    # every edge of the N+ square is within 20 um of the ring, its centre is 21 um away
    ring = tie(-22, -22, 22, -21) + tie(-22, 21, 22, 22) + tie(-22, -21, -21, 21) + tie(21, -21, 22, 21)
    shapes = ring + [(ACTIV, (-1, -1, 1, 1))]
    result = run(write_gds(tmp_path / "ring.gds", shapes), "--rule", "LU.b")
    assert result.returncode == 1
    assert latchup(result) == ("FAIL", 1, pytest.approx(21.0, abs=0.003))


def test_latchup_needs_activ(tmp_path):
    result = run(write_gds(tmp_path / "metal.gds", [(METAL1, (0, 0, 1, 1))]), "--rule", "LU.b")
    assert result.returncode == 2
    assert "no Activ" in result.stderr
    assert "PASS" not in result.stdout


# check wide-metal spacing

@pytest.mark.parametrize("name, shapes, code, figure", [
    ("wide at 0.2", two_lines(METAL2, 1.0, 0.2, 5.0), 1, "0.200 um"),
    ("wide at 0.3", two_lines(METAL2, 1.0, 0.3, 5.0), 0, "0.300 um"),
    ("narrow at 0.2", two_lines(METAL2, 0.2, 0.2, 5.0), 0, "no wide lines"),
    ("0.39 wide", two_lines(METAL2, 0.39, 0.2, 5.0), 0, "no wide lines"),
    ("0.40 wide", two_lines(METAL2, 0.40, 0.2, 5.0), 1, "0.200 um"),
    ("run 0.8", two_lines(METAL2, 1.0, 0.2, 5.0, offset=4.2), 0, "none below 0.48 um"),
    ("run 1.2", two_lines(METAL2, 1.0, 0.2, 5.0, offset=3.8), 1, "0.200 um"),
    ("12 um at 0.5", two_lines(METAL2, 12.0, 0.5, 12.0), 1, "0.500 um"),
    ("12 um run 8", two_lines(METAL2, 12.0, 0.5, 12.0, offset=4.0), 0, "none below 0.48 um"),
    ("Metal2 at 0.23", two_lines(METAL2, 0.4, 0.23, 5.0), 1, "0.230 um"),
])
def test_spacing_metal2(tmp_path, name, shapes, code, figure):
    result = run(write_gds(tmp_path / "metal2.gds", shapes), "--rule", "spacing")
    assert result.returncode == code, name
    verdict, count, found = spacing(result, "Metal2")
    assert (verdict, count, found) == (["PASS", "FAIL"][code], code, figure)


@pytest.mark.parametrize("gap, code", [(0.21, 1), (0.23, 0)])
def test_spacing_metal1(tmp_path, gap, code):
    shapes = two_lines(METAL1, 0.4, gap, 5.0)
    result = run(write_gds(tmp_path / "metal1.gds", shapes), "--rule", "spacing")
    assert result.returncode == code
    assert spacing(result, "Metal1") == (["PASS", "FAIL"][code], code, f"{gap:.3f} um")
    assert spacing(result, "Metal2")[2] == "no shapes"


@pytest.mark.parametrize("gap, code", [(4.9, 1), (5.0, 0)])
def test_spacing_topmetal2(tmp_path, gap, code):
    shapes = two_lines(TOPMETAL2, 6.0, gap, 60.0)
    result = run(write_gds(tmp_path / "topmetal2.gds", shapes), "--rule", "spacing")
    assert result.returncode == code
    assert spacing(result, "TopMetal2") == (["PASS", "FAIL"][code], code, f"{gap:.3f} um")


# reject what cannot be measured

def test_missing_file(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a layout " * 50)
    result = run(path)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_missing_cell(tmp_path):
    result = run(write_gds(tmp_path / "cell.gds", two_lines(METAL2, 1.0, 0.3, 5.0)), "--cell", "nocell")
    assert result.returncode == 2
    assert "no cell named nocell" in result.stderr


def test_empty_cell(tmp_path):
    result = run(write_gds(tmp_path / "empty.gds", []))
    assert result.returncode == 2
    assert "contains no shapes" in result.stderr


def test_unmeasured_rule_fails(tmp_path):
    shapes = tie(0, 0, 2, 10) + [(ACTIV, (17, 0, 17.5, 10))]
    result = run(write_gds(tmp_path / "feol.gds", shapes))
    assert result.returncode == 2
    assert latchup(result)[0] == "PASS"
    assert "spacing: NOT MEASURED" in result.stderr


# compare the tables with the PDK

def load_script():
    spec = importlib.util.spec_from_file_location("rules", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_layers_match_pdk():
    lyp = TECH / "sg13g2.lyp"
    assert lyp.is_file(), f"{lyp} not found, so the layer table cannot be checked"
    sources = {}
    for entry in ElementTree.parse(lyp).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            sources[name] = tuple(int(part) for part in source.split("@")[0].split("/"))
    for name, layer in load_script().LAYERS.items():
        full = name if "." in name else f"{name}.drawing"
        assert sources[full] == layer, name


def test_values_match_pdk():
    path = TECH / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    assert path.is_file(), f"{path} not found, so the rule values cannot be checked"
    values = json.loads(path.read_text())["drc_rules"]
    script = load_script()
    assert values["LU_b"] == script.LATCHUP_DISTANCE
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "Mn.e": "Mn_e", "Mn.f": "Mn_f", "TM2.bR": "TM2_bR"}
    for rule, layer, width, run_length, space in script.WIDE_SPACING:
        key = keys[rule]
        assert (values[f"{key}_w"], values[f"{key}_cr"], values[key]) == (width, run_length, space), layer
