"""The capacitors of sc1 and sc2, read from the netlist that signoff simulates.

A command bench may read capacitors from SIGNOFF_NETLIST (signoff help spec). Each cap_cmim is
C = Ca w l + Cp 2 (w + l), with the kit's area figure Ca for the corner (cap_carea of its
cornerCAP section, named in the header) and its perimeter figure Cp = 40 aF/um (capacitors_mod.lib,
cmim_core's CJSW). Everything else on a net is its parasitic: extracted capacitors (`C` lines)
and, in a schematic, `cparasitic` wire and plate loads. Parasitics between the two plates of one
floating capacitor add to it; the rest of a plate's parasitics are counted as to ground (an
estimate: the nets at their other ends are references, supplies or held nodes).
"""
import math
import re
from collections import defaultdict
from pathlib import Path

from tools.pex_merge import PexError, value

CP_PER_UM = 40e-18


class CapsError(ValueError):
    """A netlist whose capacitors can't be read."""


def number(text):
    """A SPICE number with its scale suffix ('28.8u', '2.97f', '6.242e-17'): tools/pex_merge.py's reader."""
    try:
        return value(text)
    except PexError as error:
        raise CapsError(str(error)) from None


def carea(header):
    """The kit's MIM area capacitance (F/um2) of the corner that the header's cornerCAP line names."""
    text = Path(header).read_text()
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CapsError(f"{header} names no cornerCAP.lib section")
    lib, section = Path(match.group(1)), match.group(2)
    if not lib.is_file():
        raise CapsError(f"{lib} is missing")
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", lib.read_text(), re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not body:
        raise CapsError(f"{lib} has no section {section}")
    found = re.search(r"cap_carea\s*=\s*([0-9.eE+-]+(?:\s*\*\s*[0-9.eE+-]+)?)", body.group(1))
    if not found:
        raise CapsError(f"section {section} of {lib} sets no cap_carea")
    return math.prod(float(part) for part in found.group(1).split("*"))


def subckt(netlist, name):
    """The lines of one subcircuit (continuations joined), or CapsError if it is not there."""
    lines, inside, found = [], False, False
    for raw in Path(netlist).read_text().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == name.lower()
            found = found or inside
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            lines.append(line)
    if not found:
        raise CapsError(f"{netlist} has no subcircuit {name}")
    return lines


def read(netlist, name, area):
    """(mim, parasitic) of a subcircuit: mim[frozenset(a, b)] = F of cap_cmim between nets a and b;
    parasitic[frozenset(a, b)] = F of every other capacitor between them (a == b never kept)."""
    mim, parasitic = defaultdict(float), defaultdict(float)
    for line in subckt(netlist, name):
        words = line.split()
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words if "=" in w)}
        plain = [w for w in words if "=" not in w]
        kind = plain[-1].lower() if plain else ""
        if words[0][0] in "xX" and kind == "cap_cmim":
            if "w" not in params or "l" not in params:
                raise CapsError(f"cap_cmim without w and l: {line}")
            w, l = number(params["w"]) * 1e6, number(params["l"]) * 1e6
            mim[frozenset(n.lower() for n in plain[1:3])] += area * w * l + CP_PER_UM * 2 * (w + l)
        elif words[0][0] in "xX" and kind == "cparasitic":
            if "c" not in params:
                raise CapsError(f"cparasitic without c: {line}")
            if plain[1].lower() != plain[2].lower():
                parasitic[frozenset(n.lower() for n in plain[1:3])] += number(params["c"])
        elif words[0][0] in "cC":
            if len(plain) < 4:
                raise CapsError(f"a capacitor line without a value: {line}")
            if plain[1].lower() != plain[2].lower():
                parasitic[frozenset(n.lower() for n in plain[1:3])] += number(plain[3])
    if not mim:
        raise CapsError(f"subcircuit {name} of {netlist} holds no cap_cmim")
    return mim, parasitic


class Network:
    """The capacitors of one subcircuit, by net names (any case)."""

    def __init__(self, netlist, name, area):
        self.name = name
        self.mim, self.parasitic = read(netlist, name, area)

    def cap(self, a, b, with_parasitic=True):
        """The MIM capacitance between nets a and b (and parasitics between them); must exist."""
        key = frozenset((a.lower(), b.lower()))
        if self.mim.get(key, 0.0) <= 0:
            raise CapsError(f"{self.name} has no cap_cmim between {a} and {b}")
        return self.mim[key] + (self.parasitic.get(key, 0.0) if with_parasitic else 0.0)

    def plate(self, net, partner):
        """A plate's parasitic: every non-MIM capacitor on net, but those to its partner plate."""
        net, partner = net.lower(), partner.lower()
        return sum(c for key, c in self.parasitic.items() if net in key and partner not in key)
