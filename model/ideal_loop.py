"""Ideal loop of sdm: the equations of the architecture, sample by sample (numpy only).

One sample per clock phase (fs = 4 MHz from a 2 MHz clock); Y = +-1 is the decision, U the
differential input, Vref = 0.5 V the differential reference, X1 and X2 the integrator outputs
(differential volts):

    X1(n) = X1(n-1) + a1 U(n-1) - (b1/2) Vref [Y(n-1) + Y(n-2)]
    X2(n) = X2(n-1) + a2 X1(n-1) - Vref [c1 Y(n-1) + c2 Y(n-2)]            (published)
          = X2(n-1) + a2 X1(n-1) - Vref [wb (Y(n-1) + Y(n-2)) + wd (Y(n-1) - Y(n-2))]   (floating)
    Y(n)  = sign X2(n)

    wb = (c1 + c2)/2,  wd = (c1 - c2)/2,  so both realizations are the same loop.
    D(z) = (1 - z^-1)^2 + (a2 b1/2) z^-2 (1 + z^-1) + (c1 z^-1 + c2 z^-2)(1 - z^-1)
    NTF = (1 - z^-1)^2 / D,  STF = a1 a2 z^-2 / D,  a1 = b1 so that STF(1) = 1 at unit quantizer gain.

With a2 = k/b1, c1 = 2 k and c2 = k/2, D = 1 (all poles at z = 0) at quantizer gain 1/k; k scales
X2 alone (the decision is a sign), chosen for X2's swing (review R1).

Path mismatch (for the datasheet's comparison): a double-sampled branch of two capacitors per side
uses one in even samples and the other in odd ones, so its coefficient is c (1 + d (-1)^n) for a
relative mismatch d. The fully floating branches (the bilinear DAC of the first integrator, wb and
wd) use one capacitor per side in both phases: no path mismatch. The input branches of both
integrators are double-sampled in both realizations; the published c1 and c2 branches are too.
"""
import argparse
import sys

import numpy as np

from model.spectrum import coherent_bin, sndr_db

FS = 4e6            # samples per second (both phases of a 2 MHz clock)
BAND = 20e3         # signal band
VREF = 0.5          # differential reference, V (full scale +-0.5 V)
A1 = B1 = 0.2       # input and DAC gain of the first integrator: X1 ~ 2.5 b1 U (review R1)
K = 0.1             # X2 scale
A2 = K / B1         # a2 b1 / 2 = k / 2
C1 = 2 * K
C2 = 0.5 * K
WB = (C1 + C2) / 2
WD = (C1 - C2) / 2

# Capacitors that realize the coefficients (pF): C / Cf = coefficient.
CAPS = {
    "C1": 5.0, "Cf1": 5.0 / A1, "Cd1": B1 / 2 * 5.0 / A1,
    "Cf2": 2.0, "C2": A2 * 2.0, "Cwb": WB * 2.0, "Cwd": WD * 2.0,
}


def simulate(u, realization="floating", mismatch=None):
    """Run the loop on the input samples u (volts, differential). Returns Y, X1, X2 (arrays).

    mismatch: relative path mismatch per double-sampled branch, keys among 'a1', 'a2', 'c1', 'c2'
    (c1 and c2 exist as double-sampled branches only in the published realization).
    """
    if realization not in ("floating", "published"):
        raise ValueError(f"realization is 'floating' or 'published', not {realization!r}")
    mismatch = dict(mismatch or {})
    if realization == "floating" and set(mismatch) & {"c1", "c2"}:
        raise ValueError("the floating realization has no double-sampled c1 or c2 branch")
    u = np.asarray(u, dtype=float)
    n = u.size
    y, x1, x2 = np.zeros(n), np.zeros(n), np.zeros(n)
    X1 = X2 = 0.0
    Y1 = Y2 = 0.0      # Y(n-1), Y(n-2)
    U1 = 0.0           # U(n-1)
    for i in range(n):
        side = 1.0 if i % 2 else -1.0   # which capacitor of a double-sampled pair acts
        a1 = A1 * (1 + mismatch.get("a1", 0.0) * side)
        a2 = A2 * (1 + mismatch.get("a2", 0.0) * side)
        X1_next = X1 + a1 * U1 - (B1 / 2) * VREF * (Y1 + Y2)
        if realization == "published":
            c1 = C1 * (1 + mismatch.get("c1", 0.0) * side)
            c2 = C2 * (1 + mismatch.get("c2", 0.0) * side)
            X2_next = X2 + a2 * X1 - VREF * (c1 * Y1 + c2 * Y2)
        else:
            X2_next = X2 + a2 * X1 - VREF * (WB * (Y1 + Y2) + WD * (Y1 - Y2))
        X1, X2, U1 = X1_next, X2_next, u[i]
        Y = 1.0 if X2 >= 0 else -1.0
        Y2, Y1 = Y1, Y
        y[i], x1[i], x2[i] = Y, X1, X2
    return y, x1, x2


