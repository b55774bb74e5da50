"""The model's parameters from block simulations at the bench's corner (model/sdm.sv's names).

Run inside a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set; its `cell` list
holds sc1, ota1, sc2, ota2, bias, comparator, clkgen and dacdrv). Each source at the run's corner
and temperature:
- the capacitors of sc1 and sc2 from the netlist (model/caps.py), extracted where drawn: the
  coefficients, each path of the double-sampled branches on its own, and the floating branches'
  plate parasitics (design review L1);
- benches/ota_ac.sp at the differential output levels 0, 0.1, 0.2, 0.3 V (its .param vod; each
  run also reads 0.4 V): each OTA's gain at 10 Hz at each level (the model's gain table, so its
  integrators compress large swings: harmonics), and, balanced, its loop's crossover in the
  transfer phase with its real capacitors (tau) and its current;
- benches/slew.sp: each integrator's slew rate, the largest rate of X1 and X2 in the direction
  of a large step (int1 and int2 with the real clkgen, dacdrv and bias); an integrator whose
  step misses the loop's equation inside its range fails the run;
- benches/timing.sp: the usable transfer time of a phase (usable_transfer_s below);
- benches/comparator_offset.sp, CMP_SEEDS = 16 mismatch samples: the comparator's offset, the
  worst of mean +- 3 sigma (worst_of);
- benches/ota1_offset.sp with chop = 1, OTA_SEEDS = 4 mismatch samples: the chopped first OTA's
  residual offset, the worst of mean +- 3 sigma, times 2 at the input (a slow offset at the
  summing node reaches the input times (C1 + 2 Cd1)/C1 = 2, design review M1);
- the noise: model/noise_band.py's `measure` where it exists (the first integrator's white noise
  per sample and its in-band 1/f level, chopped, both referred to the input); otherwise
  benches/noise1.sp with split = 0, white only (its total per sample, as before).
Mismatch samples: the header's kit libraries (MOS, resistors, capacitors, HBT) switched to their
`_mismatch` sections and `.option seed=N` (mismatch_header), seeds 1..N, one run each.
"""
import importlib.util
import math
import re
from pathlib import Path

import numpy as np

from model import caps
from model.params import GAIN_LEVELS
from model.spice import ROOT, SpiceError, compose, run

FS = 4e6                      # samples per second: a phase is 1/FS
GAIN_STEP_V = 0.1             # the gain table's output levels: 0, 0.1, ... 0.4 V differential
CMP_SEEDS = 16                # comparator offset: ~5 to 7 s a sample
OTA_SEEDS = 4                 # OTA1's chopped residual offset: ~40 s a sample (a 16 us transient)
OFFSET_GAIN = 2.0             # a slow offset at OTA1's input reaches the modulator input times 2
OTA_FIGURES = ("ota1_a0_db", "ota1_a0_fs_db", "ota1_fc_hz", "ota1_i_ua",
               "ota2_a0_db", "ota2_a0_fs_db", "ota2_fc_hz", "ota2_i_ua")
MISMATCH_LIBS = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")
GAP_LINE = re.compile(r"^gap (\d+): gap_ns=(\S+) .*\bline_ns=(\S+)")


def side_mean(f):
    """The mean of a figure over the P and N sides (f takes 'p' or 'n')."""
    return (f("p") + f("n")) / 2


