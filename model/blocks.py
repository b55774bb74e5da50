"""The model's parameters from block simulations at the bench's corner (model/sdm.sv's names).

Run inside a command bench (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST set; its `cell` list
holds sc1, ota1, sc2, ota2 and bias). Three sources, each at the run's corner and temperature:
- the capacitors of sc1 and sc2 from the netlist (model/caps.py), extracted where drawn: the
  coefficients, each path of the double-sampled branches on its own, and the floating branches'
  plate parasitics (design review L1);
- benches/ota_ac.sp: each OTA's DC gain at full swing (0.4 V differential, the lower of its two
  readings), its loop's crossover in the transfer phase with its real capacitors, and its current;
- benches/noise1.sp with split = 0: the first integrator's thermal noise per sample, referred to
  the input, in its noisier held phase (an estimate from .noise: ngspice has no periodic noise
  analysis; it counts the bias block and sc2's switches too).
Estimates stated where they are made: the settling time of a phase, 235 ns of the 250 ns (the
architecture's timing, section 3); the slew rate, the OTA's whole current into its load capacitance
(its tail current, about half its current, into each side: a differential rate of current over C);
the comparator's offset, 0 (the nominal circuit is symmetric and these runs carry no mismatch).
"""
import math

from model import caps
from model.spice import compose, run

T_SETTLE = 235e-9
OTA_FIGURES = ("ota1_a0_fs_db", "ota1_fc_hz", "ota1_i_ua", "ota2_a0_fs_db", "ota2_fc_hz", "ota2_i_ua")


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
    # each OTA's load, one side: the next stage's input capacitor, and Cf in series with the
    # summing node's capacitors (the comparator's input, ~50 fF, is left out)
    c_in1 = side_mean(lambda s: sc1.cap(f"ra{s}", f"la{s}") + sc1.cap(f"da{s}", f"db{s}"))
    c_in2 = side_mean(lambda s: sc2.cap(f"ra{s}", f"la{s}") + sc2.cap(f"wa{s}", f"wb{s}") + sc2.cap(f"vg{s}", f"wd{s}"))
    cf1m, cf2m = side_mean(lambda s: cf1[s]), side_mean(lambda s: cf2[s])
    load = {1: side_mean(lambda s: sc2.cap(f"ra{s}", f"la{s}")) + cf1m * c_in1 / (cf1m + c_in1),
            2: cf2m * c_in2 / (cf2m + c_in2)}
    return p, load


def simulate(folder, header, netlist, noise=True):
    """Every parameter of model/sdm.sv (floating realization, no mismatch) and the block figures.
    With noise=False the noise run is left out and sigma_in_v is 0 (a noiseless comparison)."""
    p, load = coefficients(netlist, caps.carea(header))
    ota = run(compose("benches/ota_ac.sp", folder, header, netlist), need=OTA_FIGURES)
    if noise:
        noise_uv = run(compose("benches/noise1.sp", folder, header, netlist, params=["split=0"]),
                       need=("all_worst_uv",))["all_worst_uv"]
    else:
        noise_uv = 0.0
    for i in (1, 2):
        p[f"a0_{i}"] = 10 ** (ota[f"ota{i}_a0_fs_db"] / 20)
        p[f"tau{i}_s"] = 1 / (2 * math.pi * ota[f"ota{i}_fc_hz"])
        p[f"sr{i}_v_per_s"] = ota[f"ota{i}_i_ua"] * 1e-6 / load[i]
    p["vref_v"] = 0.5
    p["published"] = 0
    p["t_settle_s"] = T_SETTLE
    p["vos_cmp_v"] = 0.0
    p["sigma_in_v"] = noise_uv * 1e-6
    block = {k: ota[k] for k in OTA_FIGURES}
    block["noise_uv"] = noise_uv
    return p, block
