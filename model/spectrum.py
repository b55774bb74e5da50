"""SNDR of a long record by a Hann-windowed FFT, in a band from DC.

The record is one real sequence at the sampling rate fs. Its spectrum is taken with a Hann window
(periodic form, so a tone on an exact bin leaks into its two neighbours each side and no further).
The signal is the strongest bin in the band (bins below FIRST_BIN are DC and its window leakage)
together with HALF_WIDTH bins each side; noise and distortion is every other bin from FIRST_BIN to
the band edge. SNDR = 10 log10(signal power / noise-and-distortion power).

Also: the one-sided power spectral density of a record (psd_v2_per_hz, V^2/Hz for a record in V)
and a harmonic's power against the tone's (harmonic_dbc), both on the same Hann window.
"""
import numpy as np

from model.records import numbers

FIRST_BIN = 3      # bins 0..2 hold DC and its Hann leakage
HALF_WIDTH = 2     # the Hann main lobe: a tone on bin k spreads over k-2..k+2


class RecordError(ValueError):
    """A record that can't be measured: missing, too short, not numbers, or not finite."""


def as_record(values, least=1024):
    """The record as a float array, or a RecordError that says what is wrong with it."""
    record = numbers(values, RecordError, "record")
    if record.size < least:
        raise RecordError(f"the record has {record.size} samples; at least {least} are needed")
    return record


def hann(n):
    """Periodic Hann window of n points: 0.5 - 0.5 cos(2 pi i / n)."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)


def band_bins(n, fs, band):
    """The last bin inside the band [0, band] for an n-point FFT at rate fs."""
    if not (fs > 0 and 0 < band <= fs / 2):
        raise RecordError(f"the band must lie in (0, fs/2]: band {band}, fs {fs}")
    last = int(np.floor(band / (fs / n) + 1e-9))
    if last < FIRST_BIN + 2 * HALF_WIDTH + 1:
        raise RecordError(f"the band holds only {last} bins of {fs / n:g} Hz: the record is too short for it")
    return last


def power_spectrum(record):
    """One-sided power per bin of the Hann-windowed record."""
    return np.abs(np.fft.rfft(record * hann(record.size))) ** 2


def sndr_db(values, fs, band, signal_bin=None, strongest=True):
    """SNDR in dB of a record in [0, band]. With signal_bin, the tone must be the strongest bin there;
    with strongest=False too, the signal is taken at signal_bin whatever else the band holds (a loop
    that has lost its tone reads a low or negative SNDR instead of failing)."""
    record = as_record(values)
    power = power_spectrum(record)
    last = band_bins(record.size, fs, band)
    inband = power[FIRST_BIN:last + 1]
    found = FIRST_BIN + int(np.argmax(inband))
    if signal_bin is not None and not strongest:
        if not FIRST_BIN <= signal_bin <= last:
            raise RecordError(f"the signal's bin {signal_bin} is outside the band's bins {FIRST_BIN}..{last}")
        found = signal_bin
    elif signal_bin is not None and found != signal_bin:
        raise RecordError(f"the strongest in-band bin is {found}, not the signal's bin {signal_bin}")
    low, high = max(FIRST_BIN, found - HALF_WIDTH), min(last, found + HALF_WIDTH)
    signal = power[low:high + 1].sum()
    noise = power[FIRST_BIN:low].sum() + power[high + 1:last + 1].sum()
    if signal <= 0:
        raise RecordError("the record has no signal in the band")
    if noise <= 0:
        raise RecordError("the record has no noise in the band: SNDR is unbounded")
    return float(10 * np.log10(signal / noise))


def coherent_bin(n, fs, frequency):
    """The odd bin nearest to a frequency, so that the tone is coherent with an n-point record."""
    k = int(round(frequency / (fs / n)))
    return k if k % 2 else k + 1


def psd_v2_per_hz(values, fs):
    """(frequencies, one-sided PSD) of a record in its unit squared per Hz: 2 |X_k|^2 / (fs sum w^2)
    for the Hann-windowed FFT X (bins 1 .. N/2; a white record of variance v reads 2 v / fs, and a
    tone's bins sum, times fs/N, to its mean square)."""
    record = as_record(values)
    if not fs > 0:
        raise RecordError(f"the sampling rate must be positive, not {fs}")
    window = hann(record.size)
    psd = 2 * power_spectrum(record) / (fs * np.sum(window ** 2))
    freq = np.arange(psd.size) * fs / record.size
    return freq[1:], psd[1:]


def harmonic_dbc(values, signal_bin, order=3):
    """The power of the order-th harmonic (its bin and HALF_WIDTH bins each side) against the
    tone's at signal_bin, in dB; RecordError if the harmonic lies beyond fs/2 or the bins are not
    apart (a harmonic that folds is not measured here)."""
    record = as_record(values)
    power = power_spectrum(record)
    if not (isinstance(order, int) and order >= 2):
        raise RecordError(f"a harmonic's order is an integer of at least 2, not {order!r}")
    if not FIRST_BIN <= signal_bin:
        raise RecordError(f"the signal's bin {signal_bin} is below the first bin {FIRST_BIN}")
    harmonic = order * signal_bin
    if harmonic + HALF_WIDTH >= power.size:
        raise RecordError(f"the harmonic's bin {harmonic} lies beyond fs/2 (bin {power.size - 1})")
    if harmonic - HALF_WIDTH <= signal_bin + HALF_WIDTH:
        raise RecordError(f"the harmonic's bins ({harmonic}) overlap the signal's ({signal_bin})")
    tone = power[signal_bin - HALF_WIDTH:signal_bin + HALF_WIDTH + 1].sum()
    if tone <= 0:
        raise RecordError("the record has no power at the signal's bin")
    return float(10 * np.log10(power[harmonic - HALF_WIDTH:harmonic + HALF_WIDTH + 1].sum() / tone))
