"""The parameter file of model/sdm.sv: one `name = value` a line, `#` comments.

NAMES is the model's list (model/sdm.sv reads exactly these, each once); `write` refuses a set
with a name missing, unknown or not a finite number, and `read` refuses a garbled file, so a
parameter set is whole wherever it is used.
"""
import math
import re
from pathlib import Path

NAMES = (
    "vref_v", "published",
    "a1_p0", "a1_p1", "b1h", "cp1_a", "cp1_b", "s1", "a0_1", "tau1_s", "sr1_v_per_s",
    "a2_p0", "a2_p1", "wb", "wd", "cp2_a", "cp2_b", "c1_p0", "c1_p1", "c2_p0", "c2_p1",
    "s2", "a0_2", "tau2_s", "sr2_v_per_s",
    "t_settle_s", "vos_cmp_v", "sigma_in_v",
)
IDEAL = Path(__file__).resolve().parent / "ideal.params"


class ParamsError(ValueError):
    """A parameter set or file that is not whole."""


def check(params):
    missing = [n for n in NAMES if n not in params]
    unknown = [n for n in params if n not in NAMES]
    if missing or unknown:
        raise ParamsError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'}")
    for name in NAMES:
        value = params[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParamsError(f"parameter {name} is not a finite number: {value!r}")


def write(path, params, comment=""):
    check(params)
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} = {params[name]:.10g}" for name in NAMES]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"parameter file {path} is missing")
    params = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            raise ParamsError(f"{path} line {number} is not `name = number`: {raw}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise ParamsError(f"{path} line {number}: {text!r} is not a number") from None
        if name in params:
            raise ParamsError(f"{path} gives {name} twice")
        params[name] = value
    check(params)
    return params


def with_mismatch(params, **relative):
    """A copy with +-relative path mismatch on double-sampled branches: path 0 gets (1 - d), path 1 (1 + d).

    Keys: a1, a2 (both realizations), c1, c2 (published only)."""
    out = dict(params)
    for branch, d in relative.items():
        if branch not in ("a1", "a2", "c1", "c2"):
            raise ParamsError(f"no double-sampled branch {branch}")
        out[f"{branch}_p0"] = params[f"{branch}_p0"] * (1 - d)
        out[f"{branch}_p1"] = params[f"{branch}_p1"] * (1 + d)
    return out