def coefficients(netlist, area):
    """The loop's coefficients of the built capacitors, each path and plate on its own."""
    sc1 = caps.Network(netlist, "sc1", area)
    sc2 = caps.Network(netlist, "sc2", area)
    cf1 = {s: sc1.cap(f"vg{s}", f"out{s}") for s in "pn"}
    cf2 = {s: sc2.cap(f"vg{s}", f"out{s}") for s in "pn"}
    p = {}

    def ratio(sc, cf, f):
        """A capacitance over Cf, the mean of the P and N sides (f takes the side's letter)."""
        return side_mean(lambda s: f(sc, s) / cf[s])

    for i, sc, cf, (a, b) in ((1, sc1, cf1, ("da", "db")), (2, sc2, cf2, ("wa", "wb"))):
        # input paths A and B (double-sampled); the floating branch's plates a and b (L1)
        p[f"a{i}_p0"] = ratio(sc, cf, lambda n, s: n.cap(f"ra{s}", f"la{s}"))
        p[f"a{i}_p1"] = ratio(sc, cf, lambda n, s: n.cap(f"rb{s}", f"lb{s}"))
        p[f"cp{i}_a"] = ratio(sc, cf, lambda n, s: n.plate(f"{a}{s}", f"{b}{s}"))
        p[f"cp{i}_b"] = ratio(sc, cf, lambda n, s: n.plate(f"{b}{s}", f"{a}{s}"))
    # the floating DAC Cd1 (b1/2) on the first; the floating wb and the never-switched wd on the second
    p["b1h"] = ratio(sc1, cf1, lambda n, s: n.cap(f"da{s}", f"db{s}"))
    p["wb"] = ratio(sc2, cf2, lambda n, s: n.cap(f"wa{s}", f"wb{s}"))
    p["wd"] = ratio(sc2, cf2, lambda n, s: n.cap(f"vg{s}", f"wd{s}"))
    # s: all that the summing node sees in a transfer, over Cf (the finite-gain integrator's s)
    p["s1"] = p["a1_p0"] + p["b1h"] + ratio(sc1, cf1, lambda n, s: n.plate(f"vg{s}", f"out{s}"))
    p["s2"] = p["a2_p0"] + p["wb"] + p["wd"] + ratio(sc2, cf2, lambda n, s: n.plate(f"vg{s}", f"out{s}"))
    # the published realization's plain and delayed branches of the same loop: c1 = wb + wd, c2 = wb - wd
    for path in ("p0", "p1"):
        p[f"c1_{path}"] = p["wb"] + p["wd"]
        p[f"c2_{path}"] = p["wb"] - p["wd"]
    return p


# ---- the OTAs' gain against output swing (ota_ac) ----------------------------------------------
def gain_table(folder, header, netlist):
    """({a0_N_vJ: gain}, figures of the balanced run): ota_ac at vod = 0, 0.1, 0.2, 0.3 V, each
    run's first reading at its vod and (every run) a second at 0.4 V."""
    table, balanced, full = {}, None, []
    for j in range(GAIN_LEVELS - 1):
        vod = j * GAIN_STEP_V
        deck = compose("benches/ota_ac.sp", folder, header, netlist, params=[f"vod={vod:g}"],
                       name=f"ota_ac_vod{j}.run.sp")
        values = run(deck, need=OTA_FIGURES)
        for n in (1, 2):
            table[f"a0_{n}_v{j}"] = 10 ** (values[f"ota{n}_a0_db"] / 20)
        full.append(values)
        if j == 0:
            balanced = values
    for n in (1, 2):  # the full-swing reading is the same run after run; take the first
        table[f"a0_{n}_v{GAIN_LEVELS - 1}"] = 10 ** (full[0][f"ota{n}_a0_fs_db"] / 20)
    return table, balanced


# ---- the settling window (timing) ---------------------------------------------------------------
def gap_lines(text):
    """[(gap_ns, line_ns)] of timing.sp's 'gap k: ...' lines; SpiceError if there are none or one
    can't be read."""
    found = []
    for line in text.splitlines():
        if line.startswith("gap ") and "gap_ns=" in line:
            match = GAP_LINE.match(line)
            if not match:
                raise SpiceError(f"timing: can't read the gap line {line!r}")
            try:
                gap, lag = float(match.group(2)), float(match.group(3))
            except ValueError:
                raise SpiceError(f"timing: the gap line {line!r} holds no numbers") from None
            if not (math.isfinite(gap) and math.isfinite(lag)):
                raise SpiceError(f"timing: the gap line {line!r} holds no finite numbers")
            found.append((gap, lag))
    if not found:
        raise SpiceError("timing printed no 'gap k:' lines")
    return found


