"""The datasheet's plots (doc/*.png) from one sign-off run's folder (`make datasheet-plots RUN=...`).

Reads, under FOLDER (a run's build/signoff/sdm, or a copy of it):
- spec/model/CORNER/model.params and sndr_levels.csv, of the model bench at CORNER (the worst one,
  fast at 125 C, by default): the spectrum at -6 dBFS (the model rerun here with that run's
  parameters, seed 1, 65536 samples) and SNDR against input level for both realizations;
- spec/dc/tt_vin_*/command.log, of the dc bench at tt: the transistors' and the model's
  triangular-weighted means at the five inputs;
- spec/noise_band/fast/command.log, of the noise_band bench at fast (125 C): the first
  integrator's in-band flicker referred to the input without chopping, which replaces the
  model's chopped 1/f level for the chopping plot (the model at that corner, seed 1, both ways).
Writes doc/spectrum.png, doc/sndr_levels.png, doc/dc_transfer.png and doc/chopping.png; each names
the run given as RUN in its title. Needs matplotlib (requirements-plots.txt); CI does not run it.
"""
import argparse
import csv
import sys
import tempfile
from pathlib import Path

import numpy as np

from model import sv
from model.bench import FS, BAND, N, SETTLE, TONE_HZ
from model.noise_band import BAND as FLICKER_BAND
from model.params import read, write
from model.ideal_loop import VREF
from model.spectrum import coherent_bin, power_spectrum, sndr_db
from model.spice import figures

DOC = Path(__file__).resolve().parents[1] / "doc"


def pyplot():
    try:
        import matplotlib
    except ImportError:
        sys.exit("datasheet_plots: matplotlib is missing (pip install -r requirements-plots.txt)")
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def model_bits(params_file, seed=1):
    """The model's decisions at -6 dBFS with a parameter file, and the tone's bin."""
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        k = coherent_bin(N, FS, TONE_HZ)
        bits, *_ = sv.record(sv.compile_model(tmp), params_file, tmp / "y.txt", N, SETTLE,
                             amp=10 ** (-6 / 20) * VREF, bin_=k, seed=seed)
    return bits, k


def dbfs(bits):
    """(frequencies, the spectrum in dB against a full-scale sine through the Hann window)."""
    power = power_spectrum(bits)
    full = (N * 0.5 / 2) ** 2  # a full-scale sine (amplitude 1 in bits) through the Hann window
    return np.arange(power.size) * FS / N, 10 * np.log10(power / full + 1e-30)


def spectrum(plt, folder, corner, run):
    params = folder / "spec/model" / corner / "model.params"
    if not params.is_file():
        sys.exit(f"datasheet_plots: {params} is missing")
    bits, k = model_bits(params)
    freq, db = dbfs(bits)
    plt.figure(figsize=(6.4, 3.6))
    plt.semilogx(freq[1:], db[1:], lw=0.6)
    plt.axvline(BAND, color="k", ls="--", lw=0.8)
    plt.ylim(-160, 5)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("dBFS (Hann, 65536 points)")
    plt.title(f"model, {corner}, -6 dBFS at {k * FS / N / 1e3:.2f} kHz: SNDR {sndr_db(bits, FS, BAND, signal_bin=k):.1f} dB\n{run}", fontsize=8)
    plt.tight_layout()
    plt.savefig(DOC / "spectrum.png", dpi=110)
    plt.close()


def levels(plt, folder, corner, run):
    path = folder / "spec/model" / corner / "sndr_levels.csv"
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} is missing")
    rows = list(csv.DictReader(path.open()))
    level = [float(r["level_dbfs"]) for r in rows]
    plt.figure(figsize=(6.4, 3.6))
    plt.plot(level, [float(r["floating_sndr_db"]) for r in rows], "o-", label="floating (built), no mismatch")
    plt.plot(level, [float(r["floating_mismatch_sndr_db"]) for r in rows], "^:", label="floating, worst +-1% path mismatch")
    plt.plot(level, [float(r["published_mismatch_sndr_db"]) for r in rows], "s--", label="published, worst +-1% path mismatch")
    plt.xlabel("input level (dBFS)")
    plt.ylabel("SNDR in 20 kHz (dB)")
    plt.grid(alpha=0.3)
    plt.legend()
    plt.title(f"model, {corner}, one noise seed a point\n{run}", fontsize=8)
    plt.tight_layout()
    plt.savefig(DOC / "sndr_levels.png", dpi=110)
    plt.close()


