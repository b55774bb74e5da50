"""Tests of the real-number model (model/sdm.sv) and the code around it, with known answers."""
import shutil
import subprocess

from pathlib import Path
import pytest

import numpy as np

from model import bench, caps, ideal_loop, params, spice, sv
from model.spectrum import coherent_bin, hann, harmonic_dbc, psd_v2_per_hz, sndr_db
from model.weighted_mean import weighted_mean

N, SETTLE = 2 ** 16, 1024
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog (iverilog) is not on PATH: the model can't be tested")
    folder = tmp_path_factory.mktemp("model")
    return folder, sv.compile_model(folder)


def run_bits(model, p, level=-6, seed=1):
    folder, vvp = model
    pfile = params.write(folder / "t.params", p)
    k = coherent_bin(N, 4e6, 5e3)
    bits, *_ = sv.record(vvp, pfile, folder / "y.txt", N, SETTLE, amp=10 ** (level / 20) * 0.5, bin_=k, seed=seed)
    return bits, k


def run_sndr(model, p, level=-6, seed=1):
    bits, k = run_bits(model, p, level, seed)
    return sndr_db(bits, 4e6, 20e3, signal_bin=k)


def run_mean(model, p, vin):
    folder, vvp = model
    pfile = params.write(folder / "d.params", p)
    bits, *_ = sv.record(vvp, pfile, folder / "d.txt", 256, 32, dc=vin * 0.5)
    return weighted_mean(bits)


def test_ideal_configuration_reproduces_the_ideal_loop(model):
    ideal = params.read(params.IDEAL)
    assert abs(run_sndr(model, ideal) - ideal_loop.sqnr_db(-6)) < 0.3


def test_15ff_plate_difference_on_i1_reads_far_below_the_ideal_loop(model):
    # design review L1: 15 fF of plate difference on I1 (Cf1 = 25 pF) reads ~65.7 dB
    ideal = params.read(params.IDEAL)
    reference = run_sndr(model, ideal)
    skewed = run_sndr(model, dict(ideal, cp1_a=15e-15 / 25e-12, cp1_b=0.0))
    assert skewed < reference - 8


def test_equal_plates_stay_within_0p3_db_of_the_ideal_loop(model):
    ideal = params.read(params.IDEAL)
    equal = dict(ideal, cp1_a=15e-15 / 25e-12, cp1_b=15e-15 / 25e-12)
    assert abs(run_sndr(model, equal) - run_sndr(model, ideal)) < 0.3


def test_dc_mean_known_answers(model):
    ideal = params.read(params.IDEAL)
    assert abs(run_mean(model, ideal, 0.25) - 0.25) < 0.005
    assert abs(run_mean(model, ideal, -0.25) + 0.25) < 0.005
    # the plates' mean parasitic adds to the DAC: mean = vin * 2 b1h / (2 b1h + cp) (design review L1)
    cp = 0.02
    expected = 0.5 * 2 * 0.1 / (2 * 0.1 + cp)
    assert abs(run_mean(model, dict(ideal, cp1_a=cp, cp1_b=cp), 0.5) - expected) < 0.005


def test_a_finite_gain_leaks_and_a_slow_ota_loses_sndr(model):
    ideal = params.read(params.IDEAL)
    reference = run_sndr(model, ideal)
    assert run_sndr(model, dict(ideal, **{f"a0_2_v{j}": 10.0 for j in range(5)})) < reference - 6
    assert run_sndr(model, dict(ideal, tau1_s=100e-9, sr1_v_per_s=1e5)) < reference - 6


def test_noise_lowers_sndr_and_seeds_repeat(model):
    ideal = dict(params.read(params.IDEAL), sigma_in_v=300e-6)
    a, b = run_sndr(model, ideal, seed=7), run_sndr(model, ideal, seed=7)
    assert a == b
    assert a < ideal_loop.sqnr_db(-6) - 3


def run_raw(model, text, tmp_path):
    _, vvp = model
    pfile = tmp_path / "p.params"
    if text is not None:
        pfile.write_text(text)
    return subprocess.run(["vvp", "-n", str(vvp), f"+params={pfile}", f"+out={tmp_path / 'y'}", "+n=10", "+dc=0"],
                          capture_output=True, text=True)


def test_missing_parameter_file_fails_clearly(model, tmp_path):
    done = run_raw(model, None, tmp_path)
    assert "can't be opened" in done.stdout + done.stderr
    with pytest.raises(sv.ModelError):
        sv.record(model[1], tmp_path / "none.params", tmp_path / "y", 10, 0, dc=0.0)


