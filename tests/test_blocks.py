"""Tests of model/blocks.py's measurements with known answers: the worst of mean +- 3 sigma, the
mismatch header, the settling window read from timing's lines, the noise figures' reading."""
import math

import pytest

from model import blocks
from model.spice import SpiceError


# ---- worst of mean +- 3 sigma -----------------------------------------------------------------
def test_worst_of_is_the_bound_farther_from_zero_with_its_sign():
    # mean 2, sample sigma 1 (ddof 1): 2 + 3 = 5 beats 2 - 3 = -1
    assert blocks.worst_of([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    # mean -2: -5 beats +1, and the sign stays
    assert blocks.worst_of([-1.0, -2.0, -3.0]) == pytest.approx(-5.0)
    # a sigma of 2 (values 0, 4 -> mean 2, sd 2.828): 2 + 8.485
    assert blocks.worst_of([0.0, 4.0]) == pytest.approx(2 + 3 * math.sqrt(8))


def test_worst_of_picks_the_same_in_either_order():
    values = [0.004, -0.0012, 0.0007, 0.0021, -0.0030]
    assert blocks.worst_of(values) == pytest.approx(blocks.worst_of(list(reversed(values))))
    assert blocks.worst_of([5e-3, -1e-3]) == pytest.approx(blocks.worst_of([-1e-3, 5e-3]))


def test_worst_of_refuses_too_few_or_garbled_samples():
    for bad in ([], [1.0], [1.0, float("nan")], [1.0, float("inf")], ["a", "b"], None, [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            blocks.worst_of(bad)


# ---- the mismatch header ----------------------------------------------------------------------
def kit(tmp_path, sections):
    """A fake kit library folder: each file with the given .LIB sections."""
    for name, names in sections.items():
        (tmp_path / name).write_text("".join(f".LIB {s}\n* body\n.ENDL {s}\n" for s in names))


def test_mismatch_header_switches_the_libraries_and_the_seed(tmp_path):
    kit(tmp_path, {"cornerMOSlv.lib": ["mos_ss", "mos_ss_mismatch"], "cornerRES.lib": ["res_wcs", "res_wcs_mismatch"],
                   "cornerCAP.lib": ["cap_wcs", "cap_wcs_mismatch"], "cornerDIO.lib": ["dio_ss"]})
    header = tmp_path / "header.spice"
    header.write_text(f"* slow\n.lib {tmp_path}/cornerMOSlv.lib mos_ss\n.lib {tmp_path}/cornerRES.lib res_wcs\n"
                      f".lib {tmp_path}/cornerCAP.lib cap_wcs\n.lib {tmp_path}/cornerDIO.lib dio_ss\n"
                      ".option seed=1 method=gear reltol=1e-4\n.temp -40\n.param vdd=1.14\n")
    text = blocks.mismatch_header(header, 7).splitlines()
    assert f".lib {tmp_path}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {tmp_path}/cornerRES.lib res_wcs_mismatch" in text
    assert f".lib {tmp_path}/cornerCAP.lib cap_wcs_mismatch" in text
    assert f".lib {tmp_path}/cornerDIO.lib dio_ss" in text          # no mismatch section: kept
    assert ".option seed=7 method=gear reltol=1e-4" in text
    assert ".temp -40" in text and ".param vdd=1.14" in text


def test_mismatch_header_adds_a_seed_when_none_is_given(tmp_path):
    kit(tmp_path, {"cornerMOSlv.lib": ["mos_tt", "mos_tt_mismatch"]})
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n.option reltol=1e-4\n")
    assert blocks.mismatch_header(header, 3).splitlines()[-1] == ".option seed=3"


def test_mismatch_header_refuses_what_it_cannot_switch(tmp_path):
    kit(tmp_path, {"cornerMOSlv.lib": ["mos_tt"], "cornerCAP.lib": ["cap_typ", "cap_typ_mismatch"]})
    header = tmp_path / "header.spice"
    header.write_text(f".lib {tmp_path}/cornerMOSlv.lib mos_tt\n.option seed=1\n")
    with pytest.raises(SpiceError, match="no section mos_tt_mismatch"):
        blocks.mismatch_header(header, 1)
    header.write_text(f".lib {tmp_path}/cornerCAP.lib cap_typ\n.option seed=1\n")
    with pytest.raises(SpiceError, match="cornerMOSlv"):
        blocks.mismatch_header(header, 1)
    header.write_text(f".lib {tmp_path}/missing/cornerMOSlv.lib mos_tt\n")
    with pytest.raises(SpiceError, match="missing"):
        blocks.mismatch_header(header, 1)
    for seed in (0, -1, 1.5, "2"):
        with pytest.raises(SpiceError):
            blocks.mismatch_header(header, seed)


# ---- the settling window from timing ----------------------------------------------------------
TIMING_LOG = """Note: something
gap 2: gap_ns=3.53449 early_rise_ns=3.81007 strobe_ns=0.203254 strobe_high_ns=3.59269 dclk_ns=2.35952 q_ns=2.71672 line_ns=4.14265 dclk_fall_in_phase_ns=3.63663
gap 3: gap_ns=3.53061 early_rise_ns=3.80701 strobe_ns=0.198318 strobe_high_ns=3.57667 dclk_ns=2.35606 q_ns=2.68461 line_ns=4.10558 dclk_fall_in_phase_ns=3.60906
gap 4: gap_ns=4.50000 early_rise_ns=3.8 strobe_ns=0.2 strobe_high_ns=3.5 dclk_ns=2.3 q_ns=2.6 line_ns=4.2 dclk_fall_in_phase_ns=3.6
nonoverlap_ns = 3.53
"""


def test_gap_lines_read_each_gap():
    assert blocks.gap_lines(TIMING_LOG) == [(3.53449, 4.14265), (3.53061, 4.10558), (4.5, 4.2)]


def test_gap_lines_refuse_none_or_garbled():
    with pytest.raises(SpiceError):
        blocks.gap_lines("nonoverlap_ns = 3.5\n")
    with pytest.raises(SpiceError):
        blocks.gap_lines("gap 2: gap_ns=abc early_rise_ns=1 line_ns=4\n")
    with pytest.raises(SpiceError):
        blocks.gap_lines("gap 2: gap_ns=3.5 early_rise_ns=1\n")
    with pytest.raises(SpiceError):
        blocks.gap_lines("gap 2: gap_ns=nan early_rise_ns=1 line_ns=4\n")


def test_usable_transfer_is_the_slot_less_the_later_start_and_the_lead():
    # 250 ns less the latest of gap and line closing (gap 4's 4.5 ns) less the 2.0866 ns lead
    gaps = blocks.gap_lines(TIMING_LOG)
    assert blocks.usable_transfer_s(gaps, 2.0866) == pytest.approx((250 - 4.5 - 2.0866) * 1e-9)
    # the line closing after the gap decides when it is later; either order of the gaps
    assert blocks.usable_transfer_s([(3.5, 4.1), (3.4, 3.0)], 2.0) == pytest.approx((250 - 4.1 - 2.0) * 1e-9)
    assert blocks.usable_transfer_s([(3.4, 3.0), (3.5, 4.1)], 2.0) == pytest.approx((250 - 4.1 - 2.0) * 1e-9)


def test_usable_transfer_refuses_a_missing_edge():
    with pytest.raises(SpiceError):
        blocks.usable_transfer_s([(3.5, 4.1)], -1.0)   # timing prints -1 for a missing edge
    with pytest.raises(SpiceError):
        blocks.usable_transfer_s([(-1.0, -1.0)], 2.0)
    with pytest.raises(SpiceError):
        blocks.usable_transfer_s([], 2.0)
    with pytest.raises(SpiceError):
        blocks.usable_transfer_s([(300.0, 4.0)], 2.0)


# ---- the noise figures ------------------------------------------------------------------------
def test_noise_from_measure_reads_either_unit_and_form():
    assert blocks.noise_from_measure({"white_v": 5e-5, "flicker_k_v2": 2e-15}) == (5e-5, 2e-15)
    white, flicker = blocks.noise_from_measure(({"white_uv": 50.0, "flicker_k_v2": 0.0}, ["shares"]))
    assert white == pytest.approx(5e-5) and flicker == 0.0


def test_noise_from_measure_refuses_missing_or_garbled_figures():
    for bad in ({"flicker_k_v2": 1e-15}, {"white_v": 1e-5}, {"white_v": float("nan"), "flicker_k_v2": 0.0},
                {"white_v": -1e-6, "flicker_k_v2": 0.0}, {"white_v": "1", "flicker_k_v2": 0.0},
                {"white_v": 1e-5, "flicker_k_v2": float("inf")}, "figures", (), None):
        with pytest.raises(SpiceError):
            blocks.noise_from_measure(bad)


# ---- the chopper hook -------------------------------------------------------------------------
def test_has_chop_reads_the_decks_parameter_line(tmp_path):
    with_chop = tmp_path / "with.sp"
    with_chop.write_text("title\n.param vdd=1.2 vddd=1.2 chop=0\n.end\n")
    without = tmp_path / "without.sp"
    without.write_text("title\n* chop = 1 is mentioned in a comment only\n.param vdd=1.2\n.end\n")
    assert blocks.has_chop(with_chop)
    assert not blocks.has_chop(without)
    assert not blocks.has_chop(tmp_path / "missing.sp")


def test_slew_coefficients_are_the_built_ones_each_the_mean_of_its_paths():
    # the slew bench's equation takes the built coefficients: a doubled wb (sc2's Cwb drawn from
    # whole units) must reach the deck as 0.25, and unequal paths as their mean
    built = {"a1_p0": 0.21, "a1_p1": 0.19, "b1h": 0.1, "a2_p0": 0.5, "a2_p1": 0.48,
             "wb": 0.25, "wd": 0.075}
    assert blocks.slew_coefficients(built) == ["ka1=0.2", "kb1h=0.1", "ka2=0.49", "kwb=0.25", "kwd=0.075"]


def test_slew_coefficients_refuse_a_missing_coefficient():
    with pytest.raises(KeyError):
        blocks.slew_coefficients({"a1_p0": 0.2, "a1_p1": 0.2, "b1h": 0.1, "a2_p0": 0.5, "a2_p1": 0.5, "wb": 0.125})