def usable_transfer_s(gaps, early_ns, phase_s=1 / FS):
    """The usable length of a transfer: the phase's slot (1/FS, one CLK edge to the next) less
    the later of the non-overlap gap and the DAC lines' closing (both from the ending phase's
    fall: the input branch's charge flows from the phase's rise, the DAC's once its lines close,
    so the whole step can only settle from the later), less the early phases' lead (the next
    stage samples X1 when the early phase falls, that lead before the phase's end). The worst
    gap of those printed; early_ns is timing's smallest lead (the leads of the gaps differ by
    ~0.01 ns)."""
    if not gaps:
        raise SpiceError("no gap was measured")
    if not early_ns > 0:
        raise SpiceError(f"timing's early lead is {early_ns} ns: an edge is missing")
    start_ns = max(max(gap, lag) for gap, lag in gaps)
    if not start_ns > 0:
        raise SpiceError(f"timing's gaps read {gaps}: an edge is missing")
    usable = phase_s - (start_ns + early_ns) * 1e-9
    if not usable > 0:
        raise SpiceError(f"no usable transfer time: {start_ns} ns to start, {early_ns} ns of lead")
    return usable


def settling_window(folder, header, netlist):
    """(t_settle_s, timing's figures) at this corner."""
    deck = compose("benches/timing.sp", folder, header, netlist)
    values = run(deck, need=("nonoverlap_ns", "early_ns", "line_fall_lag_ns"))
    gaps = gap_lines(deck.with_suffix(".log").read_text())
    return usable_transfer_s(gaps, values["early_ns"]), values


# ---- slew -------------------------------------------------------------------------------------
def slew_coefficients(p):
    """The slew bench's .params: the loop's coefficients as built (coefficients()), each the mean
    of its two paths."""
    return [f"ka1={(p['a1_p0'] + p['a1_p1']) / 2:.6g}", f"kb1h={p['b1h']:.6g}",
            f"ka2={(p['a2_p0'] + p['a2_p1']) / 2:.6g}", f"kwb={p['wb']:.6g}", f"kwd={p['wd']:.6g}"]


def slew_rates(folder, header, netlist, p):
    """(sr1, sr2) in V/s and the slew bench's figures, its equation on the built coefficients p;
    SpiceError if an integrator missed a step of the loop's equation inside its range, or no step
    could be read."""
    values = run(compose("benches/slew.sp", folder, header, netlist, params=slew_coefficients(p)),
                 need=("sr1_v_per_s", "sr2_v_per_s", "slew_steps1", "slew_steps2",
                       "slew_bad_steps1", "slew_bad_steps2"))
    for n in (1, 2):
        if values[f"slew_bad_steps{n}"] != 0:
            raise SpiceError(f"slew: X{n} missed the loop's step in {values[f'slew_bad_steps{n}']:g} phase(s) "
                             f"inside its range: the integrator does not integrate as the loop says")
        if not (values[f"slew_steps{n}"] >= 1 and values[f"sr{n}_v_per_s"] > 0):
            raise SpiceError(f"slew: no step of X{n} could be read (slew_steps{n} = {values[f'slew_steps{n}']:g})")
    return values["sr1_v_per_s"], values["sr2_v_per_s"], values


