# sdm: second-order double-sampled switched-capacitor delta-sigma modulator (IHP SG13G2)

`sdm` digitises the current-sense and rail voltages of a power-management chip's buck converters:
a 20 kHz band, 4 MS/s from a 2 MHz clock (both clock phases sample: OSR 100), full scale +-0.5 V
differential at 0.3 V common mode, one bit per sample (DOUT, with DCLK), on 1.2 V (1.14 to 1.26 V)
from -40 to 125 C. It carries the published double-sampling modulator with bilinear integrators
("Double-sampling sigma-delta ADCs with bilinear integrators", Rombouts, De Maeyer, Weyten, section
4.1) to this process, with every DAC branch fully floating so that path mismatch folds no
quantization noise. All circuits are hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rsil.

This is a first cut: the whole modulator runs on transistors (schematic) and converts; corners,
mismatch, layout, the real-number model and the decimator come next. What is not met or not built
yet is listed, with its reason, in `signoff/pending` (CI prints it).

## Block diagram

```
            REFP REFN VCM                     REFP REFN VCM VOCM
               |  |  |                           |  |  |   |
 INP --+   +---v--v--v----+  X1P  +--------------v--v--v---v--+  X2P  +------------+
       +-->| sc1 + ota1   |------>| sc2 + ota2                |------>| comparator |--> DOUT
 INN --+   | (int1)       |  X1N  | (int2)                    |  X2N  | StrongARM, |
           | input: 2 caps/side   | input from X1 (plates     |       | SR latch,  |
           | bilinear DAC: 1 cap/ | back to VOCM), wb: 1 cap/ |       | kit flip-  |
           | side, plates swapped | side swapped, wd: 1 cap/  |       | flop (DCLK)|
           | each phase           | side never off the node   |       +-----+------+
           +------^---------------+-------------^-------------+             | Q
                  | DP1 DN1 DP2 DN2             | + WP WN                   v
 CLK --> clkgen --+--> PH1 PH2 PH1E PH2E (_B), STROBE, DCLK --> dacdrv <----+
 bias: constant-gm on rsil, cascoded sinks IBP1 IBP2, VCASN VCASP, VOCM = VDDA/2
```

Loop (one sample a phase; Y = +-1, Vref = 0.5 V):
X1(n) = X1(n-1) + a1 U(n-1) - (b1/2) Vref [Y(n-1) + Y(n-2)],
X2(n) = X2(n-1) + a2 X1(n-1) - Vref [wb (Y(n-1) + Y(n-2)) + wd (Y(n-1) - Y(n-2))],
with a1 = b1 = 0.2, a2 = 0.5, wb = 0.125, wd = 0.075 (c1 = 0.2, c2 = 0.05): all NTF poles at z = 0 at
the quantizer's gain 1/k (k = 0.1). Capacitors: C1 5 pF, Cd1 2.5 pF, Cf1 25 pF; C2 1 pF, Cwb 0.25 pF,
Cwd 0.15 pF, Cf2 2 pF (`make model` prints them).

## Results

Each figure names the run that made it and says model, schematic or extracted. Nothing is extracted
yet.

Run A is `signoff run signoff/sdm.toml` (whole, 2026-12-22, 22 min wall on 8 cores), run B a
`signoff sim ... settling --corner slow` after the last bench fix, run C `make model`; all
transistor figures are schematic (no layout yet).

