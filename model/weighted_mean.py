"""Triangular-weighted mean of a bitstream: the modulator's DC reading.

For N samples y_0 .. y_(N-1) (each +1 or -1, or any numbers) the weights are w_i = min(i + 1, N - i):
1, 2, ..., N/2, N/2, ..., 2, 1. The mean is sum(w_i y_i) / sum(w_i). The triangle is a first-order
sinc filter's impulse response: it suppresses the idle tones of a short record far better than a
plain average, and it is symmetric, so the order of the record does not change the mean.
"""
import numpy as np

from model.records import numbers

LENGTH = 256


class BitstreamError(ValueError):
    """A bitstream that can't be averaged: missing, of the wrong length, or not numbers."""


def triangle(n=LENGTH):
    """The n triangular weights, n even."""
    if n < 2 or n % 2:
        raise BitstreamError(f"a triangular window needs an even length of 2 or more, not {n}")
    i = np.arange(n)
    return np.minimum(i + 1, n - i).astype(float)


def weighted_mean(values, n=LENGTH):
    """The triangular-weighted mean of exactly n samples."""
    samples = numbers(values, BitstreamError, "bitstream")
    if samples.size != n:
        raise BitstreamError(f"the bitstream has {samples.size} samples; exactly {n} are needed")
    weights = triangle(n)
    return float(np.dot(weights, samples) / weights.sum())
