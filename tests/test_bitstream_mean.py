"""The dc bench's reading (model/bitstream_mean.py) on records written here, in wrdata's form."""
import numpy as np
import pytest

from model import bitstream_mean
from model.weighted_mean import BitstreamError

PERIOD = 250e-9   # one decision per phase


def write_record(path, bits, vin=0.25, step=5e-9, dout_lag=2e-9):
    """DCLK rises at k*PERIOD, falls half a period later; DOUT takes bit k just after the rise."""
    time = np.arange(0, len(bits) * PERIOD, step)
    phase = np.mod(time, PERIOD)
    dclk = np.where(phase < PERIOD / 2, 1.2, 0.0)
    index = np.floor((time - dout_lag) / PERIOD).astype(int)
    dout = np.where(index >= 0, np.asarray(bits)[np.clip(index, 0, len(bits) - 1)], 0) * 1.2
    with open(path, "w") as f:
        f.write("time v(xdut.dout) v(dclk) v(vinfs)\n")
        for row in zip(time, dout, dclk, np.full(time.size, vin)):
            f.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_reads_the_triangular_mean_at_falling_edges(tmp_path):
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 300)
    write_record(tmp_path / "dout.txt", bits, vin=0.1)
    values = bitstream_mean.reading(tmp_path / "dout.txt")
    from model.weighted_mean import weighted_mean
    # The falling edge of period k sees bit k (DOUT changed just after the rise of period k).
    assert values["decisions"] == len(bits)
    expected = weighted_mean(2.0 * bits[-256:] - 1)
    assert values["mean_fs"] == pytest.approx(expected)
    assert values["err_fs"] == pytest.approx(abs(expected - 0.1))
    assert values["vin_fs"] == pytest.approx(0.1)


def test_error_is_a_magnitude_in_both_directions(tmp_path):
    bits = np.ones(300, dtype=int)
    write_record(tmp_path / "a.txt", bits, vin=0.75)
    write_record(tmp_path / "b.txt", 1 - bits, vin=-0.75)
    assert bitstream_mean.reading(tmp_path / "a.txt")["err_fs"] == pytest.approx(0.25)
    assert bitstream_mean.reading(tmp_path / "b.txt")["err_fs"] == pytest.approx(0.25)
    assert bitstream_mean.reading(tmp_path / "a.txt")["mean_fs"] == pytest.approx(1.0)
    assert bitstream_mean.reading(tmp_path / "b.txt")["mean_fs"] == pytest.approx(-1.0)


def test_samples_on_the_falling_edge_not_the_rising_one(tmp_path):
    # Bits alternate; read on the rising edge (a swapped edge) every decision would be the previous
    # bit, and the record's last 256 would average to the opposite sign of the first one.
    bits = np.r_[np.ones(40, dtype=int), np.zeros(260, dtype=int)]
    write_record(tmp_path / "dout.txt", bits, vin=-1.0)
    values = bitstream_mean.reading(tmp_path / "dout.txt")
    assert values["mean_fs"] == pytest.approx(-1.0)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BitstreamError, match="missing"):
        bitstream_mean.reading(tmp_path / "none.txt")


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "dout.txt"
    write_record(path, np.ones(300, dtype=int))
    path.write_text(path.read_text().replace("\n", "\n1.0 x 2.0 3.0\n", 1))
    with pytest.raises(BitstreamError, match="not numbers"):
        bitstream_mean.reading(path)


def test_too_short_a_run_fails(tmp_path):
    write_record(tmp_path / "dout.txt", np.ones(200, dtype=int))
    with pytest.raises(BitstreamError, match="decisions"):
        bitstream_mean.reading(tmp_path / "dout.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("time v(dout)\n0 0\n1e-9 1\n")
    with pytest.raises(BitstreamError, match="no column"):
        bitstream_mean.reading(path)


def test_main_without_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bitstream_mean.main() != 0
