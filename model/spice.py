"""Block simulations of a command bench: decks run through signoff's header and netlist.

A command bench (signoff help spec) gets SIGNOFF_HEADER (models, options, temperature and the
corner's parameters) and SIGNOFF_NETLIST (its cells, extracted where drawn), and works in
SIGNOFF_DIR. `compose` writes one of the project's decks as signoff runs a deck: the header, the
netlist, then the deck's own lines with its `.include cells/...` lines dropped (the netlist holds
the cells; an include of the kit's sg13g2_stdcell.spice is dropped too: the kit's cells that the
deck uses are added from the kit) and its other includes written in place, then the header's
parameters again so that they win over the deck's defaults. `run` runs it in ngspice on one thread and returns what it
printed as `name = number`; a failed run, or a figure that the caller needs and the run did not
print, raises SpiceError.
"""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
KIT_CELLS = "sg13g2_stdcell.spice"  # the kit's standard cells, which a deck may include by name
# `name = number`, as print and meas write it (meas adds ` at= time` or ` from= ... to= ...`)
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s+(?:at|from|to)\s*=.*)?\s*$")


class SpiceError(RuntimeError):
    """A block simulation that failed or printed less than it must."""


def environment():
    """SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST, each present, as paths."""
    found = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise SpiceError(f"{name} is not set: run this as signoff's command bench")
        found[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise SpiceError(f"{name} names {found[name]}, which is missing")
    return found["SIGNOFF_DIR"], found["SIGNOFF_HEADER"], found["SIGNOFF_NETLIST"]


def deck_lines(path, seen=None):
    """The deck's lines without its title, cells' includes left out, other includes in place, and
    continuation lines joined (as signoff writes a deck)."""
    path = ROOT / path
    seen = set() if seen is None else seen
    if path in seen:
        raise SpiceError(f"{path} includes itself")
    seen.add(path)
    if not path.is_file():
        raise SpiceError(f"deck {path} is missing")
    lines = []
    for number, line in enumerate(path.read_text().splitlines()):
        if number == 0 and path.suffix == ".sp":
            continue  # the title line
        words = line.split()
        if words and words[0].lower() == ".include":
            target = words[1].strip("'\"")
            if target.startswith("cells/") or Path(target).name == KIT_CELLS:
                continue  # the netlist holds the cells; kit_cells adds the kit's that the deck uses
            lines += deck_lines(target, seen)
        elif words and words[0].lower() == ".end":
            continue
        elif line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_cells(lines, netlist):
    """The kit's standard cells that the deck's own lines instantiate and the netlist lacks."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    wanted = []
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        if words and words[0][0] in "xX" and words[-1].startswith("sg13g2_") and words[-1] not in defined | set(wanted):
            wanted.append(words[-1])
    if not wanted:
        return []
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not library.is_file():
        raise SpiceError(f"the kit's standard cells {library} are missing")
    text = library.read_text()
    out = []
    for name in wanted:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.MULTILINE | re.IGNORECASE | re.DOTALL)
        if not match:
            raise SpiceError(f"the kit has no standard cell {name}")
        out += [f"* {name}, from the kit's standard cells"] + match.group(0).splitlines()
    return out


def header_params(header):
    """The header's `.param` lines (the corner's and the row's parameters)."""
    return [line for line in header.read_text().splitlines() if line.lower().startswith(".param")]


def compose(deck, folder, header, netlist, params=(), name=None):
    """Write deck (a path in the project) as a runnable deck in folder; returns its path."""
    folder = Path(folder)
    body = deck_lines(deck)
    text = [header.read_text().rstrip("\n"), f".include {netlist}"] + kit_cells(body, netlist) + body
    text += header_params(header) + [f".param {p}" for p in params] + [".end", ""]
    out = folder / (name or (Path(deck).stem + ".run.sp"))
    out.write_text("\n".join(text))
    return out


def spiceinit(folder):
    """The run folder's .spiceinit: one thread and the kit's compiled device models."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        if not (kit / name).is_file():
            raise SpiceError(f"the kit's device model {kit / name} is missing")
        lines.append(f"osdi {kit / name}")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def figures(text):
    """Every `name = number` line that ngspice printed, the last value of each name."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def run(deck_path, need=(), timeout=3600):
    """Run a composed deck in its folder; returns its figures, which must hold every name in need."""
    deck_path = Path(deck_path)
    spiceinit(deck_path.parent)
    log = deck_path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{deck_path.name} did not end within {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower()]
    if done.returncode != 0 or errors:
        raise SpiceError(f"{deck_path.name} failed (exit {done.returncode}): {'; '.join(errors[:3])} (see {log})")
    values = figures(done.stdout)
    missing = [name for name in need if name not in values]
    if missing:
        raise SpiceError(f"{deck_path.name} printed no {', '.join(missing)} (see {log})")
    return values
