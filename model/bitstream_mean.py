"""The dc bench's reading: the triangular-weighted mean of the last 256 decisions of a run.

Run after each run of benches/dc.sp (signoff's `post`), in the project's root, with SIGNOFF_DIR set
to the run's folder. The deck writes `dout.txt` there (ngspice wrdata, one time column, vector names
in the first line) with the columns v(dout), v(dclk) and v(vinfs) (a node held at {vin}). A decision
is DOUT read at each falling edge of DCLK (the decimator's sampling edge), 1 above half the swing of
DCLK, else 0; as a sample it is +1 or -1. The last 256 decisions are averaged with triangular
weights (model.weighted_mean); err_fs is the distance from vin, in full scale, printed as a
magnitude.
"""
import os
import sys
from pathlib import Path

import numpy as np

from model.weighted_mean import LENGTH, BitstreamError, weighted_mean

RUN_IN = 16  # decisions that must come before the averaged ones, so the loop has left its start


def read_wrdata(path):
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) by name."""
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path} is missing: the deck wrote no data")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BitstreamError(f"{path} holds no data rows")
    names = lines[0]
    try:
        table = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise BitstreamError(f"{path}: a row is not numbers ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise BitstreamError(f"{path}: rows do not match its {len(names)} column names")
    return {name.lower(): table[:, i] for i, name in enumerate(names)}


def leaf(name):
    """A vector's node without its instance path: v(xdut.dout) and v(dout) are both dout."""
    inner = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
    return inner.split(".")[-1]


def column(columns, name):
    """The one column whose node is the given one; an absent or doubled name fails."""
    found = [values for key, values in columns.items() if leaf(key) == leaf(name)]
    if len(found) != 1:
        raise BitstreamError(f"{'no' if not found else 'more than one'} column {name} among {', '.join(columns)}")
    return found[0]


def falling_edges(time, clock):
    """Times at which the clock falls through half its swing, by linear interpolation."""
    threshold = (clock.min() + clock.max()) / 2
    if clock.max() - clock.min() < 0.1:
        raise BitstreamError("the clock does not switch")
    above = clock > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = time[index], time[index + 1], clock[index], clock[index + 1]
    return t0 + (v0 - threshold) * (t1 - t0) / (v0 - v1)


def decisions(time, dout, dclk):
    """+1 or -1 for DOUT at each falling edge of DCLK."""
    edges = falling_edges(time, dclk)
    level = np.interp(edges, time, dout)
    return np.where(level > (dclk.min() + dclk.max()) / 2, 1.0, -1.0)


def reading(path):
    columns = read_wrdata(path)
    time = column(columns, "time")
    bits = decisions(time, column(columns, "v(dout)"), column(columns, "v(dclk)"))
    if bits.size < LENGTH + RUN_IN:
        raise BitstreamError(f"the run gave {bits.size} decisions; {LENGTH + RUN_IN} are needed ({RUN_IN} of run-in)")
    vin = float(column(columns, "v(vinfs)")[-1])
    mean = weighted_mean(bits[-LENGTH:])
    return {"decisions": bits.size, "vin_fs": vin, "mean_fs": mean, "err_fs": abs(mean - vin)}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set: no run to read", file=sys.stderr)
        return 2
    try:
        values = reading(Path(folder) / "dout.txt")
    except BitstreamError as error:
        print(f"bitstream_mean: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
