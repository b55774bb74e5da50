"""model/noise_band.py: the in-band noise arithmetic (known answers, both orders, bad input)."""
import math
from pathlib import Path

import pytest

from model import noise_band as nb

CASE = Path("tests/cases/noise_band_print.txt")


def test_components_add_in_power_and_aggregates_are_left_out():
    parts = nb.noise_totals(CASE)
    # the OSDI device total and the rsil total are aggregates of components that are there
    assert "n.xi1.xota.xm1.nsg13_lv_pmos" not in parts
    assert "n.xbias.xr1.nr1" not in parts
    # PSP's two flicker lines (0 and 3 uV) add in power; names with spaces are kept whole
    assert parts["n.xi1.xota.xm1.nsg13_lv_pmos_flicker"] == pytest.approx(3e-6)
    assert parts["n.xbias.xr1.nr1_body 1/f noise"] == pytest.approx(1e-6)
    assert sum(v * v for v in parts.values()) == pytest.approx(4.3588989435e-6 ** 2)


def test_white_leaves_out_flicker_and_the_bench_paths():
    parts = nb.noise_totals(CASE)
    # white: the pair's idid (2 uV) and the rsil's thermal (2 uV); not its 1/f, not Rdcp
    assert nb.white_v2(parts) == pytest.approx(8e-12)


