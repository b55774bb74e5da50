"""Tests of model/spectrum.py's PSD and harmonic readings with known answers."""
import numpy as np
import pytest

from model.spectrum import RecordError, harmonic_dbc, psd_v2_per_hz

N, FS = 2 ** 16, 4e6


def test_white_noise_reads_two_sigma_squared_over_fs():
    rng = np.random.default_rng(1)
    sigma = 1e-3
    freq, psd = psd_v2_per_hz(rng.normal(0, sigma, N), FS)
    assert 10 * np.log10(psd.mean() / (2 * sigma ** 2 / FS)) == pytest.approx(0, abs=0.1)
    assert freq[0] == pytest.approx(FS / N) and freq.size == psd.size == N // 2


def test_a_tones_bins_sum_to_its_mean_square():
    n = np.arange(N)
    amplitude = 0.3
    _, psd = psd_v2_per_hz(amplitude * np.sin(2 * np.pi * 81 * n / N), FS)
    assert psd.sum() * FS / N == pytest.approx(amplitude ** 2 / 2, rel=1e-6)


def test_psd_refuses_garbled_input():
    with pytest.raises(RecordError):
        psd_v2_per_hz([1.0, float("nan")] * 1000, FS)
    with pytest.raises(RecordError):
        psd_v2_per_hz(np.ones(N), 0.0)
    with pytest.raises(RecordError):
        psd_v2_per_hz(None, FS)


def test_harmonic_dbc_known_answer():
    n = np.arange(N)
    tone = np.sin(2 * np.pi * 81 * n / N)
    assert harmonic_dbc(tone + 1e-3 * np.sin(2 * np.pi * 243 * n / N + 0.3), 81) == pytest.approx(-60, abs=0.01)
    assert harmonic_dbc(tone + 3e-2 * np.sin(2 * np.pi * 243 * n / N), 81) == pytest.approx(20 * np.log10(3e-2), abs=0.01)
    # the second harmonic is not the third
    assert harmonic_dbc(tone + 1e-2 * np.sin(2 * np.pi * 162 * n / N), 81, 3) < -200


def test_harmonic_dbc_refuses_a_harmonic_it_cannot_measure():
    n = np.arange(N)
    tone = np.sin(2 * np.pi * 20001 * n / N)
    with pytest.raises(RecordError):
        harmonic_dbc(tone, 20001, 3)          # beyond fs/2
    with pytest.raises(RecordError):
        harmonic_dbc(np.sin(2 * np.pi * 3 * n / N), 3, 2)   # bins overlap the tone's
    with pytest.raises(RecordError):
        harmonic_dbc(tone, 81, 1)
    with pytest.raises(RecordError):
        harmonic_dbc(np.zeros(N), 81, 3)
