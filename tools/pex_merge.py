"""Merge the fingers of an extracted netlist into one device each, as the schematic draws them.

Magic writes every finger of a MOS as its own device (the chopped ota1 of `make layout`: 369
fingers, merged into 85 devices with 32 shorted dummies dropped), and ngspice's run time grows
with the count of PSP instances. Fingers that share gate, bulk, model, width and length and join the same two nets (either way round: the
device is symmetric) become one device with ng = the finger count, w = the total width, and
ad/as/pd/ps = the totals that Magic gave on each of the two nets. That is how the kit's
sg13_lv_nmos/pmos take a multi-finger device with its junctions given (as > 0: no
recalculation), so the merged netlist simulates the same junctions and channel. Shorted dummies
(drain, gate, source and bulk all on one net) carry no current and join that net only to itself,
so they are dropped; a dummy with any terminal elsewhere is kept. Every other line (MIM units, the wiring
capacitors) passes through unchanged.

    python3 -m tools.pex_merge IN.spice OUT.spice

A line that is not understood is an error: nothing is dropped silently.
"""
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class PexError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix ('2.72p' -> 2.72e-12)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise PexError(f"not a number: {text!r}")
    suffix = match.group(2).lower()
    if suffix not in SCALE:
        raise PexError(f"unknown scale suffix in {text!r}")
    try:
        return float(match.group(1)) * SCALE[suffix]
    except ValueError as err:
        raise PexError(f"not a number: {text!r}") from err


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of one device line, or None if it is no MOS."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS:
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise PexError(f"device parameter without '=': {line!r}")
        key, text = word.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise PexError(f"device without {key}: {line!r}")
    for key in ("m", "ng"):
        if key in params and value(params[key]) != 1:
            raise PexError(f"device already multiplied ({key}={params[key]}): {line!r}")
    return words[0], words[1:5], words[5], params


def fmt(number):
    return f"{number:.6g}"


def merge(lines):
    """The merged netlist's lines from the extracted netlist's lines."""
    out, groups = [], {}                     # insertion order is the output order
    in_subckt = False
    counts = {"fingers": 0, "devices": 0, "dummies": 0}
    for raw in lines:
        line = raw.rstrip("\n")
        stripped = line.strip()
        low = stripped.lower()
        if not stripped or stripped.startswith("*"):
            out.append(line)
            continue
        if stripped.startswith("+"):
            raise PexError(f"continuation lines are not read: {line!r}")
        if low.startswith(".subckt"):
            if in_subckt:
                raise PexError("nested .subckt")
            in_subckt = True
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not in_subckt:
                raise PexError(".ends without .subckt")
            out.extend(group.line() for group in groups.values())
            counts["devices"] += len(groups)
            groups.clear()
            in_subckt = False
            out.append(line)
            continue
        device = parse_mos(stripped)
        if device is None:
            if stripped[0].upper() not in "XCR" and not low.startswith(".end"):
                raise PexError(f"line not understood: {line!r}")
            out.append(line)
            continue
        if not in_subckt:
            raise PexError(f"device outside .subckt: {line!r}")
        name, (d, g, s, b), model, params = device
        counts["fingers"] += 1
        if d == s == g == b:
            counts["dummies"] += 1
            continue
        key = (model, tuple(sorted((d, s))), g, b, value(params["w"]), value(params["l"]),
               params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = Group(name, d, s, g, b, model, params)
        groups[key].add(d, s, params)
    if in_subckt:
        raise PexError(".subckt without .ends")
    if counts["fingers"] == 0:
        raise PexError("no MOS device found")
    return out, counts


class Group:
    """The fingers that become one device."""

    def __init__(self, name, d, s, g, b, model, params):
        self.name, self.d, self.s, self.g, self.b, self.model = name, d, s, g, b, model
        self.w, self.l = value(params["w"]), value(params["l"])
        self.pre_layout = params.get("pre_layout")
        self.fingers = 0
        self.area = {d: 0.0, s: 0.0}
        self.perim = {d: 0.0, s: 0.0}

    def add(self, d, s, params):
        self.fingers += 1
        if d == s:
            # both sides on one net: share the totals alike
            self.area[d] += value(params["ad"]) + value(params["as"])
            self.perim[d] += value(params["pd"]) + value(params["ps"])
            return
        self.area[d] += value(params["ad"])
        self.area[s] += value(params["as"])
        self.perim[d] += value(params["pd"])
        self.perim[s] += value(params["ps"])

    def line(self):
        d, s = self.d, self.s
        if d == s:
            ad = as_ = self.area[d] / 2
            pd = ps = self.perim[d] / 2
        else:
            ad, as_, pd, ps = self.area[d], self.area[s], self.perim[d], self.perim[s]
        text = (f"{self.name} {d} {self.g} {s} {self.b} {self.model} w={fmt(self.w * self.fingers)} "
                f"l={fmt(self.l)} ng={self.fingers} ad={fmt(ad)} as={fmt(as_)} pd={fmt(pd)} "
                f"ps={fmt(ps)}")
        if self.pre_layout is not None:
            text += f" pre_layout={self.pre_layout}"
        return text


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m tools.pex_merge IN.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, counts = merge(lines)
    except (OSError, PexError) as err:
        print(f"pex_merge: {argv[1]}: {err}", file=sys.stderr)
        return 1
    header = (f"* Generated by tools/pex_merge.py from {argv[1]}: {counts['fingers']} fingers merged "
              f"into {counts['devices']} devices, {counts['dummies']} shorted dummies dropped; "
              f"every other line as extracted.")
    with open(argv[2], "w") as handle:
        handle.write(header + "\n" + "\n".join(out) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
