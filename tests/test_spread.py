"""Spread share helpers."""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from spread_shares import (  # noqa: E402
    bench_body, instance_shift, root_sum_square, sample_sigma, shifted_mos, shifted_npn, variance_shares,
)

MOS_CARD = """.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0
            Nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp
              + w='agauss(w, sg13g2_lv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
              + delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.ends
"""

NPN_CARD = """.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1

.param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'
.ends
"""


# Group sums

def test_four_units_each_move_half_a_sigma():
    assert instance_shift(4) == 0.5
    assert instance_shift(1) == 1.0


@pytest.mark.parametrize("count", [0, -3, 2.5, "4", True])
def test_instance_count_must_be_a_positive_integer(count):
    with pytest.raises(ValueError):
        instance_shift(count)


def test_three_four_five():
    assert root_sum_square([3.0, -4.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_root_sum_square_refuses_bad_values(values):
    with pytest.raises(ValueError):
        root_sum_square(values)


def test_shares_of_a_three_four_five_split():
    shares = variance_shares({"Q1": 3.0, "stack": 4.0})
    assert shares == pytest.approx({"Q1": 36.0, "stack": 64.0})


def test_all_zero_sigmas_have_no_shares():
    with pytest.raises(ValueError):
        variance_shares({"Q1": 0.0, "Q2": 0.0})


def test_sample_sigma_of_one_to_four():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError):
        sample_sigma([0.97])


# Model rewrites

def test_mos_draw_is_centred_on_the_shift():
    text = shifted_mos(MOS_CARD)
    defaults = text.splitlines()[1].split()
    assert {"mm_ok=0", "vt_shift=0", "u_shift=0", "w_shift=0", "l_shift=0"} <= set(defaults)
    assert "agauss(w + w_shift*sg13g2_lv_pmos_dw_mm, sg13g2_lv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))" in text
    assert "agauss(0 + vt_shift*sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12), " in text


def test_npn_area_is_centred_on_the_shift():
    text = shifted_npn(NPN_CARD)
    assert "+mm_ok=0 area_shift=0" in text
    assert "agauss(1 + area_shift*0.1, 0.1, (mm_ok != 1 ? 0 : 1))" in text


@pytest.mark.parametrize("card", [MOS_CARD.replace("mm_ok=1", "mismatch=1"),
                                  MOS_CARD.replace("(mm_ok != 1 ? 0 : 1)", "1"), ""])
def test_unknown_mos_library_fails(card):
    with pytest.raises(RuntimeError):
        shifted_mos(card)


@pytest.mark.parametrize("card", [NPN_CARD.replace("0.1, ", "0.2, "), NPN_CARD.replace("+mm_ok=1", "+mm=1"), ""])
def test_unknown_npn_library_fails(card):
    with pytest.raises(RuntimeError):
        shifted_npn(card)


def test_bench_body_carries_the_run_length():
    body = bench_body()
    assert ".param scale" in body
    assert "run_length" not in body