def tone(amplitude_dbfs, n, frequency=5e3, settle=1024):
    """A coherent sine at amplitude_dbfs of full scale: settle + n samples, and its bin."""
    k = coherent_bin(n, FS, frequency)
    t = np.arange(settle + n)
    return 10 ** (amplitude_dbfs / 20) * VREF * np.sin(2 * np.pi * k * t / n), k


def sqnr_db(amplitude_dbfs, n=2 ** 16, realization="floating", mismatch=None, frequency=5e3, settle=1024):
    u, k = tone(amplitude_dbfs, n, frequency, settle)
    y, _, _ = simulate(u, realization, mismatch)
    return sndr_db(y[settle:], FS, BAND, signal_bin=k)


def peaks(amplitude_dbfs, n=2 ** 16, settle=1024):
    u, _ = tone(amplitude_dbfs, n, settle=settle)
    _, x1, x2 = simulate(u)
    return float(np.abs(x1[settle:]).max()), float(np.abs(x2[settle:]).max())


def ntf_poles(gain=1 / K):
    """Poles of NTF with the quantizer's gain: roots of z^3 D(z), D with a2, c1, c2 times the gain.

    The decision ignores X2's scale, so the loop is placed at gain 1/k, where D = 1."""
    g, c1, c2 = A2 * B1 / 2 * gain, C1 * gain, C2 * gain
    return np.roots([1.0, c1 - 2, 1 + g + c2 - c1, g - c2])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--points", type=int, default=2 ** 16, help="record length (a power of 2)")
    args = parser.parse_args(argv)
    n = args.points
    print(f"coefficients: a1 = b1 = {A1:g}, a2 = {A2:g}, c1 = {C1:g}, c2 = {C2:g}, wb = {WB:g}, wd = {WD:g}")
    print("NTF pole magnitudes at quantizer gain 1/k: " + ", ".join(f"{abs(p):.3g}" for p in ntf_poles()))
    for name, value in CAPS.items():
        print(f"cap_{name}_pf = {value:.4g}")
    print(f"sqnr_m6dbfs_db = {sqnr_db(-6, n):.2f}")
    print(f"sqnr_m6dbfs_published_db = {sqnr_db(-6, n, 'published'):.2f}")
    x1, x2 = peaks(-2, n)
    print(f"x1_peak_m2dbfs_v = {x1:.3f}")
    print(f"x2_peak_m2dbfs_v = {x2:.3f}")
    print(f"sqnr_m2dbfs_db = {sqnr_db(-2, n):.2f}")
    worst_floating = min(sqnr_db(-6, n, "floating", {"a1": s1 * 0.01, "a2": s2 * 0.01}) for s1 in (-1, 1) for s2 in (-1, 1))
    worst_published = min(sqnr_db(-6, n, "published", {"a1": 0.01, "a2": s2 * 0.01, "c1": s3 * 0.01, "c2": s4 * 0.01})
                          for s2 in (-1, 1) for s3 in (-1, 1) for s4 in (-1, 1))
    print(f"sqnr_m6dbfs_mismatch1pct_floating_db = {worst_floating:.2f}")
    print(f"sqnr_m6dbfs_mismatch1pct_published_db = {worst_published:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
