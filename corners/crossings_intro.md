# Crossed corners: each block's shortest bench with MOS and passives at opposite ends

Issue 5, part 3. The sign-off corners (`signoff/sdm.limits.toml`) move MOS and passives together:
slow is ss with rsil and MIM at wcs, fast is ff with both at bcs. The two crossed corners here
put them at opposite ends, both at 1.14 V (VDDA and VDDD):

| corner | MOS | supply | temperature | rsil | MIM |
|---|---|---|---|---|---|
| `slowmos_fastrc` | ss | 1.14 V | -40 C | bcs: 6.02 ohm/sq (typical 7.0) | bcs: 0.9 x 1.5 fF/um2 |
| `fastmos_slowrc` | ff | 1.14 V | 125 C | wcs: 7.98 ohm/sq | wcs: 1.1 x 1.5 fF/um2 |

They are named in `corners/crossings.toml`, a configuration of kind models outside `signoff/`:
it holds no row and CI does not run it. It only serves `signoff sim`. Each run below is one
schematic run of `signoff sim corners/crossings.toml BENCH --corner C`, made one after another by
`make crossings` (tools/sim_table.sh, run list `corners/crossings_runs.txt`). The table after this
text is generated. Its last column is the line signoff printed, and its command column has each
run's command. One extra run, ota_ac at tt on the same configuration, is there only as a
reference for reading the crossed ota_ac figures.

**sc1 is simulated from its schematic here.** `signoff/sdm.toml` gives the drawn sc1 its layout
key, so there its benches run on the extracted netlist. `corners/crossings.toml` gives it none, so
signoff reports "Schematic of sc1" for plates1 and simulates `cells/sc1.spice`. The plates1 rows
therefore show only the schematic's anti-parallel symmetry (~1e-8 fF). They say nothing about the
drawn block's plate difference at these corners, which was not run. The switches bench copies the
switch devices into its own deck (signoff: "Configured netlists"). It reads the sc1 and sc2 switch
sizes, uses no cell file and holds no passive: its tau figures multiply R_on by the nominal
capacitors, so rsil and MIM corners do not reach it.

## Budgets each bench is read against (architecture sections 3 and 4)

| bench | blocks | figures | budget |
|---|---|---|---|
| ota_ac | ota1, ota2 (with bias) | ota1_pm_deg, ota2_pm_deg; ota1_fc_mhz; ota1_a0_fs_db (full swing, 0.4 V diff); ota1_i_ua, ota2_i_ua | PM >= 60 deg (DM); settling tau <= 20 ns, i.e. loop crossover >= ~8 MHz; A0 >= 70 dB at full swing (design target, named at slow/125 C); currents <= 250 / 80 uA (budget at typical only) |
| switches | sc1, sc2 | tau_in_ns; tau_dac_ns, tau_sum1_ns; tau_x1_ns, tau_sum2_ns, tau_dac2_ns | input tau <= 15 ns (with the bench's 1 kohm); DAC and summing-node R_on C <= 4 ns |
| plates1 | sc1 | dcp_ff | <= 1 fF (row i1_plate_diff) |
| plates2 | sc2 | dcp_ff | <= 2 fF (row i2_plate_diff) |
| comparator | comparator (with clkgen) | t_dec_ns, q_ok | <= 3 ns for 1 mV; q_ok = 1 |
| timing | clkgen, dacdrv (with comparator) | nonoverlap_ns, early_ns, margin_ns, dac_glitches, strobe_in_gap | non-overlap >= 3 ns (fast) and <= 10 ns (slow); early phases lead >= 1.5 ns; stale-bit margin > 0 with no DAC glitch; STROBE inside the gap |
| startup | bias (with ota1, ota2 as loads) | t_on_us (1 us and 1 ms ramps), ibp1_ua | start-up <= 20 us; a value is printed only if the bias is on |

Not run at the crossed corners: the loop benches (loop1, loop2: they are not in this
configuration), settling, noise1, ota1_offset, the whole-modulator dc and supply runs, and the
drawn sc1. No mismatch was applied, and each bench ran once at each corner.

## Findings

Read from the table below (`make crossings` of 2026-12-23, 17:20 to 17:48, with the final ota1 and ota2;
the earlier table of 09:40 read the same for every block but the OTAs, which were being re-sized
then). Every block works at both crossed corners: no run stopped, the comparator decides
(q_ok = 1; 0.89 ns and 0.49 ns for 1 mV, <= 3 ns), the phases do not overlap (3.79 and 4.38 ns,
>= 3 ns) and lead (2.15 and 2.75 ns, >= 1.5 ns), the stale-bit margin is positive with no DAC
glitch (1.69 and 1.54 ns) and the decimator-side flip-flop takes every bit
(decim_sample_errors 0), the switch taus are in budget (tau_in 11.8 / 9.3 ns <= 15; tau_dac 3.40 /
2.15 ns <= 4), the plate differences are those of the schematic's exact symmetry, and the bias
starts (t_on 0 us for both ramps). The OTAs' open-loop gains (ota_ac, balanced output) read
69.2 / 63.5 dB (ota1) and 76.3 / 70.3 dB (ota2) at slowmos_fastrc / fastmos_slowrc (69.1 and
75.9 dB at tt), with phase margins 89 / 88 deg (ota1) and 84 / 84 deg (ota2): ota1 is under the
architecture's 70 dB budget at both. At 0.4 V differential output the gains read 62.8 / 51.6 dB
(ota1) and 67.4 / 54.6 dB (ota2), and 62.7 / 67.2 dB at tt: the full-swing gain misses the 70 dB
budget at every corner (pending row ota1_a0_70db). Nothing was mended for a crossing.