def dc_transfer(plt, folder, run):
    points = []
    for log in sorted((folder / "spec/dc").glob("tt_vin_*/command.log")):
        found = figures(log.read_text())
        names = ("vin_fs", "mean_fs", "model_mean_fs")
        if not all(n in found for n in names):
            sys.exit(f"datasheet_plots: {log} lacks vin_fs, mean_fs or model_mean_fs")
        points.append(tuple(found[n] for n in names))
    if len(points) != 5:
        sys.exit(f"datasheet_plots: {len(points)} dc runs at tt under {folder}, not 5")
    points.sort()
    vin, mean, model = (np.array(c) for c in zip(*points))
    plt.figure(figsize=(6.4, 3.6))
    plt.plot(vin, 1e3 * (mean - vin), "o-", label="transistors (all eight blocks extracted)")
    plt.plot(vin, 1e3 * (model - vin), "s--", label="model, its block simulations")
    plt.axhline(0, color="k", lw=0.6)
    plt.xlabel("DC input (FS)")
    plt.ylabel("weighted 256-sample mean - input (mFS)")
    plt.grid(alpha=0.3)
    plt.legend(fontsize=8)
    plt.title(f"DC transfer at tt\n{run}", fontsize=8)
    plt.tight_layout()
    plt.savefig(DOC / "dc_transfer.png", dpi=110)
    plt.close()


def chopping(plt, folder, corner, run):
    """The model's spectrum at a corner with OTA1 chopped (the run's parameters) and with the
    unchopped in-band flicker of the noise_band bench at fast in their place."""
    params = folder / "spec/model" / corner / "model.params"
    log = folder / "spec/noise_band/fast/command.log"
    for path in (params, log):
        if not path.is_file():
            sys.exit(f"datasheet_plots: {path} is missing")
    found = figures(log.read_text())
    if "flicker_band_unchopped_uv" not in found:
        sys.exit(f"datasheet_plots: {log} lacks flicker_band_unchopped_uv")
    unchopped = dict(read(params))
    unchopped["flicker_k_v2"] = (found["flicker_band_unchopped_uv"] * 1e-6) ** 2 / np.log(FLICKER_BAND[1] / FLICKER_BAND[0])
    plt.figure(figsize=(6.4, 3.6))
    with tempfile.TemporaryDirectory() as tmp:
        other = write(Path(tmp) / "unchopped.params", unchopped)
        for path, label, style in ((other, "OTA1 not chopped", "-"), (params, "OTA1 chopped (as built)", "-")):
            bits, k = model_bits(path)
            freq, db = dbfs(bits)
            band = (freq > 0) & (freq <= 4 * BAND)
            plt.semilogx(freq[band], db[band], style, lw=0.6,
                         label=f"{label}: SNDR {sndr_db(bits, FS, BAND, signal_bin=k, strongest=False):.1f} dB")
    plt.axvline(BAND, color="k", ls="--", lw=0.8)
    plt.ylim(-150, 5)
    plt.xlabel("frequency (Hz)")
    plt.ylabel("dBFS (Hann, 65536 points)")
    plt.legend(fontsize=8, loc="lower left")
    plt.title(f"model, {corner}, -6 dBFS, one seed: in-band noise with and without chopping\n{run}", fontsize=8)
    plt.tight_layout()
    plt.savefig(DOC / "chopping.png", dpi=110)
    plt.close()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", type=Path, help="the run's build/signoff/sdm")
    parser.add_argument("run", help="the run's name, printed on each plot")
    parser.add_argument("--corner", default="fast_temp_125")
    args = parser.parse_args(argv)
    plt = pyplot()
    spectrum(plt, args.folder, args.corner, args.run)
    levels(plt, args.folder, args.corner, args.run)
    dc_transfer(plt, args.folder, args.run)
    chopping(plt, args.folder, args.corner, args.run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