def test_garbled_or_incomplete_parameter_file_fails_clearly(model, tmp_path):
    good = params.IDEAL.read_text()
    assert "is not `name = number`" in "".join(run_raw(model, good + "a1_p0 0.2\n", tmp_path).stdout.splitlines(True)[-3:])
    assert "lacks parameter b1h" in run_raw(model, good.replace("b1h = 0.1", ""), tmp_path).stdout
    assert "unknown parameter" in run_raw(model, good + "b2 = 1\n", tmp_path).stdout
    assert "gives a1_p0 twice" in run_raw(model, good + "a1_p0 = 0.2\n", tmp_path).stdout


def test_the_new_parameter_lines_fail_clearly_when_missing_garbled_or_doubled(model, tmp_path):
    good = params.IDEAL.read_text()
    for name in ("a0_1_v3", "a0_2_v4", "a0_step_v", "vos_in_v", "flicker_k_v2"):
        line = next(l for l in good.splitlines() if l.startswith(name + " "))
        assert f"lacks parameter {name}" in run_raw(model, good.replace(line + "\n", ""), tmp_path).stdout
        assert f"gives {name} twice" in run_raw(model, good + line + "\n", tmp_path).stdout
        garbled = run_raw(model, good.replace(line, f"{name} = x"), tmp_path).stdout
        assert "is not `name = number`" in garbled or "is not a number" in garbled
    assert "must not be negative" in run_raw(model, good.replace("flicker_k_v2 = 0", "flicker_k_v2 = -1e-12"), tmp_path).stdout
    assert "a0_1_v2 must be positive" in run_raw(model, good.replace("a0_1_v2 = 1e12", "a0_1_v2 = 0"), tmp_path).stdout
    for name in ("a0_2_v1", "vos_in_v", "flicker_k_v2"):
        with pytest.raises(params.ParamsError):
            params.write(tmp_path / "x", {k: v for k, v in params.read(params.IDEAL).items() if k != name})


def test_python_parameter_files_refuse_garbled_input(tmp_path):
    ideal = params.read(params.IDEAL)
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "x", {k: v for k, v in ideal.items() if k != "wd"})
    with pytest.raises(params.ParamsError):
        params.write(tmp_path / "x", dict(ideal, wd=float("nan")))
    (tmp_path / "g").write_text("a1_p0 = zero\n")
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "g")
    with pytest.raises(params.ParamsError):
        params.read(tmp_path / "missing")


def test_mismatch_patterns_give_paths_opposite_signs():
    p = params.with_mismatch(params.read(params.IDEAL), a1=0.01)
    assert p["a1_p0"] == pytest.approx(0.2 * 0.99) and p["a1_p1"] == pytest.approx(0.2 * 1.01)
    with pytest.raises(params.ParamsError):
        params.with_mismatch(p, b1=0.01)


def test_plate_mismatch_perturbs_the_two_plates_as_two_paths():
    # design review M2: plates a and b of a floating branch are the two paths of a double-sampled one
    base = dict(params.read(params.IDEAL), cp1_a=0.006, cp1_b=0.004, cp2_a=0.02, cp2_b=0.03)
    p = params.with_mismatch(base, cp1=0.01, cp2=-0.01)
    assert p["cp1_a"] == pytest.approx(0.006 * 0.99) and p["cp1_b"] == pytest.approx(0.004 * 1.01)
    assert p["cp2_a"] == pytest.approx(0.02 * 1.01) and p["cp2_b"] == pytest.approx(0.03 * 0.99)
    assert p["a1_p0"] == base["a1_p0"] and p["b1h"] == base["b1h"]


def test_patterns_cover_every_sign_pattern_up_to_a_swap_of_the_paths():
    found = list(bench.patterns(("a1", "a2", "cp1", "cp2")))
    assert len(found) == 8
    signs = {tuple(int(np.sign(m[b])) for b in ("a1", "a2", "cp1", "cp2")) for m in found}
    everything = {(a, b, c, d) for a in (-1, 1) for b in (-1, 1) for c in (-1, 1) for d in (-1, 1)}
    assert signs | {tuple(-x for x in t) for t in signs} == everything
    assert all(abs(v) == bench.MISMATCH for m in found for v in m.values())
    with pytest.raises(ValueError):
        list(bench.patterns(()))