# ---- mismatch samples ------------------------------------------------------------------------
def mismatch_header(header, seed):
    """The header's text with its kit libraries' mismatch sections and `.option seed=N`."""
    if not (isinstance(seed, int) and seed >= 1):
        raise SpiceError(f"a mismatch seed is a positive integer, not {seed!r}")
    lines, switched = [], set()
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and Path(words[1]).name in MISMATCH_LIBS:
            lib, section = Path(words[1]), words[2]
            if section.lower().endswith("_mismatch"):
                raise SpiceError(f"the header already names a mismatch section: {line}")
            wanted = f"{section}_mismatch"
            if not lib.is_file():
                raise SpiceError(f"the kit library {lib} is missing")
            if not re.search(rf"^\.lib\s+{re.escape(wanted)}\s*$", lib.read_text(), re.MULTILINE | re.IGNORECASE):
                raise SpiceError(f"{lib} has no section {wanted}")
            line = f".lib {words[1]} {wanted}"
            switched.add(lib.name)
        elif words and words[0].lower() == ".option" and re.search(r"\bseed\s*=", line, re.IGNORECASE):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line, flags=re.IGNORECASE)
            switched.add("seed")
        lines.append(line)
    if "cornerMOSlv.lib" not in switched:
        raise SpiceError(f"{header} names no cornerMOSlv.lib section to switch to mismatch")
    if "seed" not in switched:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def samples(folder, header, netlist, deck, figure, seeds, params=(), check=None):
    """figure of deck run at each mismatch seed 1..seeds (one run a seed)."""
    values = []
    stem = Path(deck).stem
    for seed in range(1, seeds + 1):
        mm = Path(folder) / f"header_mismatch{seed}.spice"
        mm.write_text(mismatch_header(header, seed))
        printed = run(compose(deck, folder, mm, netlist, params=params, name=f"{stem}_s{seed}.run.sp"),
                      need=(figure,))
        if check:
            check(printed, seed)
        values.append(printed[figure])
    return values


def worst_of(values):
    """The worst of mean +- 3 sigma (sample standard deviation): the bound farther from zero, with
    its sign. ValueError for fewer than two values or any that is not a finite number."""
    try:
        x = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"offset samples must be numbers, not {values!r}") from None
    if x.ndim != 1 or x.size < 2:
        raise ValueError(f"the worst of mean +- 3 sigma needs at least two samples, not {x.size}")
    if not np.all(np.isfinite(x)):
        raise ValueError(f"offset samples hold values that are not finite: {values!r}")
    mean, sigma = float(x.mean()), float(x.std(ddof=1))
    high, low = mean + 3 * sigma, mean - 3 * sigma
    return high if abs(high) >= abs(low) else low


def comparator_offset(folder, header, netlist, seeds=CMP_SEEDS):
    """The comparator's offset (V, added to X2 at the decision): worst of mean +- 3 sigma."""
    def decided(printed, seed):
        if printed.get("cmp_steps_ok") != 1:
            raise SpiceError(f"comparator_offset, seed {seed}: the search did not end inside its range")
    return worst_of(samples(folder, header, netlist, "benches/comparator_offset.sp", "cmp_vos_v", seeds,
                            check=decided))


def has_chop(deck="benches/ota1_offset.sp"):
    """Whether the OTA1 offset deck (a path in the project) takes the chopper parameter `chop` (a
    .param line naming it)."""
    path = ROOT / deck
    if not path.is_file():
        return False
    return re.search(r"^\.param\b.*\bchop\s*=", path.read_text(), re.MULTILINE | re.IGNORECASE) is not None


def input_offset(folder, header, netlist, seeds=OTA_SEEDS):
    """The chopped first OTA's residual offset referred to the modulator input (V): 2 x the worst
    of mean +- 3 sigma of ota1_offset's vos_mv with chop = 1; None if the deck has no chopper yet."""
    if not has_chop():
        return None
    mv = samples(folder, header, netlist, "benches/ota1_offset.sp", "vos_mv", seeds, params=["chop=1"])
    return OFFSET_GAIN * worst_of(mv) * 1e-3


