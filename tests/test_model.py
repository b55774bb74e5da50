"""Tests of the real-number model (model/sdm.sv) and the code around it, with known answers."""
import shutil
import subprocess

from pathlib import Path
import pytest

from model import bench, caps, ideal_loop, params, spice, sv
from model.spectrum import coherent_bin, sndr_db
from model.weighted_mean import weighted_mean

N, SETTLE = 2 ** 16, 1024
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("Icarus Verilog (iverilog) is not on PATH: the model can't be tested")
    folder = tmp_path_factory.mktemp("model")
    return folder, sv.compile_model(folder)


def run_sndr(model, p, level=-6, seed=1):
    folder, vvp = model
    pfile = params.write(folder / "t.params", p)
    k = coherent_bin(N, 4e6, 5e3)
    bits, *_ = sv.record(vvp, pfile, folder / "y.txt", N, SETTLE, amp=10 ** (level / 20) * 0.5, bin_=k, seed=seed)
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
    assert run_sndr(model, dict(ideal, a0_2=10.0)) < reference - 6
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
