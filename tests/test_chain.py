"""Decks of chained runs"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import edges  # noqa: E402
import sweep  # noqa: E402


@pytest.fixture
def chain(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))

    def make(mode, **settings):
        return sweep.Chain(tmp_path, mode, **settings)
    return make


def line(deck, start):
    return next(text for text in deck.splitlines() if text.startswith(start))


# power-ups of the sweeps

def test_power_up_deck_as_before(chain):
    deck = chain("fast").deck("tc_fast_10_coarse", 10.0, 0.0, 1.8, 0.06, None, sweep.COARSE)
    assert line(deck, ".temp") == ".temp 10"
    assert line(deck, "vdd ") == "vdd vdd 0 pwl(0 0 1e-05 1.8)"
    assert line(deck, "vfast ") == "vfast fin 0 pwl(0 0 1e-05 1.8)"
    assert line(deck, ".tran") == ".tran 0.012 0.36 0 0.0018"
    assert "save all" not in deck and "rbleed" not in deck


def test_sleep_holds_fast_low(chain):
    deck = chain("sleep").deck("line_sleep_0", 27.0, 1.8, 1.8, 0.05, {"vref": 0.98})
    assert line(deck, "vfast ") == "vfast fin 0 pwl(0 0 1e-05 0)"
    assert ".ic v(vref)=0.98" in deck


# edges

@pytest.mark.parametrize("mode, levels", [("sleep", (1.8, 0.0)), ("fast", (0.0, 1.8))])
def test_fast_edge_into_the_chain_mode(chain, mode, levels):
    deck = chain(mode).deck("mode_edge", 27.0, 1.8, 1.8, 1.5e-3, None, edge=0.5e-3, scaled=False, steps=200)
    before, after = levels
    assert line(deck, "vfast ") == f"vfast fin 0 pwl(0 {before:g} 0.0005 {before:g} 0.00050001 {after:g})"
    assert line(deck, ".tran") == ".tran 5e-05 0.0015 0 7.5e-06"


def test_currents_saved_with_the_nodes(chain):
    deck = chain("fast", steps=2000, currents=["@q1[ic]", "@m1[ids]"]).deck("mode_fast_0", 27.0, 1.8, 1.8, 0.03, None)
    assert line(deck, "save") == "save all @q1[ic] @m1[ids]"
    assert line(deck, ".tran") == ".tran 0.006 0.18 0 1e-05"


def test_fast_step_cap_only_in_tight_runs(chain):
    fast = chain("fast", steps=2000)
    assert line(fast.deck("mode_fast_coarse", 27.0, 0.0, 1.8, 0.06, None, sweep.COARSE), ".tran").endswith(" 0.00018")
    assert line(fast.deck("mode_fast_0", 27.0, 1.8, 1.8, 0.03, None), ".tran").endswith(" 1e-05")


def test_dip_of_the_supply(chain):
    supply = edges.dip_supply(1.6)
    expected = [(0.0, 1.6), (0.5e-3, 1.6), (0.51e-3, 0.5), (0.6e-3, 0.5), (0.61e-3, 1.6)]
    assert [corner for pair in supply for corner in pair] == pytest.approx([corner for pair in expected for corner in pair])
    deck = chain("sleep").deck("brownout_dip_edge", 0.0, 1.6, 1.6, 1.5e-3, None, supply_points=supply,
                               bleed=1e9, scaled=False)
    assert line(deck, "vdd ") == "vdd vdd 0 pwl(0 1.6 0.0005 1.6 0.00051 0.5 0.0006 0.5 0.00061 1.6)"
    assert line(deck, "rbleed") == "rbleed vdd 0 1e+09"
