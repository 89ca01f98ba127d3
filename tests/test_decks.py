"""Deck options"""

import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from restref_measure import MeasureError  # noqa: E402
from restref_measure.decks import check_options  # noqa: E402

DECKS = sorted((ROOT / "benches").glob("*.sp"))


def test_benches_found():
    named = set()
    for configuration in ("signoff/restref.toml", "layout/restref_welldiode.toml"):
        named |= set(re.findall(r'(?m)^deck = "benches/(.+)"$', (ROOT / configuration).read_text()))
    assert named == {"vref.sp", "power.sp", "startup.sp"}
    assert named == {deck.name for deck in DECKS}


@pytest.mark.parametrize("deck", DECKS, ids=[deck.name for deck in DECKS])
def test_bench_sets_gmin_and_abstol(deck):
    check_options(deck.read_text(), deck.name)


def test_sweep_options():
    sys.path.insert(0, str(ROOT / "benches"))
    import sweep

    check_options(sweep.OPTIONS, "sweep.py")


def test_configuration_options():
    text = (ROOT / "signoff" / "restref.toml").read_text()
    options = next(line for line in text.splitlines() if line.startswith("options"))
    check_options(".option " + options.split("=", 1)[1].strip().strip('"'), "restref.toml")


@pytest.mark.parametrize("case, message", [("deck_default_gmin.sp", "no gmin"), ("deck_loose_abstol.sp", "abstol = 1e-12")])
def test_deck_without_limits_is_refused(case, message):
    with pytest.raises(MeasureError, match=message):
        check_options((ROOT / "tests" / "cases" / case).read_text(), case)


def test_sweep_accepts_only_a_recovered_first_operating_point():
    sys.path.insert(0, str(ROOT / "benches"))
    import sweep

    # the head of a power-up log at 40 C (typical), typed in
    recovered = ("Warning: singular matrix:  check node xdut.xcore.xstack.b9\n\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n\n"
                 "Circuit: * restref tc_sleep_40_0\n")
    assert not sweep.ERRORS.search(sweep.failures(recovered))
    # the same warning later in a run, or without the completed gmin stepping, still fails
    assert sweep.ERRORS.search(sweep.failures("Circuit: * restref\n" + recovered))
    assert sweep.ERRORS.search(sweep.failures(recovered.replace("Note: Dynamic gmin stepping completed\n", "")))
    assert sweep.ERRORS.search(sweep.failures(recovered + "Warning: singular matrix:  check node vref\n"))
