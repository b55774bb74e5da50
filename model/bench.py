"""The `model` bench (signoff command): the real-number model's SNDR at the bench's corner.

Parameters from block simulations at the same corner and temperature (model/blocks.py: the
capacitors, the OTAs' gain against swing, slew, the settling window, the comparator's and the
chopped first OTA's offsets from fixed-seed mismatch samples, the noise white and 1/f), then long
records of model/sdm.sv in Icarus through the project's FFT (model/spectrum.py): a -6 dBFS tone
near 5 kHz, 65536 samples kept after 1024 of run-in, SNDR in 20 kHz. Printed:
- sndr_db: the floating realization as built, the mean of 4 noise seeds (rows sndr, sndr_stretch);
- hd3_dbc: its third harmonic against the tone at -6 dBFS (the mean power ratio of those 4 runs;
  where the harmonic is below the noise, this reads the noise in the harmonic's bins);
- mismatch_drop_db: max(0, sndr_db - the worst sign pattern of +-1% path mismatch on every
  double-sampled branch: the input branches a1, a2 and the floating branches' plate parasitics
  cp1, cp2 (plates a and b reach the summing node in turn, design review M2)), each the mean of 4
  seeds (row mismatch_drop; design review R5). A pattern and its negative are the same circuit
  with the phases' names swapped (path 0 runs on even samples), so the patterns with the first
  branch's sign fixed cover every case: 8;
- published_sndr_db and published_mismatch_drop_db: the published realization (its c1 and c2
  double-sampled too, 8 patterns by the same symmetry, one seed each: no row judges it), for the
  datasheet's comparison (design review P0);
- quantizer_gain, x1_peak_v, x2_peak_v of the nominal floating run (first seed); the model's terms
  (sr1_v_per_s, sr2_v_per_s, t_settle_ns, vos_cmp_mv, vos_in_uv, sigma_in_uv, flicker_k_v2) and
  the block figures;
- SNDR against input level (one seed each) in sndr_levels.csv in the run folder, for the datasheet's
  curve: the floating realization without mismatch and with its worst +-1% pattern, and the
  published one with its worst pattern.
Exits non-zero when a block simulation or a model run fails.
"""
import itertools
import sys
from pathlib import Path

import numpy as np

from model import blocks, sv
from model.ideal_loop import VREF
from model.params import with_mismatch, write
from model.spectrum import coherent_bin, harmonic_dbc, sndr_db
from model.spice import SpiceError, environment

FS, BAND = 4e6, 20e3
N, SETTLE = 2 ** 16, 1024
SEEDS = (1, 2, 3, 4)
LEVELS_DBFS = (-80, -60, -40, -20, -10, -6, -3, -1)
MISMATCH = 0.01
TONE_HZ = 5e3


class Records:
    """Runs records of one compiled model in one folder."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.vvp = sv.compile_model(self.folder)
        self.count = 0

    def sndr(self, params, level_dbfs=-6, seed=1):
        """(SNDR, x1 peak, x2 peak, quantizer gain, HD3 power ratio) of one record."""
        self.count += 1
        pfile = write(self.folder / f"p{self.count}.params", params)
        k = coherent_bin(N, FS, TONE_HZ)
        amp = 10 ** (level_dbfs / 20) * VREF
        bits, x1, x2, gain = sv.record(self.vvp, pfile, self.folder / f"y{self.count}.txt", N, SETTLE,
                                       amp=amp, bin_=k, seed=seed)
        (self.folder / f"y{self.count}.txt").unlink()
        pfile.unlink()
        hd3 = 10 ** (harmonic_dbc(bits, k, 3) / 10)
        return sndr_db(bits, FS, BAND, signal_bin=k, strongest=False), x1, x2, gain, hd3

    def mean_sndr(self, params, seeds=SEEDS):
        """The mean SNDR over the seeds, and the first seed's (sndr, x1 peak, x2 peak, quantizer
        gain, HD3) with the HD3 power ratio averaged over the seeds."""
        runs = [self.sndr(params, seed=s) for s in seeds]
        first = runs[0][:4] + (float(np.mean([r[4] for r in runs])),)
        return float(np.mean([r[0] for r in runs])), first


def drop_db(nominal, pattern_sndrs):
    """The mismatch drop: nominal less the worst (lowest) pattern, floored at 0 (design review R5)."""
    values = list(pattern_sndrs)
    if not values:
        raise ValueError("no mismatch pattern was run")
    return max(0.0, nominal - min(values))


def patterns(branches):
    """Every sign pattern of +-MISMATCH over the branches but the negatives of others: the first
    branch's sign fixed at +1 (a pattern and its negative are the same circuit with the phases'
    names swapped)."""
    if not branches:
        raise ValueError("no branch to perturb")
    for signs in itertools.product((-1, 1), repeat=len(branches) - 1):
        yield {b: s * MISMATCH for b, s in zip(branches, (1,) + signs)}


def main():
    try:
        folder, header, netlist = environment()
        params, block = blocks.simulate(folder, header, netlist)
        records = Records(folder)
        write(folder / "model.params", params, "parameters of this run (model/blocks.py)")
        nominal, (_, x1, x2, gain, hd3) = records.mean_sndr(params)
        floating_patterns = list(patterns(("a1", "a2", "cp1", "cp2")))
        floating = [records.mean_sndr(with_mismatch(params, **m))[0] for m in floating_patterns]
        # the published realization, for the datasheet (no row): one seed a pattern
        published = dict(params, published=1)
        pub_nominal = records.mean_sndr(published, SEEDS[:1])[0]
        published_patterns = list(patterns(("a1", "a2", "c1", "c2")))
        pub = [records.mean_sndr(with_mismatch(published, **m), SEEDS[:1])[0] for m in published_patterns]
        floating_worst = with_mismatch(params, **floating_patterns[int(np.argmin(floating))])
        published_worst = with_mismatch(published, **published_patterns[int(np.argmin(pub))])
        rows = ["level_dbfs,floating_sndr_db,floating_mismatch_sndr_db,published_mismatch_sndr_db"]
        for level in LEVELS_DBFS:
            values = [records.sndr(p, level)[0] for p in (params, floating_worst, published_worst)]
            rows.append(f"{level}," + ",".join(f"{v:.3f}" for v in values))
        (folder / "sndr_levels.csv").write_text("\n".join(rows) + "\n")
    except (SpiceError, sv.ModelError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {nominal:.4f}")
    print(f"hd3_dbc = {10 * np.log10(hd3):.2f}")
    print(f"mismatch_drop_db = {drop_db(nominal, floating):.4f}")
    print(f"mismatch_worst_sndr_db = {min(floating):.4f}")
    print(f"published_sndr_db = {pub_nominal:.4f}")
    print(f"published_mismatch_drop_db = {drop_db(pub_nominal, pub):.4f}")
    print(f"quantizer_gain = {gain:.5g}")
    print(f"x1_peak_v = {x1:.4f}")
    print(f"x2_peak_v = {x2:.4f}")
    print(f"sr1_v_per_s = {params['sr1_v_per_s']:.4g}")
    print(f"sr2_v_per_s = {params['sr2_v_per_s']:.4g}")
    print(f"t_settle_ns = {params['t_settle_s'] * 1e9:.4g}")
    print(f"vos_cmp_mv = {params['vos_cmp_v'] * 1e3:.4g}")
    print(f"vos_in_uv = {params['vos_in_v'] * 1e6:.4g}")
    print(f"sigma_in_uv = {params['sigma_in_v'] * 1e6:.4g}")
    print(f"flicker_k_v2 = {params['flicker_k_v2']:.4g}")
    for name, value in block.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
