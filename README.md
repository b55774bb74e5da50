# sdm: second-order double-sampled switched-capacitor delta-sigma modulator (IHP SG13G2)

`sdm` digitises the current-sense and rail voltages of a power-management chip's buck converters:
a 20 kHz band, 4 MS/s from a 2 MHz clock (both clock phases sample: OSR 100), full scale +-0.5 V
differential at 0.3 V common mode, one bit per sample (DOUT, with DCLK), on 1.2 V (1.14 to 1.26 V)
from -40 to 125 C. It carries the published double-sampling modulator with bilinear integrators
("Double-sampling sigma-delta ADCs with bilinear integrators", Rombouts, De Maeyer, Weyten, section
4.1) to this process, with every DAC branch fully floating so that path mismatch folds no
quantization noise. All circuits are hand-written SPICE on the kit's sg13_lv MOS, cap_cmim and rsil.

The whole modulator runs on transistors and converts at tt, slow and fast. All eight leaf blocks
are drawn by short KLayout scripts from the kit's PCells (and its standard cells where a schematic
uses them), DRC-clean and LVS-matched, and every row runs them from their extracted netlists
(Magic's extraction with each device's fingers joined, tools/pex_merge.py); each block is also
judged alone in its own configuration (`signoff/<block>.toml`). OTA1 is chopped at the
phase rate, so its flicker noise leaves the band (the `noise_band` bench counts what stays); the
floating DAC plates carry ~48 fF each on the extracted sc1, a ~0.5% DC gain error (15 fF was the
target: listed in `signoff/pending` with its three attempts). A real-number SystemVerilog model
(`model/sdm.sv`) takes its parameters from block simulations at each corner (capacitors, gain
against swing, slew, the transfer window, offsets from fixed-seed mismatch runs, white and 1/f
noise) and judges SNDR and mismatch over long records; the `dc` bench runs it beside every
whole-modulator transient (model_agreement). A sinc3
decimator by 100 (`rtl/sinc3.sv`) has a self-checking bench around the model, an Icarus reset test
and a run through the kit's stock OpenROAD flow. The datasheet is `doc/datasheet.md`. What is not
met is listed, with its reason, in `signoff/pending` (CI prints it).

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
the quantizer's gain 1/k (k = 0.1). Capacitors: C1 9 pF, Cd1 4.5 pF, Cf1 45 pF (units of 2.24 pF,
sized for thermal noise, design review M5); C2 1 pF, Cwb 0.25 pF, Cwd 0.15 pF, Cf2 2 pF (as built
in cells/sc1.spice and cells/sc2.spice).

## Results

The table below is the one the clean-clone CI run I of 2026-12-24 wrote (`.ci/run` of commit
f56c4f6, all eight blocks drawn and extracted). That run FAILED: the model bench stopped at
fast/-40 C (benches/comparator_offset.sp, seed 3, 'timestep too small' on the extracted
comparator), so the sndr, sndr_stretch and mismatch_drop rows read "not measured"; the next commit
takes a 0.1 ns step there (all 16 seeds at that point and the run's 83 other decks ran through by
hand), and the whole CI has not been run on it yet. The last whole sign-off with those rows met is
run H (commit 7efbba7, first integrator extracted: sndr 78.30 to 78.93 dB, mismatch_drop 0.22 to
0.81 dB). The five model points of run I that ran read sndr 77.77 dB (fast/125 C) to 78.72 dB, mismatch_drop 0 to 0.67 dB and HD3 -89.4 to -90.6 dBc (in their logs; not rows, since the sixth point stopped); the fall at fast/125 C from run H's 78.30 dB is not yet explained. Every other row of run I is met, and ota1, ota2, sc1, comparator, clkgen and bias signed
off alone (sc2 open: its plate_load row, pending). Each row's status is signoff's: it reads "on the
schematic" where a bench's deck holds kit cells or devices of its own that no layout holds (drivers,
loads, probes); every leaf block in it ran from its extracted netlist. The notes after the table name their runs.

<!-- results table: generated by tools/readme_table.sh; do not edit by hand -->
From the clean-clone `.ci/run` of commit f56c4f6 (run I: `signoff run signoff/sdm.toml`, whole, beside the seven block configurations), 2026-12-24 15:48, empty HOME; all eight blocks drawn and extracted (fingers joined); the run FAILED on the model bench at fast/-40 C (see below), and its faults were not waited for.

