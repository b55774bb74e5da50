"""tools/pex_merge.py: fingers joined into one device with Magic's junction totals."""
import pytest

from tools import pex_merge

CASE = "tests/cases/pex_two_devices.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def params(words):
    return {k: pex_merge.value(v) for k, v in (w.split("=") for w in words[6:])}


def test_three_fingers_become_one_device_with_the_totals_on_each_net():
    with open(CASE) as handle:
        out, counts = pex_merge.merge(handle.readlines())
    assert counts == {"fingers": 6, "devices": 3, "dummies": 1}
    merged = devices(out)[0]
    assert merged[1:6] == ["D", "G", "S", "VSS", "sg13_lv_nmos"]
    p = params(merged)
    assert p["ng"] == 3
    assert p["w"] == pytest.approx(6e-6)
    assert p["l"] == pytest.approx(0.5e-6)
    # drain net D: 1p (X0 ad) + 4p (X1 as) + 5p (X2 ad); source net S: 2p + 3p + 6p
    assert p["ad"] == pytest.approx(10e-12)
    assert p["as"] == pytest.approx(11e-12)
    assert p["pd"] == pytest.approx(26e-6)
    assert p["ps"] == pytest.approx(28e-6)


def test_other_devices_and_lines_pass_through():
    with open(CASE) as handle:
        out, _ = pex_merge.merge(handle.readlines())
    rows = devices(out)
    # B keeps its own nets (gate S, source G) and one finger; the dummy tied to G with bulk VSS stays
    assert rows[1][1:5] == ["D", "S", "G", "VSS"] and params(rows[1])["ng"] == 1
    assert rows[2][1:5] == ["G", "G", "G", "VSS"]
    assert "C0 D VSS 1.5f" in out
    assert not any(r[1:5] == ["VSS"] * 4 for r in rows)


def test_numbers_with_suffixes():
    assert pex_merge.value("2.72p") == pytest.approx(2.72e-12)
    assert pex_merge.value("16.68u") == pytest.approx(16.68e-6)
    with pytest.raises(pex_merge.PexError):
        pex_merge.value("2.7x")


@pytest.mark.parametrize("text", [
    "X0 D G S VSS sg13_lv_nmos w=2u l=0.5u\n",                      # no junctions
    "X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u m=2\n",   # already multiplied
    "X0 D G S VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u junk\n",  # garbled
    "Q0 C B E npn\n",                                                # a line not understood
])
def test_garbled_devices_fail(text):
    with pytest.raises(pex_merge.PexError):
        pex_merge.merge([".subckt a D G S VSS\n", text, ".ends\n"])


def test_missing_ends_and_empty_input_fail():
    with pytest.raises(pex_merge.PexError):
        pex_merge.merge([".subckt a D\n", "X0 D D D D sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=1u\n"])
    with pytest.raises(pex_merge.PexError):
        pex_merge.merge(["* nothing\n"])


def test_missing_file_fails(tmp_path, capsys):
    assert pex_merge.main(["pex_merge", str(tmp_path / "none.spice"), str(tmp_path / "o.spice")]) == 1
    assert "pex_merge" in capsys.readouterr().err
    assert not (tmp_path / "o.spice").exists()