| row (locked limit) | figure | run | kind | status |
|---|---|---|---|---|
| convert_tt: weighted 256-sample mean within 0.02 FS, five DC inputs, tt | +0.25 FS: 0.0011 FS (mean 0.2489); -0.5, -0.25, 0, +0.5 FS: the transient stopped ('timestep too small') | A | schematic | open (pending) |
| dc_quarter: +0.25 FS within 0.02 FS, every corner | tt 0.0011 FS, fast 0.0010 FS; slow: the transient stopped | A | schematic | open (pending) |
| ota1_offset: +-6 mV at 3 sigma, 30 fixed-seed samples | -2.92 mV (mean -0.09 mV, sigma 0.94 mV), inputs at 0.289 to 0.315 V | A | schematic (row wants extracted) | met on the schematic |
| settling: <= 0.1% at slow, -40 C and 125 C | 0.26% (-40 C), 0.40% (125 C) | B | schematic | missed (pending) |
| supply_current: <= 0.6 mA, tt | 0.335 mA (VDDA) | A, and B' (`signoff sim ... supply --corner tt` after shortening the bench to 7.6 us: 0.3354 mA) | schematic | met |
| i1_pm_dm / i1_pm_cm: >= 60 / 50 deg | worst 88.7 / 91.1 deg (fast) | A | schematic | met |
| i2_pm_dm / i2_pm_cm: >= 60 / 50 deg | worst 87.7 / 98.5 deg (fast) | A | schematic | met |
| bias_startup: <= 20 us, 1 us and 1 ms ramps | 0 us at tt, slow, fast (up before the supply is) | A | schematic | met |
| sndr, mismatch_drop, model_agreement, decim_* | not built (model, decimator) | - | - | open (pending) |
| ideal-loop SQNR at -6 dBFS (issue acceptance 82 dB) | 79.6 dB; X1 0.341 V, X2 0.339 V at -2 dBFS | C | model | SQNR missed after three attempts (pending) |

Also printed by run A: X1 peak 0.311 V and the second summing node's common mode 0.291 V (dc at
tt, +0.25 FS); at fast 0.302 V and 0.288 V.

## What changed from the published design, and why

- **1.2 V supply**: the kit's thin-oxide devices. Inputs, references and summing nodes sit at
  0.3 V so the switches there are NMOS; mid-rail switches (REFP, the input tops, X1, VOCM) are
  transmission gates with 0.35 um NMOS halves, whose lower threshold at slow/-40 C keeps R_on in
  budget (design review R3).
- **Single-bit quantizer**: one comparator, no DAC linearity to correct; the loop is placed at the
  quantizer gain 1/k and the scale k = 0.1 sets X2's swing alone.
- **Pole placement and the second integrator's DAC**: the published structure with n = 2 takes
  the second integrator's c1 and c2 through conventional double-sampled branches, whose path
  mismatch folds fs/2 noise shaped by one integrator only. Here the same pair is rewritten exactly
  as a floating bilinear branch wb (z^-1 + z^-2) plus a never-switched branch wd (z^-1 - z^-2): the
  same loop and poles (all at z = 0), and every DAC branch is one capacitor per side. The ideal
  loop shows the difference at +-1% mismatch (`make model`: floating and published lines).
- **a1 = b1 = 0.2** (not 0.25): X1 stays within 0.4 V differential at -2 dBFS (0.341 V, model).

## Running it

Tools the project needs: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy
and pytest, GNU make, and `signoff`, the project's sign-off command (installed separately; `signoff
help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

The two commands that set up a fresh machine's first runs:

    make dc      # main job: the whole modulator on transistors at tt, DC input +0.25 FS;
                 # prints mean_fs (the triangular-weighted 256-sample mean) and err_fs
    make test    # the project's own tests (pytest)

`make model` runs the ideal loop; `make review` reruns the design-review benches into
`doc/results/review_runs.md`; `make signoff` runs the whole sign-off as CI does. `.ci/run` installs
what it uses, runs `make test`, then `signoff run` on each configuration in `signoff/`.

Measured run times (design review R4; budget 4 min a whole-modulator run on one core): the dc
bench's 72 us at tt took 23.6 min of one core with the options in `signoff/sdm.toml` (backward-Euler
integration, needed so far to get through; notes/failures.md); run A took 22 min wall (103 min of
CPU) on 8 cores, and `.ci/run` on a clean clone (empty HOME) 1273 s in all, ending SIGNOFF OPEN.
The per-run time is over budget: a row in `signoff/pending`.

## Layout of the repository

- `cells/`: the eight leaf blocks, one a file (ota1, ota2, sc1, sc2, comparator, clkgen, dacdrv,
  bias); `top/`: int1, int2 and sdm, included by decks.
- `benches/`: plain ngspice decks (`sdm_env.spice` is the shared whole-modulator environment,
  `loop_probe.spice` and `loop_phase.spice` the loop benches' probes and held phases).
- `model/`: the ideal loop, the FFT/SNDR routine and the triangular-weighted mean (product code,
  tested in `tests/`).
- `signoff/`: the configuration (`sdm.toml`), the locked limits and `pending`.
- `doc/review.md`: the design review's findings and the run that shows each mended;
  `notes/failures.md`: design failures met on the way (cause, fix).