Each row's status says whether its figure is from the schematic, the extracted layout or the
model; "Where" is the corner of the worst value.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| SNDR in 20 kHz for a -6 dBFS tone, 4 MS/s, worst corner (model; block parameters simulated at the same corner) | at least 76 |  | dB |  |  |  | not measured |
| stretch: SNDR of the sndr row (model) | at least 80 |  | dB |  |  |  | not measured (stretch) |
| SNDR drop, floored at 0: nominal minus the worst sign pattern of +-1% path mismatch on every double-sampled branch, each SNDR the mean of 4 noise seeds (model) | at most 1 |  | dB |  |  |  | not measured |
| triangular-weighted bitstream mean over 256 samples at +0.25 FS DC, distance from 0.25, every corner (transistors; first integrator extracted) | at most 0.02 | 0.0016957 | FS | fast vin=0.25 | 0.0015746 | 0.0016957 | met |
| input-referred offset of the first OTA, mean +- 3 sigma, before any trim, fixed-seed mismatch (extracted) | at least -6, at most 6 | 1.8262 | mV | tt, 3sigma of 30 samples | -1.547 | 1.8262 | met on the schematic |
| first integrator settling error, largest magnitude at the phase ends of a full-scale step, against the same circuit with a 10x longer phase; loaded by its next stage (extracted) | at most 0.1 | 0.021935 | % | slow temp=125 | 0.006605 | 0.021935 | met on the schematic |
| analog supply current of the whole modulator while converting, from a transient (schematic) | at most 0.6 | 0.53002 | mA | tt | 0.53002 | 0.53002 | met on the schematic |
| whole modulator on transistors converts five DC inputs: weighted 256-sample mean within 0.02 FS of the input | at most 0.02 | 0.002907 | FS | tt vin=0.5 | 0.00060562 | 0.002907 | met |
| model against transistors at five DC inputs: weighted 256-sample means within 0.01 FS, same corner; the dc bench runs both, so each whole-modulator transient serves every row at its corner and input | at most 0.01 | 0.0013324 | FS | slow vin=0.5 | 0.00012112 | 0.0013324 | met |
| first integrator, differential loop phase margin in its transfer phase with its real caps and load | at least 60 | 94.407 | deg | fast | 94.407 | 111.81 | met |
| first integrator, common-mode (switched-capacitor CMFB) loop phase margin | at least 50 | 92.629 | deg | slow | 92.629 | 96.84 | met |
| second integrator, differential loop phase margin in its transfer phase with its real caps and load | at least 60 | 82.572 | deg | fast | 82.572 | 92.995 | met |
| second integrator, common-mode (switched-capacitor CMFB) loop phase margin | at least 50 | 100.91 | deg | fast | 100.91 | 103.62 | met |
| bias block: time after the supply reaches its level until 90% of the settled current (0 if already there), 1 us and 1 ms supply ramps; no value if it stays off | at most 20 | 0 | us | tt | 0 | 0 | met on the schematic |
| sinc3 decimator by 100: mismatches of its self-checking bench against the reference (a missing comparison counts) | at most 0 | 0 |  | tt | 0 | 0 | met |
| decimator outputs unknown (x or z) after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| decimator through the kit's stock OpenROAD flow: violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| decimator worst setup slack, slow and fast corners, 5% derate | at least 0 | 120.66 | ns | tt | 120.66 | 120.66 | met |
| decimator worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.159 | ns | tt | 0.159 | 0.159 | met |
| in-band noise of the first integrator (white and flicker, OTA1 chopped, referred to the input with (C1 + 2 Cd1)/C1) as an SNR at -6 dBFS in 20 kHz, every corner (estimate from .noise; design review M1) | at least 84 | 85.42 | dB | fast | 85.42 | 87.764 | met |
| whole modulator on transistors converts five DC inputs at every corner: weighted 256-sample mean within 0.02 FS of the input (design review M4) | at most 0.02 | 0.0030281 | FS | slow vin=0.5 | 0.0004845 | 0.0030281 | met |
| largest plate difference of sc1's floating DAC branches (Cd1), from small-signal currents with the path switches open; the architecture's folding budget (design review L1) | at most 1 | 4.5156e-06 | fF | slow | 8.4424e-09 | 4.5156e-06 | met |
| largest plate difference of sc2's floating bilinear branches (Cwb), measured as plates1 (design review L1) | at most 2 | 0.12872 | fF | slow | 0.12736 | 0.12872 | met |

Whole-modulator transistor runs of that sign-off (the dc bench), wall time of each from its
deck's and its log's times in the run's folder, all run at once on the machine's cores:

| dc run | minutes |
|---|---|
| fast_vin_-0.25 | 24 |
| fast_vin_-0.5 | 24 |
| fast_vin_0.25 | 29 |
| fast_vin_0.5 | 23 |
| fast_vin_0 | 23 |
| slow_vin_-0.25 | 26 |
| slow_vin_-0.5 | 27 |
| slow_vin_0.25 | 31 |
| slow_vin_0.5 | 25 |
| slow_vin_0 | 27 |
| tt_vin_-0.25 | 28 |
| tt_vin_-0.5 | 27 |
| tt_vin_0.25 | 31 |
| tt_vin_0.5 | 26 |
| tt_vin_0 | 28 |
<!-- end of results table -->

