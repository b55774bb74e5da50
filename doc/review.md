# Review table: findings of the design review, and the runs that show each mended

The findings are those of the project's design review of the plan (P0, R1 to R11). Each row names
the run or test that shows the fix and its result so far; every figure says where it comes from
(model, schematic or extracted). Schematic runs are `signoff sim signoff/sdm.toml BENCH --corner C`
unless named otherwise; `make review` renews the table in doc/results/review_runs.md. Run A is the
whole `signoff run signoff/sdm.toml` of 2026-12-22 (with the earlier solver options); run B a `signoff sim` of settling at slow after the
last bench fix; run D the 15 dc decks of the sign-off, taken from `signoff sim` and run by hand, eight
at once, on 2026-12-23 with the current options (notes/failures.md, L2). Figures credited to `switches`, `comparator`, `timing` and `noise1` come from the
block designers' runs of those benches at the named corners (schematic), not yet renewed by `make review`.

| finding | fix in the design | run or test | result so far |
|---|---|---|---|
| P0: the published loop with n = 2 folds DAC noise | the second integrator's c1/c2 pair rewritten as a floating bilinear wb plus a never-switched wd (sc2) | the model's `mismatch_drop` row (not built: waits for the real-number model); meanwhile `make model` runs both realizations at +-1% path mismatch | ideal loop (model, 2^16 samples, -6 dBFS): floating 78.7 dB, published 73.9 dB, against 79.6 dB without mismatch. The row itself is pending |
| R1: X1 swings past OTA1's range | a1 = b1 = 0.2 (not 0.25, see notes/failures.md), Cf1 = 5 C1 | `make model` (x1_peak_m2dbfs_v); `dc` prints x1_peak_v | ideal loop (model): X1 0.341 V, X2 0.339 V at -2 dBFS (limit 0.4). dc at tt, +0.25 FS (schematic): x1_peak_v 0.311 V (run A); over the 15 runs of run D 0.024 to 0.332 V |
| R2: noise budget did not add up | C1 = 5 pF per side per path; quantization acceptance from the ideal loop | `make model` (sqnr_m6dbfs_db); `noise1` (.noise of the input branch in its sampling configuration, an estimate) | ideal loop (model): 79.6 dB at -6 dBFS, short of the 82 dB acceptance after three attempts (notes/failures.md; listed miss and pending row). noise1 (schematic, estimate): input branch's sampling noise alone gives 92.6 dB at tt and 90.9 dB at fast/125 C; scaled to the plan's ~12 kT/C1 for the whole modulator (x6 of what noise1 counts) that is ~84.8 dB at tt and ~83.1 dB at fast/125 C, against the 84 dB budget: marginal at fast, an estimate, not measured as a whole |
| R3: mid-rail switches and the comparator off at slow/-40 C | transmission gates with 0.35 um NMOS halves at REFP, inputs, X1, VOCM; NMOS elsewhere; comparator pair at l = 0.5 um | `switches` at slow (-40 and 125 C) and fast; `comparator` at slow | switches (schematic): worst R_on at slow/-40 C: input/REFP TG 861 ohm, X1/VOCM TG 1.70 kohm, sc1 VG/VCM 500 ohm, REFN 391 ohm; tau_dac 3.40 ns (<= 4), tau_in 11.8 ns (<= 15) with the 1 kohm source; at fast/125 C 385 ohm, 406 ohm, 284 ohm. comparator at slow/-40 C: 1.00 ns decision for 1 mV (<= 3 ns) |
| R4: CI time unbudgeted | slimmer clkgen/dacdrv (287 to 94 transistors); whole-modulator runs start from a 50 ns supply ramp | the dc runs' times; CI's total | run D (the 15 dc decks of the sign-off by hand, eight at once, 2026-12-23, schematic): 35 to 43 min a run, ~29 min alone (scaled from a 3.1 us piece, an estimate), against the 4 min budget: missed, pending (notes/failures.md). CI's total: the line under README's results table |
| R5: good designs print negative figures | t_on floored at 0; settling error as a magnitude; the dc error as a magnitude | `startup` at slow with the 1 ms ramp | startup (schematic, run A): t_on_us = 0 at tt, slow and fast, for both the 1 us and 1 ms ramps (IBP1 7.5 uA at slow, 9.8 uA at tt, 13.4 uA at fast) |
| R6: offset bench at the wrong common mode | equal bench resistors out-to-opposite-input and input-to-ground; CMFB clocked | `ota1_offset` prints vin_cm | ota1_offset at tt, 30 samples (schematic, run A): vin_cm 0.289 to 0.315 V; 3 sigma bound -2.92 mV against +-6 mV |
| R7: loop benches could not measure the CM loop nor find a DC point | CMFB and CMCTL are ports, joined in int1/int2; the loop benches break DM at the OTA inputs and CM at CMFB/CMCTL (double injection); 10 Mohm bench paths and a fitted vfix set DC | `loop1`, `loop2` at tt, slow, fast, each held phase | loop1 (schematic): DM PM 112.3 / 111.9 / 88.7 deg at tt / slow / fast (crossover 19.4 / 15.7 / 34.9 MHz), CM PM 92.5 / 92.5 / 91.1 deg (6.0 / 5.7 / 5.6 MHz); loop2: DM 92.4 / 100.5 / 87.7 deg, CM 99.9 / 104.2 / 98.5 deg; output CM within 0.2 mV of VOCM, input CM 0.29 to 0.31 V. Both held phases give the same figures (the two paths are symmetric) |
| R8: DOUT races the decimator | DOUT changes just after DCLK rises; the decimator is to sample on DCLK's falling edge (>= 2 ns later, timing bench) | flow slack with the DOUT input path; a bench case with DOUT changing after DCLK rises | waits for the decimator (not built); model/bitstream_mean.py already reads DOUT at DCLK's falling edge, and its test has DOUT change just after the rising edge |
| R9: settling at slow/125 C | OTA1 sized for gm at slow; error measured against the same circuit with a 10x longer phase, per phase step | `settling` at slow, -40 C and 125 C | settling at slow (schematic, `signoff sim` of 2026-12-23 with the current [spice] options): 0.27% at -40 C and 0.44% at 125 C against 0.1%: missed, pending. The bench still switches its DAC bit inside the ending phase (L3, next issue); the OTA's gain-boost doublet (loop1 shows the phase rising from -86 deg at 100 kHz to -68 deg at 10 MHz) is the next suspect, not yet tested |
| R10: second integrator's common mode | sc2's input plates return to VOCM in the transfer phase | `dc` prints vg2_cm_v | dc (schematic, run D, 15 runs): vg2_cm_v = 0.291 V at tt, 0.293 V at slow, 0.288 V at fast, at every input (VCM 0.3 V) |
| R11: the DAC could start a phase on the stale bit | clkgen raises the next phase only after DCLK has set its latch; dacdrv gates each DAC line with its phase | `timing` at slow (-40 and 125 C), tt and fast | timing (schematic): margin from Q valid to the first DAC line 1.58 ns at slow/-40 C, 1.97 ns at slow/125 C, 1.34 ns at tt, 1.26 ns at fast; non-overlap 4.29 / 6.15 / 3.70 / 3.77 ns. DAC lines fall 0.25 to 0.45 ns after their phase (the summing-node switch opens first; no overlap with the other phase) |

## Review of the first landing (L1 to L9)

Rows for L1 and L3 to L9 come with their repairs (the next issue); L2 is answered here.

| finding | fix | run | result so far |
|---|---|---|---|
| L2: whole-modulator transients stop with 'timestep too small' | Gear order 2 at reltol 1e-4 ([spice] options) and a time point forced every 1 ns for 8 ns after each clock edge (two 1 uV pulse sources into 1 Mohm in benches/sdm_env.spice, a numerical aid). At a stop (tt, +0.25 FS, without those breakpoints: 2.85 us) a step grown to ~1 ns on clkgen's lead ramp lands in the edge cascade and Newton fails; the circuit's state there is an ordinary edge, no race found. ngspice's OSDI load routine (read, not instrumented) restarts each PSP device from the failed Newton iterate, so smaller retry steps do not rescue a failed step | the 15 dc decks (tt, slow, fast at five inputs), run D; and the whole sign-off in CI | run D (schematic): all 15 ran through, err_fs 0 to 0.0027; the same with reltol 1e-3 and a 10 ns maximum step: 8 of 12 started stopped; without the breakpoints, tt at +0.25 FS stopped at 2.85 us (notes/failures.md). CI: the results table in README |
