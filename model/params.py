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
    "a1_p0", "a1_p1", "b1h", "cp1_a", "cp1_b", "s1",
    "a0_1_v0", "a0_1_v1", "a0_1_v2", "a0_1_v3", "a0_1_v4", "tau1_s", "sr1_v_per_s",
    "a2_p0", "a2_p1", "wb", "wd", "cp2_a", "cp2_b", "c1_p0", "c1_p1", "c2_p0", "c2_p1", "s2",
    "a0_2_v0", "a0_2_v1", "a0_2_v2", "a0_2_v3", "a0_2_v4", "tau2_s", "sr2_v_per_s",
    "a0_step_v", "t_settle_s", "vos_cmp_v", "vos_in_v", "sigma_in_v", "flicker_k_v2",
)
# The OTAs' gain table: a0_N_vJ is OTA N's gain at the differential output J * a0_step_v.
GAIN_LEVELS = 5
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


# Each double-sampled branch's two paths: the input branches a1, a2 (both realizations), the
# published realization's c1, c2, and the floating branches' plate parasitics cp1, cp2 (plates a
# and b of a floating capacitor reach the summing node in turn: the two paths of a conventional
# double-sampled branch, design review M2).
PATHS = {"a1": ("a1_p0", "a1_p1"), "a2": ("a2_p0", "a2_p1"), "c1": ("c1_p0", "c1_p1"),
         "c2": ("c2_p0", "c2_p1"), "cp1": ("cp1_a", "cp1_b"), "cp2": ("cp2_a", "cp2_b")}


def with_mismatch(params, **relative):
    """A copy with +-relative path mismatch on double-sampled branches: path 0 (plate a) gets
    (1 - d), path 1 (plate b) (1 + d). Keys: the branches of PATHS."""
    out = dict(params)
    for branch, d in relative.items():
        if branch not in PATHS:
            raise ParamsError(f"no double-sampled branch {branch}")
        first, second = PATHS[branch]
        out[first] = params[first] * (1 - d)
        out[second] = params[second] * (1 + d)
    return out