# ---- noise ------------------------------------------------------------------------------------
def noise_from_measure(got):
    """(sigma_in_v, flicker_k_v2) from model/noise_band.py's measure: a dict of figures, or a tuple
    whose first item is one, holding white_v (or white_uv) and flicker_k_v2, each a finite number
    >= 0; SpiceError otherwise."""
    figures = got[0] if isinstance(got, tuple) and got else got
    if not isinstance(figures, dict):
        raise SpiceError(f"noise_band gave {type(got).__name__}, not its figures")
    names = [n for n in ("white_v", "white_uv") if n in figures] + ["flicker_k_v2"]
    if len(names) < 2 or "flicker_k_v2" not in figures:
        raise SpiceError(f"noise_band gave no white noise (white_v or white_uv) and flicker_k_v2: {sorted(figures)}")
    for name in names[:1] + names[-1:]:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise SpiceError(f"noise_band's {name} is {value!r}: not a finite number >= 0")
    white = figures[names[0]] * (1e-6 if names[0] == "white_uv" else 1.0)
    return float(white), float(figures["flicker_k_v2"])


def noise_terms(folder, header, netlist):
    """(sigma_in_v, flicker_k_v2, source): from model/noise_band.py's measure where it exists,
    else noise1's white total (flicker 0)."""
    if importlib.util.find_spec("model.noise_band") is not None:
        from model import noise_band
        try:
            got = noise_band.measure(folder, header, netlist)
        except SpiceError:
            raise
        except Exception as error:  # noise_band's own errors: the run can't give the noise
            raise SpiceError(f"noise_band: {error}") from error
        return (*noise_from_measure(got), "noise_band")
    uv = run(compose("benches/noise1.sp", folder, header, netlist, params=["split=0"]),
             need=("all_worst_uv",))["all_worst_uv"]
    return uv * 1e-6, 0.0, "noise1"


# ---- all of it --------------------------------------------------------------------------------
def simulate(folder, header, netlist, noise=True, offsets=True):
    """Every parameter of model/sdm.sv (floating realization, no path mismatch) and the block
    figures. noise=False: sigma_in_v = flicker_k_v2 = 0 (no noise run); offsets=False: vos_cmp_v =
    vos_in_v = 0 (no mismatch runs): the nominal, noiseless circuit of a plain transient."""
    p = coefficients(netlist, caps.carea(header))
    table, ota = gain_table(folder, header, netlist)
    p.update(table)
    p["a0_step_v"] = GAIN_STEP_V
    for i in (1, 2):
        p[f"tau{i}_s"] = 1 / (2 * math.pi * ota[f"ota{i}_fc_hz"])
    p["sr1_v_per_s"], p["sr2_v_per_s"], slew = slew_rates(folder, header, netlist, p)
    p["t_settle_s"], timing = settling_window(folder, header, netlist)
    p["vref_v"] = 0.5
    p["published"] = 0
    block = {k: ota[k] for k in OTA_FIGURES if k.endswith(("fc_hz", "i_ua"))}
    block.update({f"ota{n}_a0_v{j}_db": 20 * math.log10(p[f"a0_{n}_v{j}"])
                  for n in (1, 2) for j in range(GAIN_LEVELS)})
    block.update({"dx1_max_v": slew["dx1_max_v"], "dx2_max_v": slew["dx2_max_v"],
                  "nonoverlap_ns": timing["nonoverlap_ns"], "early_ns": timing["early_ns"]})
    if offsets:
        p["vos_cmp_v"] = comparator_offset(folder, header, netlist)
        vos_in = input_offset(folder, header, netlist)
        p["vos_in_v"] = 0.0 if vos_in is None else vos_in
        block["vos_in_chopped"] = 0.0 if vos_in is None else 1.0
    else:
        p["vos_cmp_v"] = p["vos_in_v"] = 0.0
    if noise:
        p["sigma_in_v"], p["flicker_k_v2"], source = noise_terms(folder, header, netlist)
        block["noise_from_noise_band"] = 1.0 if source == "noise_band" else 0.0
    else:
        p["sigma_in_v"] = p["flicker_k_v2"] = 0.0
    return p, block