def test_plate_mismatch_moves_sndr_only_with_a_large_plate_parasitic(model):
    # 15 fF plates on a 25 pF Cf, +-1%: nothing folds; 170 fF plates at +-1% lose SNDR (design review M2)
    ideal = params.read(params.IDEAL)
    reference = run_sndr(model, ideal)
    small = dict(ideal, cp1_a=15e-15 / 25e-12, cp1_b=15e-15 / 25e-12)
    large = dict(ideal, cp1_a=170e-15 / 25e-12, cp1_b=170e-15 / 25e-12)
    assert abs(run_sndr(model, params.with_mismatch(small, cp1=0.01)) - reference) < 0.5
    assert run_sndr(model, params.with_mismatch(large, cp1=0.01)) < reference - 1.0


def test_drop_takes_the_worst_pattern_in_either_order_and_floors_at_zero():
    assert bench.drop_db(78.0, [77.5, 76.0]) == pytest.approx(2.0)
    assert bench.drop_db(78.0, [76.0, 77.5]) == pytest.approx(2.0)
    assert bench.drop_db(78.0, [78.4, 78.2]) == 0.0
    with pytest.raises(ValueError):
        bench.drop_db(78.0, [])


def test_capacitors_known_answers():
    net = caps.Network(CASES / "caps_two_plates.spice", "twoplates", 1.5e-15)
    unit = 1.5e-15 * 100 + 40e-18 * 40
    assert net.cap("pa", "pb") == pytest.approx(2 * unit + 0.5e-15)
    assert net.cap("pa", "pb", with_parasitic=False) == pytest.approx(2 * unit)
    assert net.cap("VGP", "OUTP") == pytest.approx(unit)
    assert net.plate("pa", "pb") == pytest.approx(3e-15)
    assert net.plate("pb", "pa") == pytest.approx(2.5e-15)
    with pytest.raises(caps.CapsError):
        net.cap("pa", "VSS")
    with pytest.raises(caps.CapsError):
        caps.Network(CASES / "caps_two_plates.spice", "nothere", 1.5e-15)


def test_capacitor_numbers_refuse_garbled_values():
    assert caps.number("2.97f") == pytest.approx(2.97e-15)
    assert caps.number("28.8u") == pytest.approx(28.8e-6)
    assert caps.number("1meg") == pytest.approx(1e6)
    with pytest.raises(caps.CapsError):
        caps.number("f2")


def test_spice_figures_take_only_name_equals_number():
    text = ("x1_peak_v           =  2.338041e-01 at=  2.107523e-06\nnoise: not = a number\nvg2_cm_v = 0.3\n"
            "  ota1_a0_db   =  -6.1e+01\nbad = 1.0 volts\n")
    assert spice.figures(text) == {"x1_peak_v": 0.2338041, "vg2_cm_v": 0.3, "ota1_a0_db": -61.0}


def gain_table(k2, g0=1e-12, ota=1):
    """OTA gains at 0 .. 0.4 V for 1/A(v) = g0 + k2 v^2: e(X) = g0 X + k2 X^3 / 3."""
    return {f"a0_{ota}_v{j}": 1 / (g0 + k2 * (0.1 * j) ** 2) for j in range(5)}


def harmonic_phase(bits, k):
    """The third harmonic's phase less three times the tone's, in degrees within -180..180."""
    x = np.fft.rfft(bits * hann(bits.size))
    return float(np.degrees((np.angle(x[3 * k]) - 3 * np.angle(x[k]) + np.pi) % (2 * np.pi) - np.pi))


def test_a_gain_that_falls_with_swing_gives_the_known_hd3(model):
    # In band the first integrator's charge balance leaves Y Vref = U - (s1/a1) e(X1), and X1 ~ U/2
    # there ((c1 + c2)/a2), so 1/A = k2 v^2 gives a cubic (s1/a1)(k2/3)(U/2)^3: a tone of amplitude
    # A reads HD3 = (s1/a1)(k2/3)(1/8) A^2/4. k2 = 0.32 at -6 dBFS (A = 0.25 V): -70.06 dBc.
    ideal = params.read(params.IDEAL)
    expected = 20 * np.log10(0.3 / 0.2 * 0.32 / 3 * 0.125 * 0.25 ** 2 / 4)
    bits, k = run_bits(model, dict(ideal, **gain_table(0.32)))
    assert abs(harmonic_dbc(bits, k, 3) - expected) < 1.0
    # compressive: the harmonic is opposite to the tone's cube (for sines, 180 degrees)
    assert abs(harmonic_phase(bits, k)) > 150
    # a gain that rises with swing (k2 < 0) turns it over
    bits, k = run_bits(model, dict(ideal, **gain_table(-0.32, g0=0.06)))
    assert abs(harmonic_phase(bits, k)) < 30
    # a flat table gives no harmonic above the quantization noise
    bits, k = run_bits(model, ideal)
    assert harmonic_dbc(bits, k, 3) < expected - 20