def test_a_total_that_the_components_do_not_make_fails(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(CASE.read_text().replace("onoise_total = 4.3588989435e-06", "onoise_total = 8.7e-06"))
    with pytest.raises(nb.NoiseBandError, match="add up"):
        nb.noise_totals(bad)


def test_missing_or_garbled_prints_fail(tmp_path):
    with pytest.raises(nb.NoiseBandError, match="missing"):
        nb.noise_totals(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_total = 1e-6\nonoise_total_rx = one\n")
    with pytest.raises(nb.NoiseBandError, match="not a number"):
        nb.noise_totals(garbled)
    empty = tmp_path / "empty.txt"
    empty.write_text("nothing here\n")
    with pytest.raises(nb.NoiseBandError, match="no onoise_total"):
        nb.noise_totals(empty)


OTA = "n.xi1.xota.xm1.nsg13_lv_pmos_flicker"
OTHER = "n.xbias.xmn1.nsg13_lv_nmos_flicker"


def test_a_swapped_device_cancels_and_an_unswapped_one_keeps_its_noise():
    band = {OTA: 2e-6, OTHER: 1e-6}
    chopped, unchopped, ota_c, ota_u = nb.chopped_band(band, band, {"xm1": (1.0, -1.0)})
    assert ota_c == pytest.approx(0.0, abs=1e-30)
    assert ota_u == pytest.approx(4e-12)
    assert chopped["xi1.xota.xm1"] == pytest.approx(0.0, abs=1e-30)
    assert unchopped["xi1.xota.xm1"] == pytest.approx(4e-12)
    # another block's flicker is kept whole, chopped or not
    assert chopped["xbias.xmn1"] == pytest.approx(1e-12)
    same = nb.chopped_band(band, band, {"xm1": (1.0, 1.0)})
    assert same[2] == pytest.approx(4e-12)


def test_unequal_phases_leave_the_difference_in_both_orders():
    # 2 uV in one phase, 1 uV in the other, opposite signs: (2 - 1)^2 / 4 = 0.25 uV^2
    for b1, b0 in ((2e-6, 1e-6), (1e-6, 2e-6)):
        _, _, ota_c, ota_u = nb.chopped_band({OTA: b1}, {OTA: b0}, {"xm1": (-1.0, 1.0)})
        assert ota_c == pytest.approx(0.25e-12)
        assert ota_u == pytest.approx(2.25e-12)


def test_an_ota_device_without_a_sign_fails():
    with pytest.raises(nb.NoiseBandError, match="no transfer sign"):
        nb.chopped_band({OTA: 1e-6}, {OTA: 1e-6}, {})


def test_signs_come_from_drain_less_source(tmp_path):
    net = tmp_path / "n.spice"
    net.write_text(".subckt ota1 VDDA VSS INP\nX1 f1 ga tail tail sg13_lv_pmos w=1u l=1u\n"
                   "X2 s1 g s1b VSS sg13_lv_nmos w=1u l=1u\n.ends ota1\n")
    nodes = {"f1": "xi1.xota.f1", "tail": "xi1.xota.tail", "s1": "xi1.xota.s1", "s1b": "0",
             "ga": "xi1.xota.ga", "g": "xi1.xota.g", "vss": "0", "vdda": "vdda", "inp": "xi1.vgn"}
    index = {"xi1.xota.f1": 0, "xi1.xota.tail": 1, "xi1.xota.s1": 2}
    transfers = {1: {0: 3 + 0j, 1: 1 + 0j, 2: 2 + 0j}, 0: {0: -3 + 0j, 1: 1 + 0j, 2: 2 + 0j}}
    signs = nb.device_signs(net, nodes, index, transfers)
    assert signs["x1"] == (pytest.approx(1.0), pytest.approx(-1.0))   # 3 - 1 = 2, then -3 - 1 = -4
    assert signs["x2"] == (pytest.approx(1.0), pytest.approx(1.0))    # 2 - 0 in both


def test_snr_known_answer_and_nothing_fails():
    assert nb.snr_db(31.25e-3 * 1e-9) == pytest.approx(90.0)
    assert nb.snr_db(2 * 31.25e-3 * 1e-9) == pytest.approx(90.0 - 10 * math.log10(2))
    with pytest.raises(nb.NoiseBandError):
        nb.snr_db(0.0)


def test_missing_transfer_fails():
    with pytest.raises(nb.NoiseBandError, match="not printed"):
        nb.read_transfers({"t1_0_re": 1.0, "t1_0_im": 0.0}, 1)


def write_phase(folder, ph, white_uv, band_uv):
    """A phase's three prints: sampling path (1 uV white), transfer path, band (the pair's flicker)."""
    for name, uv in (("smp", 1.0), ("white", white_uv)):
        (folder / f"{name}{ph}.txt").write_text(
            f"onoise_total = {uv * 1e-6:.10e}\nonoise_total_n.xi1.xota.xm1.nsg13_lv_pmos_idid = {uv * 1e-6:.10e}\n")
    (folder / f"band{ph}.txt").write_text(
        f"onoise_total = {band_uv * 1e-6:.10e}\nonoise_total_{OTA} = {band_uv * 1e-6:.10e}\n")


def ok_values():
    return {"ph1_out_cm_err_mv": 0.1, "ph1_out_dm_mv": -0.2, "ph0_out_cm_err_mv": 0.0, "ph0_out_dm_mv": 0.3}


def test_figures_take_the_noisier_phase_in_both_orders(tmp_path):
    for w1, w0 in ((9.0, 4.0), (4.0, 9.0)):
        write_phase(tmp_path, 1, w1, 2.0)
        write_phase(tmp_path, 0, w0, 2.0)
        out, shares = nb.figures(tmp_path, ok_values(), 1.0, {"xm1": (1.0, -1.0)})
        # white a sample: 1 + 81 uV^2 (the noisier phase), in band / OSR; the flicker cancels
        assert out["white_uv"] == pytest.approx(math.sqrt(82.0))
        assert out["flicker_band_uv"] == pytest.approx(0.0, abs=1e-9)
        assert out["flicker_band_unchopped_uv"] == pytest.approx(2.0)
        assert out["snr_db"] == pytest.approx(10 * math.log10(31.25e-3 * 100 / 82e-12))
        assert out["factor"] == 2.0
        assert out["flicker_k_v2"] == pytest.approx(0.0, abs=1e-20)


def test_an_operating_point_off_fails(tmp_path):
    write_phase(tmp_path, 1, 9.0, 2.0)
    write_phase(tmp_path, 0, 9.0, 2.0)
    values = ok_values()
    values["ph0_out_dm_mv"] = 7.0
    with pytest.raises(nb.NoiseBandError, match="operating point"):
        nb.figures(tmp_path, values, 1.0, {"xm1": (1.0, -1.0)})
    del values["ph1_out_cm_err_mv"]
    with pytest.raises(nb.NoiseBandError, match="not printed"):
        nb.figures(tmp_path, values, 1.0, {"xm1": (1.0, -1.0)})
