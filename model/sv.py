"""Running model/sdm.sv in Icarus: one compile a folder, one record a run (one thread, fixed seeds)."""
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("model/sdm.sv", "model/tb_record.sv")


class ModelError(RuntimeError):
    """A model run that failed or wrote less than it must."""


def compile_model(folder):
    """Compile the model and its record bench into folder/model.vvp."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus Verilog (iverilog, vvp) is not on PATH")
    out = Path(folder) / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + [str(ROOT / s) for s in SOURCES],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"iverilog failed: {done.stderr.strip()}")
    return out


def record(vvp, params_file, out, n, settle, dc=None, amp=None, bin_=None, seed=1, timeout=600):
    """Run one record; returns (decisions as +-1, x1 peak, x2 peak, quantizer gain)."""
    args = ["vvp", "-n", str(vvp), f"+params={params_file}", f"+out={out}", f"+n={n}", f"+settle={settle}", f"+seed={seed}"]
    if dc is not None:
        args.append(f"+dc={dc!r}")
    elif amp is not None and bin_ is not None:
        args += [f"+amp={amp!r}", f"+bin={bin_}"]
    else:
        raise ModelError("a record needs a DC input or a sine (amplitude and bin)")
    try:
        done = subprocess.run(args, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"the model did not end within {timeout} s") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or "FATAL" in text.upper() or "error" in text.lower():
        raise ModelError(f"the model failed: {text.strip()[-500:]}")
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in ("x1_peak_v", "x2_peak_v", "quantizer_gain"):
            figures[parts[0].strip()] = float(parts[1])
    if len(figures) != 3:
        raise ModelError(f"the model printed {sorted(figures)}, not its three figures")
    bits = np.loadtxt(out, dtype=int, ndmin=1) if Path(out).is_file() else np.array([])
    if bits.size != n or not np.isin(bits, (0, 1)).all():
        raise ModelError(f"the model wrote {bits.size} decisions to {out}, not {n} of 0 or 1")
    return 2.0 * bits - 1.0, figures["x1_peak_v"], figures["x2_peak_v"], figures["quantizer_gain"]