def test_a_constant_gain_table_is_the_finite_gain_integrator(model):
    # e(X) = X/A at the first OTA: the charge balance a1 U - 2 b1h Vref Y = s1 X1/A with X1 = 2 wb
    # Vref Y / a2 at DC gives Y = a1 U / (2 b1h Vref + s1 (2 wb Vref / a2) / A): 0.4651 at 0.5 FS, A = 10
    ideal = params.read(params.IDEAL)
    low = dict(ideal, **{f"a0_1_v{j}": 10.0 for j in range(5)})
    expected = 0.2 * 0.25 / (2 * 0.1 * 0.5 + 0.3 * (2 * 0.125 * 0.5 / 0.5) / 10.0)
    assert run_mean(model, low, 0.5) == pytest.approx(expected, abs=0.004)


def test_input_offset_shifts_the_dc_mean_and_the_comparators_does_not(model):
    ideal = params.read(params.IDEAL)
    # vos_in adds to U: +20 mV on a 0.5 V full scale reads +0.04 FS
    assert run_mean(model, dict(ideal, vos_in_v=0.02), 0.0) == pytest.approx(0.04, abs=0.005)
    assert run_mean(model, dict(ideal, vos_in_v=-0.02), 0.25) == pytest.approx(0.21, abs=0.005)
    # the comparator's offset sits behind two integrators: shaped out of the mean
    assert run_mean(model, dict(ideal, vos_cmp_v=0.05), 0.25) == pytest.approx(0.25, abs=0.005)


def flicker_band_powers(model, k_v2, seeds=range(1, 9)):
    """The model's output power (V^2, Y Vref) in 183..1830 Hz and 1830..18300 Hz, seeds averaged,
    with the input's 1/f level k_v2 (V^2/Hz) and nothing else but a small DC input."""
    folder, vvp = model
    pfile = params.write(folder / "f.params", dict(params.read(params.IDEAL), flicker_k_v2=k_v2))
    spectra = []
    for seed in seeds:
        bits, *_ = sv.record(vvp, pfile, folder / "f.txt", N, SETTLE, dc=0.05, seed=seed)
        freq, psd = psd_v2_per_hz(bits * 0.5, 4e6)
        spectra.append(psd)
    psd = np.mean(spectra, axis=0)
    return [psd[(freq >= lo) & (freq < hi)].sum() * 4e6 / N for lo, hi in ((183, 1830), (1830, 18300))]


def test_the_1_over_f_source_has_its_slope_and_level(model):
    # S(f) = k/f: each decade holds k ln 10, so the two decades are equal (-10 dB/decade)
    k = 1e-9
    low, high = flicker_band_powers(model, k)
    slope_db_per_decade = -10 * (1 - np.log10(high / low))
    assert slope_db_per_decade == pytest.approx(-10, abs=2)
    assert 10 * np.log10(high / (k * np.log(10))) == pytest.approx(0, abs=1)
    assert 10 * np.log10((low + high) / (2 * k * np.log(10))) == pytest.approx(0, abs=1)


def test_white_noise_is_flat_and_the_seeds_repeat(model):
    # sigma per sample, white: 2 sigma^2/fs one-sided, the same in both decades
    folder, vvp = model
    sigma = 1e-3
    pfile = params.write(folder / "w.params", dict(params.read(params.IDEAL), sigma_in_v=sigma))
    a, *_ = sv.record(vvp, pfile, folder / "w.txt", N, SETTLE, dc=0.05, seed=3)
    b, *_ = sv.record(vvp, pfile, folder / "w.txt", N, SETTLE, dc=0.05, seed=3)
    assert np.array_equal(a, b)
    freq, psd = psd_v2_per_hz(a * 0.5, 4e6)
    band = (freq >= 1830) & (freq < 18300)
    assert 10 * np.log10(psd[band].mean() / (2 * sigma ** 2 / 4e6)) == pytest.approx(0, abs=1)


def test_deck_lines_drop_cell_and_kit_includes_and_keep_others(tmp_path):
    (tmp_path / "env.spice").write_text("Venv a 0 1\n")
    deck = tmp_path / "d.sp"
    deck.write_text(f"title\n.include cells/ota1.spice\n.include sg13g2_stdcell.spice\n"
                    f".include {tmp_path}/env.spice\nR1 a\n+ 0 1k\n.end\n")
    assert spice.deck_lines(deck) == ["Venv a 0 1", "R1 a 0 1k"]
    (tmp_path / "e.sp").write_text("title\n.include missing.spice\n")
    with pytest.raises(spice.SpiceError):
        spice.deck_lines(tmp_path / "e.sp")
