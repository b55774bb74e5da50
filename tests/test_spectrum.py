"""Known answers for the FFT/SNDR routine (model/spectrum.py)."""
import numpy as np
import pytest

from model.spectrum import RecordError, coherent_bin, hann, sndr_db

N = 2 ** 16


def sine(bin_, amplitude=1.0, n=N):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(n) / n)


def test_sine_in_white_noise_gives_its_snr():
    # Full band (fs = 1, band = 1/2): noise sigma^2 spread over N/2 bins, tone power A^2/2.
    rng = np.random.default_rng(7)
    amplitude, sigma = 1.0, 1e-3
    record = sine(1001, amplitude) + rng.normal(0, sigma, N)
    bins = N // 2 - 3 + 1 - 5            # bins 3 .. N/2, less the tone's five
    expected = 10 * np.log10((amplitude ** 2 / 2) / (sigma ** 2 * bins / (N / 2)))
    assert sndr_db(record, 1.0, 0.5) == pytest.approx(expected, abs=0.2)


def test_factor_of_two_in_amplitude_moves_sndr_by_6_db():
    rng = np.random.default_rng(8)
    noise = rng.normal(0, 1e-3, N)
    one, two = sndr_db(sine(1001) + noise, 1.0, 0.5), sndr_db(sine(1001, 2.0) + noise, 1.0, 0.5)
    assert two - one == pytest.approx(20 * np.log10(2), abs=0.05)


def test_band_limits_the_noise():
    # White noise: a band of a tenth of Nyquist holds a tenth of the noise, so SNDR is 10 dB higher.
    rng = np.random.default_rng(9)
    record = sine(101) + rng.normal(0, 1e-3, N)
    full, tenth = sndr_db(record, 1.0, 0.5), sndr_db(record, 1.0, 0.05)
    assert tenth - full == pytest.approx(10.0, abs=0.3)


def test_window_is_periodic_hann():
    w = hann(8)
    assert w[0] == 0 and w[4] == pytest.approx(1.0) and w[2] == pytest.approx(0.5)
    # A tone on an exact bin leaks only into its neighbours: no noise at all remains.
    assert sndr_db(sine(257) + 1e-12 * sine(900), 1.0, 0.5) > 150


def test_off_by_one_window_would_show(monkeypatch):
    # The symmetric window of N points (one point off the periodic one) leaks an on-bin tone into
    # every bin; the record of the test above then reads below its bound, so that test catches it.
    import model.spectrum as spectrum
    monkeypatch.setattr(spectrum, "hann", np.hanning)
    assert spectrum.sndr_db(sine(257) + 1e-12 * sine(900), 1.0, 0.5) < 150


def test_wrong_signal_bin_is_refused():
    with pytest.raises(RecordError, match="not the signal's bin"):
        sndr_db(sine(1001), 1.0, 0.5, signal_bin=1003)


def test_signal_taken_at_its_bin_when_a_spur_is_stronger():
    # A tone of amplitude 1 on bin 1001 beside a spur of amplitude 10 on bin 3001 (no other noise):
    # the tone's power over the spur's, -20 dB; the spur alone would read +20 dB.
    record = sine(1001) + 10 * sine(3001)
    assert sndr_db(record, 1.0, 0.5, signal_bin=1001, strongest=False) == pytest.approx(-20.0, abs=0.01)
    assert sndr_db(record, 1.0, 0.5) == pytest.approx(20.0, abs=0.01)
    with pytest.raises(RecordError, match="outside the band"):
        sndr_db(record, 1.0, 0.05, signal_bin=5001, strongest=False)


def test_coherent_bin_is_odd():
    assert coherent_bin(N, 4e6, 5e3) % 2 == 1


@pytest.mark.parametrize("record, words", [
    (None, "no record"),
    ("abc", "not a sequence of numbers"),
    (np.zeros((2, 2048)), "one sequence"),
    (np.zeros(100), "at least"),
    (np.r_[np.zeros(2047), np.nan], "not finite"),
])
def test_missing_or_garbled_record_fails(record, words):
    with pytest.raises(RecordError, match=words):
        sndr_db(record, 1.0, 0.5)


def test_band_outside_nyquist_fails():
    with pytest.raises(RecordError, match="band"):
        sndr_db(sine(11), 1.0, 0.7)


def test_record_without_signal_fails():
    with pytest.raises(RecordError, match="no signal"):
        sndr_db(np.zeros(N), 1.0, 0.5)
