"""The `noise_band` bench (signoff command): the first integrator's in-band noise, white and flicker,
with OTA1's chopper, referred to the modulator input (design review M1). AN ESTIMATE: ngspice has
no periodic noise analysis, so the integrator is frozen in each phase (benches/noise_band.sp says
how) and .noise is read as follows.

- White, per sample: the read-outs' noise over 1 kHz..10 GHz from every source but flicker, in the
  noisier phase (as benches/noise1.sp: the charge frozen on the capacitors when a phase ends); a
  sample's white noise spreads over 0..fs/2, so 1/OSR of it lands in the band.
- Flicker in the band, 61 Hz..20 kHz: each device's flicker noise (MOS `_flicker`, resistor
  `_1overf`) at the transfer read-out, N1 and N0 in the two held phases. A slow noise n reaches the
  read-out as G1 n in phase 1 and G0 n in phase 2; the band keeps the mean of the two phases, so
  a device leaves |sqrt(N1) u1 + sqrt(N0) u0|^2 / 4, u = G/|G| its transfer's sign (phase). For
  ota1's devices the signs come from AC transfers (1 kHz) of test currents into each of ota1's nets
  (a drain-source noise current's transfer is T(drain) - T(source)): a device that the chopper
  swaps cancels, one it does not keeps its noise. Every other block's flicker is kept whole, as if
  its two signs were equal (the larger of the two cases). Without chopping (the datasheet's
  comparison) every device keeps (sqrt(N1) + sqrt(N0))^2 / 4.
- The read-out weights the summing node's slow noise by the factor (C1 + 2 Cd1)/C1 (kd = 2 Cd1/C1
  from the netlist's capacitors: model/caps.py).

Printed: snr_db (row noise_band: SNR at -6 dBFS, 31.25 mV^2 differential, against white/OSR plus the
chopped in-band flicker), snr_unchopped_db, snr_white_db, white_uv (a sample), white_band_uv,
flicker_band_uv, flicker_band_unchopped_uv, chop_residue (ota1's chopped over its unchopped in-band
flicker), factor, flicker_k_v2 (the model's 1/f level: the in-band flicker as S(f) = k/f), the
operating-point checks of each phase, and a line per device for the ten largest in-band shares
('share: ...', not figures). `measure` returns the same figures for model/blocks.py.
Exits non-zero when the simulation fails, a phase's operating point is off, or an output is missing.
"""
import math
import re
import sys
from pathlib import Path

from model import caps
from model.spice import ROOT, SpiceError, compose, environment, run

DECK = "benches/noise_band.sp"
OSR = 100
SIGNAL_V2 = 31.25e-3          # -6 dBFS: (0.25 V)^2 / 2, differential
BAND = (61.0, 20e3)           # the band's flicker integral (Hz); 61 Hz: a 16 ms record's first bin
F_AC = 1e3                    # the test currents' frequency (Hz)
BENCH_PATHS = ("rdcp", "rdcpg", "rdcn", "rdcng", "rcmp", "rcmn", "rcmf")
OP_LIMIT_MV = 5.0             # a held phase's output CM error and differential must be within this
FLICKER_SUFFIXES = ("_flicker", "_1overf")


class NoiseBandError(RuntimeError):
    """A noise_band run that failed, or whose operating point or outputs are not what they must be."""