Runs named below: run C is `make model` (the ideal loop, model); run H is the CI run of the table.
Run H's 15 dc runs (extracted first integrator, chopped ota1, 1.8x sc1) all ran through and read
err_fs at tt 0.0021 / 0.0008 / 0.0002 / 0.0015 / 0.0024 at -0.5 / -0.25 / 0 / +0.25 / +0.5 FS, at
slow 0.0022 / 0.0008 / 0.0001 / 0.0012 / 0.0025, at fast 0.0017 / 0.0007 / 0.0004 / 0.0013 / 0.0025:
a DC gain error of ~0.5% from the ~48 fF on each floating DAC plate (pending
sc1_dac_plate_load_15ff; ~4% with the first drawing's 170 fF), and model_err_fs 0 to 0.00097 FS
(model_agreement). X1 peaks 0.28 (at 0 FS) to 0.36 V differential (R1); the second summing node's
common mode 0.291 to 0.297 V (R10). In-band noise (noise_band, extracted, an estimate): 86.3 /
87.7 / 85.4 dB at tt / slow / fast with OTA1 chopped, 77.3 / 78.5 / 75.8 dB without.

| figure outside the sign-off rows | value | run | kind |
|---|---|---|---|
| ideal-loop SQNR at -6 dBFS (issue acceptance 82 dB) | 79.6 dB: missed after three recorded attempts (pending) | C | model |
| ideal-loop X1, X2 peaks at -2 dBFS (R1: <= 0.4 V) | 0.341 V, 0.339 V | C | model |
| model at -6 dBFS, six points of the sndr row: effective quantizer gain (sum abs X2 / sum X2^2) | 11.5 to 12.2 per volt (the loop is placed at 10) | H | model |
| model at -6 dBFS: X1, X2 peaks | 0.274 to 0.278 V, 0.220 to 0.243 V | H | model |
| model at -6 dBFS: HD3 (ota1's and ota2's gain against swing) | -90.6 to -91.9 dBc | H | model |
| model: published realization, SNDR and its drop at +-1% path mismatch (16 patterns, one seed each) | 78.0 to 79.4 dB, drop 3.5 to 5.4 dB (the floating realization's row: 0.22 to 0.81 dB) | H | model |
| model: input-referred white noise a sample (noise_band, estimate) | 72 to 95 uV, with a 1/f part (k 3.7e-15 to 1.2e-12 V^2) | H | model (noise_band on the extracted core) |
| model: comparator offset; OTA1's chopped residual offset at the input (fixed-seed mismatch) | -13.2 to -25.0 mV; 0.42 to 0.85 mV | H | model's terms from schematic / extracted runs |

## What changed from the published design, and why

`doc/datasheet.md` says it in full: the 1.2 V supply, the single-bit quantizer, the pole placement
(a1 = b1 = 0.2 so that X1 stays within 0.4 V), the second integrator's c1/c2 pair rewritten as a
floating bilinear wb plus a never-switched wd (no DAC path mismatch to fold noise), and the
floating capacitors built from anti-parallel unit pairs (design review L1).

## Running it

Tools the project needs: ngspice (45), the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (0.30, for
`make layout`), Icarus Verilog (13: the model and the decimator's benches), OpenROAD-flow-scripts
with OpenROAD and Yosys (the decimator's flow, `$FLOW_HOME`), Python 3 with numpy and pytest
(matplotlib for `make datasheet-plots` only, `requirements-plots.txt`), GNU make, and `signoff`, the project's sign-off command (installed separately; `signoff
help`). Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
everything that failed stands in `signoff/pending`.

The two commands that set up a fresh machine's first runs:

    make dc      # main job: the whole modulator on transistors at tt, DC input +0.25 FS,
                 # first integrator drawn and extracted (it runs `make layout` first);
                 # prints mean_fs (the triangular-weighted 256-sample mean) and err_fs;
                 # with the model beside it (model_mean_fs, model_err_fs);
                 # ~19 min with five others beside it (2026-12-24), 18 to 24 min
                 # with seven others (run H)
    make test    # the project's own tests (pytest)

`make dc` runs the dc bench, a command (`model/dc_bench.py`): the model at that corner and input
from its own block simulations (2 to 3 min), then the transistors; it prints mean_fs, err_fs,
model_mean_fs and model_err_fs and judges convert_tt, dc_quarter and model_agreement.

`make model` runs the ideal loop; `make model-bench` the real-number model's bench at fast, 125 C
(~10 min); `make review` reruns the design-review benches into
`doc/results/review_runs.md`; `make crossings` runs each block's shortest bench at the crossed
corners of `corners/crossings.toml` into `doc/crossings.md` (outside CI); `make layout` draws the
eight blocks (`layout/int1.py`: ota1 and sc1; `layout/<block>.py`: the others; build/gds/ and the
PNGs in doc/) and extracts them (`signoff extract layout/extract.toml`, then tools/pex_merge.py:
build/pex/), `make layout-<block>` one of them;
`make signoff` runs the whole sign-off, each configuration in turn (CI runs them side by side; over an hour on 8 cores); `make readme-table
RUN="..."` puts the table of the last sign-off run into this README, under RUN, the run named in full. `.ci/run` installs what it uses,
runs `make test`, draws the layout (`make layout`), then runs `signoff run` on each configuration
in `signoff/` (`sdm.toml`, and one for each drawn block alone: `ota1`, `sc1`, `ota2`, `sc2`,
`comparator`, `clkgen` with dacdrv, `bias`), side by side, the blocks' at a lower priority.

Measured run times (design review R4; budget 4 min a whole-modulator run on one core): with all
eight blocks extracted (fingers joined), each of the 15 dc runs took 25 to 34 min with eight at once
on 8 cores in run I, the transistor part 23 to 30 min (the table after the results) and the
model's part 2 to 4 min (its own block simulations); run I's spec phase ended 79 min after CI's
start (run H, the first integrator alone extracted: 18 to 24 min a run, CI 5215 s). The options in
`signoff/sdm.toml` (Gear order 2, reltol 1e-4) and the breakpoints after each clock edge in
`benches/sdm_env.spice` are what keeps every run from stopping with 'timestep too small'
(notes/failures.md). Design review M6's faster step (trtol 50 and a 10 ns maximum step after the
power-up: ~11 against ~19 min a run, the same readings within 0.00013 FS at three tt points)
stopped 2 of the 15 runs in the clean-clone CI run G and was not adopted. CI is now near its 120
min limit and over the 30 min aim; the per-run time is over budget: a row in `signoff/pending`.

## Layout of the repository

- `cells/`: the eight leaf blocks, one a file (ota1, ota2, sc1, sc2, comparator, clkgen, dacdrv,
  bias); `top/`: int1, int2 and sdm, included by decks.
- `benches/`: plain ngspice decks (`sdm_env.spice` is the shared whole-modulator environment,
  `loop_probe.spice` and `loop_phase.spice` the loop benches' probes and held phases).
- `model/`: the ideal loop, the FFT/SNDR routine and the triangular-weighted mean (product code,
  tested in `tests/`); the real-number model `sdm.sv` with its record bench `tb_record.sv` and
  ideal parameters `ideal.params`; `blocks.py` (its parameters from block simulations),
  `bench.py` and `dc_bench.py` (the `model` and `dc` command benches), `caps.py`, `params.py`,
  `spice.py`, `sv.py`.
- `rtl/sinc3.sv`: the decimator; `benches/decim.sh` with `benches/decim/`: its self-checking
  bench and reset test in Icarus; `flow/`: its run through the kit's stock OpenROAD flow.
- `layout/`: the blocks drawn from the kit's PCells (`make layout`): `int1.py` (sc1, and ota1
  through `ota1_part.py`, which also draws ota2 for `ota2.py`), `sc2.py`, `comparator.py`, and
  `bias.py`, `clkgen.py`, `dacdrv.py` on `rows.py` (rows of devices and kit cells, a Metal3 track
  a net, Metal4 trunks);
  `layout/extract.toml`: the configuration that `make layout` extracts with (not a sign-off one).
- `signoff/`: the configurations (`sdm.toml`; one for each drawn block alone, `clkgen.toml` for
  clkgen and dacdrv),
  the locked limits and `pending`; `corners/crossings.toml`: crossed corners, outside CI.
- `tests/faults/`: the planted faults, each a patch that signoff applies to a copy.
- `doc/datasheet.md`: the datasheet, its PNGs made by `make datasheet-plots` (`tools/datasheet_plots.py`)
  and `make layout`.
- `doc/review.md`: the design review's findings and the run that shows each mended;
  `notes/failures.md`: design failures met on the way (cause, fix).
- `tools/`: `sim_table.sh` (a list of `signoff sim` runs into a table: `make review` with
  `review_runs.txt`, `make crossings`) and `readme_table.sh` (the results table above, from a
  whole sign-off run), `pex_merge.py` (an extracted netlist's fingers joined, tested in `tests/`).
