"""Known answers for the triangular-weighted 256-sample mean (model/weighted_mean.py)."""
import numpy as np
import pytest

from model.weighted_mean import BitstreamError, triangle, weighted_mean

TOTAL = 2 * sum(range(1, 129))   # 16512


def test_weights_are_the_triangle():
    w = triangle()
    assert w.size == 256 and w.sum() == TOTAL
    assert list(w[:3]) == [1, 2, 3] and list(w[126:130]) == [127, 128, 128, 127] and w[-1] == 1


@pytest.mark.parametrize("index, weight", [(0, 1), (127, 128), (128, 128), (255, 1), (10, 11), (245, 11)])
def test_an_impulse_reads_its_weight(index, weight):
    samples = np.zeros(256)
    samples[index] = 1.0
    assert weighted_mean(samples) == pytest.approx(weight / TOTAL, rel=1e-12)


def test_constant_and_sign():
    assert weighted_mean(np.ones(256)) == pytest.approx(1.0)
    assert weighted_mean(-np.ones(256)) == pytest.approx(-1.0)
    assert weighted_mean(np.full(256, 0.25)) == pytest.approx(0.25)


def test_unequal_values_in_both_orders():
    ramp = np.linspace(-1, 0.5, 256) ** 3
    assert weighted_mean(ramp) == pytest.approx(weighted_mean(ramp[::-1]), rel=1e-12)
    first_quarter_high = np.where(np.arange(256) < 64, 1.0, -1.0)
    expected = (2 * sum(range(1, 65)) - TOTAL) / TOTAL
    assert weighted_mean(first_quarter_high) == pytest.approx(expected)
    assert weighted_mean(first_quarter_high[::-1]) == pytest.approx(expected)


@pytest.mark.parametrize("values, words", [
    (None, "no bitstream"),
    (["a"] * 256, "not a sequence of numbers"),
    (np.ones(255), "exactly 256"),
    (np.ones(257), "exactly 256"),
    (np.ones((2, 128)), "one sequence"),
    (np.r_[np.ones(255), np.inf], "not finite"),
])
def test_missing_or_garbled_bitstream_fails(values, words):
    with pytest.raises(BitstreamError, match=words):
        weighted_mean(values)