# ---- the netlist -----------------------------------------------------------------------------
def subckt_ports(netlist, name):
    """The port list of a subcircuit in a netlist (continuation lines joined)."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$((?:\n\+.*$)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NoiseBandError(f"{netlist} has no subcircuit {name}")
    words = (match.group(1) + " " + match.group(2).replace("\n+", " ")).split()
    return [w for w in words if "=" not in w]


def mos_devices(netlist, name):
    """[(device, drain, gate, source, bulk)] of the sg13_lv MOS in a subcircuit, names lower case."""
    devices = []
    for line in caps.subckt(netlist, name):
        words = [w for w in line.split() if "=" not in w]
        if words[0][0] in "xX" and words[-1].lower() in ("sg13_lv_nmos", "sg13_lv_pmos"):
            if len(words) != 6:
                raise NoiseBandError(f"a MOS line without four terminals: {line}")
            devices.append(tuple(w.lower() for w in words[:5]))
    if not devices:
        raise NoiseBandError(f"subcircuit {name} of {netlist} holds no sg13_lv MOS")
    return devices


def instance_nets(path, instance, cell):
    """The nets of one instance line (`instance ... cell`) of a project file, lower case."""
    lines, inside = [], False
    for raw in (ROOT / path).read_text().splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == instance and words[-1].lower() == cell:
            return [w.lower() for w in words[1:-1]]
    raise NoiseBandError(f"{path} has no instance {instance} of {cell}")


def ota_nodes(netlist):
    """{ota1 net: the deck's node name}, through top/int1.spice's ota1 and the deck's int1."""
    ota_ports = [p.lower() for p in subckt_ports(netlist, "ota1")]
    int1_ports = [p.lower() for p in subckt_ports(ROOT / "top/int1.spice", "int1")]
    in_int1 = instance_nets("top/int1.spice", "xota", "ota1")
    in_deck = instance_nets(DECK, "xi1", "int1")
    if len(in_int1) != len(ota_ports) or len(in_deck) != len(int1_ports):
        raise NoiseBandError("ota1's or int1's port count differs from its instance's")
    int1_at = dict(zip(int1_ports, in_deck))
    nodes = {}
    for net in {n for dev in mos_devices(netlist, "ota1") for n in dev[1:]} | set(ota_ports):
        if net in ota_ports:
            outer = in_int1[ota_ports.index(net)]
            nodes[net] = int1_at.get(outer, f"xi1.{outer}")
        else:
            nodes[net] = f"xi1.xota.{net}"
    return {net: ("0" if node in ("0", "vss", "gnd") else node) for net, node in nodes.items()}


# ---- the deck's control lines ----------------------------------------------------------------
def control(sources):
    """The .control block: for each held phase, the trim, the noise runs, the test currents."""
    lines = [".control", "set num_threads=1", "set vfixv = 0", "set vdfxv = 0"]
    for ph in (1, 0):
        lines += [
            f"* ---- phase {ph} held ({'phase 1' if ph else 'phase 2'})",
            f"alterparam ph = {ph}", "alterparam vfix = $vfixv", "alterparam vdfx = $vdfxv", "reset", "op",
            "let vfx = 3 * v(xi1.cm) - 2 * v(vocm)", "let vdx = $vdfxv + (v(outp) - v(outn)) / 2",
            "set vfixv = $&vfx", "set vdfxv = $&vdx",
            "alterparam vfix = $vfixv", "alterparam vdfx = $vdfxv", "reset", "op",
            "repeat 6",
            "  let trerr = abs((v(outp) + v(outn)) / 2 - v(vocm)) + abs(v(outp) - v(outn))",
            "  if trerr < 0.5e-3", "    break", "  end",
            "  let vfx = $vfixv + 2 * ((v(outp) + v(outn)) / 2 - v(vocm))",
            "  let vdx = $vdfxv + (v(outp) - v(outn)) / 2",
            "  set vfixv = $&vfx", "  set vdfxv = $&vdx",
            "  alterparam vfix = $vfixv", "  alterparam vdfx = $vdfxv", "  reset", "  op",
            "end",
            f"let ph{ph}_out_cm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))",
            f"let ph{ph}_out_dm_mv = 1000 * (v(outp) - v(outn))",
            f"print ph{ph}_out_cm_err_mv ph{ph}_out_dm_mv",
            "noise v(nsmp) Vinp dec 10 1e3 1e10 1", f"print all > smp{ph}.txt",
            "noise v(nq) Vinp dec 10 1e3 1e10 1", f"print all > white{ph}.txt",
            f"noise v(nq) Vinp dec 20 {BAND[0]:g} {BAND[1]:g} 1", f"print all > band{ph}.txt",
        ]
        for k, name in enumerate(sources):
            lines += [f"alter @{name}[acmag] = 1", f"ac lin 1 {F_AC:g} {F_AC:g}",
                      f"let t{ph}_{k}_re = real(v(nq))", f"let t{ph}_{k}_im = imag(v(nq))",
                      f"print t{ph}_{k}_re t{ph}_{k}_im", f"alter @{name}[acmag] = 0"]
    lines += [".endc"]
    return lines


def write_deck(folder, header, netlist, kd):
    """The composed deck with a test current into each of ota1's nodes; returns (path, {node: k})."""
    nodes = sorted({n for n in ota_nodes(netlist).values() if n != "0"})
    sources = [f"itest{k}" for k in range(len(nodes))]
    path = compose(DECK, folder, header, netlist, params=[f"kd={kd:.6g}"], name="noise_band.run.sp")
    text = path.read_text().rstrip("\n").splitlines()
    if not text or text[-1].strip().lower() != ".end":
        raise NoiseBandError(f"{path} does not end with .end")
    tests = ["* test currents into ota1's nodes (AC only, one at a time): their transfers give each device's sign"]
    tests += [f"{s} 0 {n} dc 0 ac 0" for s, n in zip(sources, nodes)]
    path.write_text("\n".join(text[:-1] + tests + control(sources) + [".end", ""]))
    return path, {n: k for k, n in enumerate(nodes)}


# ---- reading what the run wrote -------------------------------------------------------------
def noise_totals(path):
    """{source: rms volts} from a `print all` of an integrated noise plot (`onoise_total_X = v`).

    Names may hold spaces (the kit's rsil model: '..._body thermal noise'); a name printed twice
    (PSP's two flicker terms) adds in power; an aggregate X is left out where its components X_...
    are there (the OSDI devices' own totals are not their components' sum). The components' power
    must add up to the plot's onoise_total within 1%, so that nothing is lost or counted twice."""
    path = Path(path)
    if not path.is_file():
        raise NoiseBandError(f"{path.name} is missing: the noise run did not write it")
    found, grand = {}, None
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line.startswith("onoise_total") or " = " not in line:
            continue
        name, text = line.rsplit(" = ", 1)
        try:
            value = float(text)
        except ValueError:
            raise NoiseBandError(f"{path.name}: {line} is not a number") from None
        if name == "onoise_total":
            grand = value
        elif name.startswith("onoise_total_"):
            key = name[len("onoise_total_"):].lower()
            found[key] = found.get(key, 0.0) + value * value
    if grand is None or not found:
        raise NoiseBandError(f"{path.name} holds no onoise_total lines")
    parts = {name: math.sqrt(v2) for name, v2 in found.items()
             if not any(other.startswith(name + "_") for other in found)}
    total = sum(v * v for v in parts.values())
    if abs(total - grand * grand) > 0.01 * grand * grand:
        raise NoiseBandError(f"{path.name}: the components add up to {math.sqrt(total):.4g} V, "
                             f"not the total {grand:.4g} V")
    return parts


def is_flicker(name):
    return name.endswith(FLICKER_SUFFIXES) or "1/f" in name


def bench_path(name):
    return name.split("_")[0] in BENCH_PATHS


def white_v2(totals):
    """Sum of squares of every white component (not flicker, not the bench's DC paths)."""
    return sum(v * v for n, v in totals.items() if not is_flicker(n) and not bench_path(n))


def ota_device(name):
    """The ota1 device a noise component belongs to ('x12' of 'n.xi1.xota.x12.nsg13_lv_nmos_flicker')."""
    match = re.match(r"n\.xi1\.xota\.([^.]+)\.nsg13_lv_[np]mos_", name)
    return match.group(1) if match else None


def device_of(name):
    """A readable device name for the shares: the instance path of the component."""
    match = re.match(r"n\.(.+)\.nsg13_lv_[np]mos_\w+$", name)
    if match:
        return match.group(1)
    return re.sub(r"_(1overf|thermal|flicker|body 1/f noise)$", "", name)


def chopped_band(band1, band0, signs):
    """In-band flicker (V^2) per device, chopped and unchopped.

    band1, band0: {component: rms V} in the two phases; signs: {ota1 device: (u1, u0)}, unit complex
    transfers of its drain-source current in the two phases. Returns ({device: chopped V^2},
    {device: unchopped V^2}, ota chopped V^2, ota unchopped V^2)."""
    chopped, unchopped = {}, {}
    ota_c = ota_u = 0.0
    for name in sorted(set(band1) | set(band0)):
        if not is_flicker(name) or bench_path(name):
            continue
        a, b = band1.get(name, 0.0), band0.get(name, 0.0)
        whole = (a + b) ** 2 / 4
        dev = ota_device(name)
        if dev is not None:
            if dev not in signs:
                raise NoiseBandError(f"no transfer sign for ota1's device {dev}")
            u1, u0 = signs[dev]
            kept = abs(a * u1 + b * u0) ** 2 / 4
            ota_c += kept
            ota_u += whole
        else:
            kept = whole
        key = device_of(name)
        chopped[key] = chopped.get(key, 0.0) + kept
        unchopped[key] = unchopped.get(key, 0.0) + whole
    return chopped, unchopped, ota_c, ota_u


def unit(z):
    """z / |z|, or 1 where the transfer is nil (its device's noise reaches nothing)."""
    return z / abs(z) if abs(z) > 0 else 1.0


def device_signs(netlist, nodes, index, transfers):
    """{ota1 device: (u1, u0)} from the test currents' transfers {ph: {k: complex}}."""
    signs = {}
    for dev, drain, _gate, source, _bulk in mos_devices(netlist, "ota1"):
        per_phase = []
        for ph in (1, 0):
            def at(net):
                node = nodes[net]
                return 0.0 if node == "0" else transfers[ph][index[node]]
            per_phase.append(unit(at(drain) - at(source)))
        signs[dev] = tuple(per_phase)
    return signs


def read_transfers(values, count):
    """{ph: {k: complex}} from the printed t<ph>_<k>_re/_im figures; every one must be there."""
    out = {}
    for ph in (1, 0):
        out[ph] = {}
        for k in range(count):
            re_name, im_name = f"t{ph}_{k}_re", f"t{ph}_{k}_im"
            if re_name not in values or im_name not in values:
                raise NoiseBandError(f"the transfer of test current {k} in phase {ph} was not printed")
            out[ph][k] = complex(values[re_name], values[im_name])
    return out


def snr_db(noise_v2):
    if not noise_v2 > 0:
        raise NoiseBandError(f"a noise power of {noise_v2} V^2 can't give an SNR")
    return 10 * math.log10(SIGNAL_V2 / noise_v2)


def figures(folder, values, kd, signs):
    """The bench's figures from what the run wrote (values: its `name = number` lines)."""
    folder = Path(folder)
    for ph in (1, 0):
        for name in (f"ph{ph}_out_cm_err_mv", f"ph{ph}_out_dm_mv"):
            if name not in values:
                raise NoiseBandError(f"{name} was not printed")
            if abs(values[name]) > OP_LIMIT_MV:
                raise NoiseBandError(f"phase {ph}'s operating point is off: {name} = {values[name]:.3g}")
    white = max(white_v2(noise_totals(folder / f"smp{ph}.txt")) + white_v2(noise_totals(folder / f"white{ph}.txt"))
                for ph in (1, 0))
    chopped, unchopped, ota_c, ota_u = chopped_band(noise_totals(folder / "band1.txt"),
                                                    noise_totals(folder / "band0.txt"), signs)
    flicker, flicker_u = sum(chopped.values()), sum(unchopped.values())
    band = white / OSR + flicker
    out = {
        "snr_db": snr_db(band),
        "snr_unchopped_db": snr_db(white / OSR + flicker_u),
        "snr_white_db": snr_db(white / OSR),
        "white_uv": math.sqrt(white) * 1e6,
        "white_band_uv": math.sqrt(white / OSR) * 1e6,
        "flicker_band_uv": math.sqrt(flicker) * 1e6,
        "flicker_band_unchopped_uv": math.sqrt(flicker_u) * 1e6,
        "chop_residue": ota_c / ota_u if ota_u > 0 else 0.0,
        "factor": 1 + kd,
        "flicker_k_v2": flicker / math.log(BAND[1] / BAND[0]),
    }
    shares = sorted(chopped.items(), key=lambda kv: -kv[1])[:10]
    return out, [(dev, v / band, unchopped[dev]) for dev, v in shares]


def kd_of(netlist, header):
    """2 Cd1 / C1 of the netlist's sc1, the mean of the P and N sides."""
    sc1 = caps.Network(netlist, "sc1", caps.carea(header))
    return sum(2 * sc1.cap(f"da{s}", f"db{s}") / sc1.cap(f"ra{s}", f"la{s}") for s in "pn") / 2


def measure(folder, header, netlist):
    """Run the bench in folder; returns (figures, shares). Raises NoiseBandError or SpiceError."""
    kd = kd_of(netlist, header)
    nodes = ota_nodes(netlist)
    deck, index = write_deck(folder, header, netlist, kd)
    values = run(deck)
    transfers = read_transfers(values, len(index))
    signs = device_signs(netlist, nodes, index, transfers)
    out, shares = figures(folder, values, kd, signs)
    out.update({k: values[k] for k in values if k.startswith("ph") and k.endswith("_mv")})
    return out, shares


def main():
    try:
        folder, header, netlist = environment()
        out, shares = measure(folder, header, netlist)
    except (SpiceError, NoiseBandError, caps.CapsError) as error:
        print(f"noise_band: {error}", file=sys.stderr)
        return 1
    print("noise_band: an estimate from .noise of the frozen integrator (no periodic noise analysis)")
    for dev, share, whole in shares:
        print(f"share: {dev} {100 * share:.2f}% of the in-band noise (flicker after chopping; "
              f"{math.sqrt(whole) * 1e6:.3g} uV without)")
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
