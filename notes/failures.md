# Design failures met on the way (cause, fix)

Each entry: what failed, its cause, the fix or the attempt, and the run that showed it.

## Loop (model/ideal_loop.py)

- **X1 swing over 0.4 V at -2 dBFS with a1 = b1 = 0.25.** Run: the first ideal-loop script, 2^16
  samples: X1 peaked at 0.424 V differential. Cause: X1's mean is 2.5 b1 U = 0.25 V at -2 dBFS and
  the bilinear DAC adds up to b1 Vref = 0.125 V of ripple on top; the plan counted the mean alone.
  Fix: a1 = b1 = 0.2 (Cf1 = 5 C1 = 25 pF); with a2 = k/b1 the loop is the same and only X1 scales:
  0.341 V at -2 dBFS (`make model`).
- **SQNR at -6 dBFS below the 82 dB acceptance: attempt 1 of 3.** Poles at z = 0 (D = 1 at
  quantizer gain 1/k), a1 = b1 = 0.25 and 0.2, k = 1 and 0.1: 79.6 dB (2^16, Hann, coherent tone
  near 5 kHz); the same loop reads 79.4 to 80.3 dB over tones of 37, 61, 97 and 151 bins. Cause: the
  82.9 dB of the plan is the linear model with a quantizer gain of 1; a single-bit quantizer's
  effective gain in this loop is below that, and in-band noise rises as its inverse square.
- **SQNR attempt 2 of 3: other pole placements.** A grid over c1 (1 to 3) and c2 (-0.5 to 1.5) at
  a2 b1/2 = 1/2 (scale-free form), 2^15 samples, one tone: the best point (c1 = 1.75, c2 = 0.25)
  read 81.5 dB once but 80.6 dB averaged over four tones, and 68 dB at -2 dBFS (near overload);
  D = 1 read 79.5 dB averaged and 76.7 dB at -2 dBFS. Kept D = 1: the same in-band noise within
  the estimate's spread, and far more margin at -2 dBFS.
- **SQNR attempt 3 of 3: scaling.** a1 = b1 (0.25 or 0.2) and k (1 to 0.1) change X1 and X2 alone:
  the bitstream is identical to rounding (the decision is a sign), so no scaling moves SQNR. With
  no more order or quantizer levels (both fixed by the specification), the 82 dB acceptance of the
  issue is out of reach for this loop; it stays a listed miss (tests/test_ideal_loop.py) and in
  signoff/pending. The locked sndr row (76 dB, model) keeps ~3.6 dB for thermal noise and the
  rest; the 80 dB stretch row is out of reach with it.

## sc1, sc2 (switched-capacitor networks; benches switches, noise1)

- **Duplicate instance names.** Cause: the input branch's summing-node switch and the DAC's plate-a
  summing-node switch were both named `XMVGAP` (and likewise in sc2); ngspice stopped with
  "device already exists". Fix: DAC and wb switches renamed `XMD*`/`XND*`/`XPD*`; every cell is
  checked for repeated instance names after editing.
- **Minimum-length switches at mid-rail (design-review R3).** Cause: at slow/1.14 V/-40 C an NMOS
  of L = 0.13 um at 0.55 V gives ~17 kohm*um and a 0.13 um PMOS ~425 kohm*um; a minimum-length TG
  at REFP or X1 would have been ~10x over the 1.5 kohm target. Fix: NMOS halves at L = 0.35 um
  (lower threshold in this kit: ~5.5 kohm*um at 0.55 V), PMOS halves at 0.13 um for the X1 range
  above 0.6 V; sized by `switches` at slow.
- **Summing-node common mode from a failed operating point (scratch check).** Cause: with all
  switches off at t = 0 the summing nodes touch only capacitors; the DC operating point failed
  (gmin and source stepping) and the transient op left VGP/VGN near 0.5-0.58 V, where the
  0.13 um NMOS summing-node switches barely conduct at slow: the a1 transfer came out at 60%.
  Fix: initial conditions VGP = VGN = 0.3 V (and OUTP/OUTN = VOCM) in whole-integrator runs; the
  network itself pulls the summing-node CM towards (REFP+REFN)/2 = VCM only slowly.
- **.save suppressed .noise.** Cause: with `.save` of a few nodes ngspice stored no noise data
  ("no data saved for Noise analysis"). Fix: noise1 has no `.save` (the deck is small).

- **Floating DAC capacitors built one way round (design review L1).** Cause: every unit of Cd1
  (and Cwb) had its bottom plate (Metal5, the only one that sees the substrate) on plate b, and the
  schematic gave both plates equal wire loads, so the plate difference (~19 fF on I1) was
  invisible. Fix: anti-parallel unit pairs (Cwb split into two 9.1 um half-units), each unit's
  bottom plate loaded by its own `cparasitic` (9.73 fF for a 28.8 um unit, from the kit's Magic
  extraction figures for Metal5 to substrate). Runs: plates1/plates2 (new) at tt on the schematic
  read 4e-9 and 4e-12 fF (exact symmetry); with XCDP2 turned back the old way by hand in a copy,
  plates1 read -19.46 fF (2 x 9.73: the known answer).
- **sc1 layout, first clean version (L1).** Cause: long unshielded Metal3 tracks side by side
  coupled dap-dbp by 74 fF (+3% on Cd1) and C1 nodes to the DAC plates by 25-69 fF; the plates'
  summed difference was -2.6 fF. Fix: VSS shield tracks between all tracks of the plates' channels,
  the DAC plates on the lowest switch tracks, trunks of one length, the lower plate's Metal2 climb
  carried to its partner's height. plates1 on the extracted sc1: 0.069 fF (P) and 0.047 fF (N).
  Also met while drawing (each mended): the kit's PCell library is not registered under
  `klayout -b` (the script imports it); `DTrans(x, y)` is a rotation, not a move; V4 cuts are
  exactly 0.19 um; PMOS farther than 20 um from an NWell tie (LU.a); a Metal1 strap ending on a
  tie's edge (M1.b); a Metal5 column across a 34 um channel needs a slit (a 5 um spine instead);
  source and drain climbs at 0.5 um pitch coupled 10-15 fF across the switches (fanned out to
  1.2 um).
- **plates benches: an operating point only from the transient fallback.** Cause: with the input
  branch's switches open, its plates floated. Fix: the early phases and the input PMOS halves on in
  all four copies alike.
- **sc1 redraw for short DAC plates (M2): the input-switch row after the 1.8x scaling (DRC).**
  Cause: the row's ptap line sat 4 um below the devices' tops and the PMOS NWell reached 2 um down,
  sized for the first 4 um fingers; the scaled 7.2 um fingers ran into the ties (pSD.j, Cnt.j,
  CntB.*) and out of the well. Fix: ties and NWell placed from the row's longest finger
  (`signoff run signoff/sc1.toml --only drc`).
- **sc1 over the kit's recommended MIM area (MIM.gR).** Cause: 60 units of 38.6 um, 36 full-size
  ring dummies and 12 decoupling units: 183,000 um2 against 174,800 um2 (recommended per chip).
  Fix: half-width ring dummies (19.3 um deep; the outer units keep a full MIM edge 2 um away):
  154,700 um2. Open: that is 88% of the chip's figure for sc1 alone, before sc2 is drawn.
- **C1 units beside the DAC's streets all in BN.** Cause: the streets between columns 3|4 and 5|6
  leave the units beside them without a close neighbour on one side, and the old row order put BN
  in all four places: a P/N difference of the B input capacitors. Fix: row 3 = AP AN BN BP D1P D1N
  BN BP AN AP, so BP and BN have two units each there (the A capacitors none: an A/B difference
  only images the input at fs/2).
- **Wider gaps around Cd1 moved the plates' fringe to the substrate.** Tried: 9 um instead of 2 um
  between columns 4|5 and between rows 2|3 and 4|5 (beyond the extraction's 8 um side halo):
  dap-dan 2.8 -> 0.3 fF and dap-VGN/OUTN 2.6 -> 0 fF, but dap-VSS 20.0 -> 24.4 fF; net -1.0 fF of
  48 fF (plates1, tt), for an irregular array. Reverted to 2 um.
- **A plate-load bench that drives the plates through their switches counts the switches'
  channels.** Cause: with a reference switch on, the REFP current carries Cox W L of that switch
  (~40 fF for the 14.4/0.35 TG half) and misses the plate's own coupling to REFP. Fix
  (benches/plates1.sp): the plate floats with its four switches off (junctions and overlaps count,
  no channel) and its partner is driven through Cd1 twice, through REFN and at AC ground with REFN
  driven: C_load = Cd (1 / (k1 - k0) - 1), free of the plate's coupling to REFN.
- **DAC plate loads 47.9 / 48.3 fF (P / N) against the 15 fF budget (M2): unmet.** Run:
  `signoff sim signoff/sc1.toml plates1 --corner tt` on the redrawn sc1 (switches beside Cd1, plate
  wires ~37 um, 4.4e-6 fF plate difference). Split for dap (tt; extraction of the layout with the
  switches, then also the plate wires, then also the tabs left out): Cd1's own plates 22.4 fF (M5
  bottom plate to substrate 13.9, TopMetal1 plate edges 3.2, neighbouring units' plates 5.3), tabs
  1.1, plate wires 2.1, switch layout 3.9 (drain pads and stubs ~0.5, the PCells' strip-to-strip
  coupling ~3.4), switch models 18.3 (junctions, overlaps, off charges; 20.9 on the schematic's
  areas). Cause: the switches (1.8x wider for M5) and the MIM units carry ~22 fF each; the wiring is
  ~4 fF, what layout can still move. Open: smaller DAC switches within the R_on budget, or the gain
  error and mismatch of ~48 fF taken into the model and rows.
- **DAC plate load, attempt 3: the DAC's switches 0.75x narrower (REFP TG, REFN, VG).** Run (a
  copy, schematic, 2026-12-24): `signoff sim signoff/sdm.toml plates1 --corner tt --schematic`:
  plate load 20.84 -> 15.63 fF (the switches' models; the extracted plates add Cd1's own ~22 fF
  and ~4 fF of wiring, so ~43 fF drawn); `switches` at slow/-40 C: R_on REFP 414 ohm and VG
  252 ohm at full width, so tau_dac = 666 ohm x 4.5 pF = 3.0 ns becomes 4.0 ns at 0.75x, the
  4 ns limit with no margin. Not kept. Cause of the miss: Cd1's MIM bottom plate (Metal5 to
  substrate, ~14 fF for one 38.6 um unit on each plate, an anti-parallel pair) and the
  neighbouring units' plates already carry ~22 fF a plate, over the 15 fF budget before any
  switch; the budget was written for the 28.8 um units. Three attempts (redraw, wider gaps,
  narrower switches) leave it out of reach with Cd1 = 4.5 pF in MIM; the ~48 fF stays pending,
  and the model carries each plate's extracted load (its gain error shows in dc's model_err_fs).

## ota1, ota2, bias (cells/ota1.spice, ota2.spice, bias.spice; benches ota_ac, ota1_offset, startup)

- **bias: reference current 2x too high.** Run: build/dev op check, tt: 21.5 uA with 2 x 200 um of
  rsil (w = 0.5 um). Cause: MN2 (K = 4) works in moderate inversion, so dVgs was 124 mV, not the
  ~50 mV of weak inversion. Fix: 2 x 350 um: 9.8 uA at tt (startup bench), 9.2 uA slow/-40 C,
  9.8 uA slow/125 C, 16 uA fast (op check, before the last VCASN/VCASP trims).
- **ota1 first cut: A0 = 43 dB at tt (ota_ac).** Cause: NMOS bottom sources (W/L = 10, 100 uA) and
  PMOS top sources (W/L = 20, 50 uA) in triode: Vdsat 0.21-0.23 V against 0.18-0.19 V of Vds.
  Fix: W/L = 40 on both (Vdsat 0.15-0.18 V), VCASN/VCASP moved for ~0.2-0.25 V across them.
- **ota1: A0 = 59 dB at tt with every device saturated.** Cause: the kit's NMOS has a low Early
  voltage: gm/gds 20 (L = 0.5 um) to 34 (L = 4 um) at Vds = 0.3 V, tt (device sweep), so the NMOS
  side of the folded cascode held Rout to ~2 Mohm. Fix: gain-boosted NMOS cascodes (one PMOS-input
  boost amplifier a side holding the folding node at the replica's NB2), PMOS mirrors and NMOS
  bottoms at L = 2 um.
- **Boost amplifier input pair in triode** (Vsd 0.125 V, Vdsat 0.156 V). Cause: with its pair in
  moderate inversion, Vsg(aux) ~ Vgs(NMOS cascode), which leaves it no Vsd. Fix: aux pair
  W/L = 0.5 (Vsg ~0.69 V at tt).
- **A0 below the 70 dB target at slow/125 C: attempt 1.** ota_ac: ota1 69.1 dB tt, 70.6 dB slow,
  65.6 dB slow/125 C, 63.9 dB fast; ota2 68.6 / 70.4 / 64.2 / 62.5 dB. Cause: the strong-inversion
  boost pair gives only ~12x of boost, and the PMOS side stops at ~9 Mohm. Open: a stronger boost
  amplifier (folded or cascoded load) or boosted PMOS cascodes, within the 250 uA budget.
- **ota_ac: CMFB DC path too weak.** A 1 Gohm path to the CMFB steady state left CMFB 55 mV off
  (leakage of the off CMFB switches). Fix: 10 Mohm (its pole stays below 20 kHz).
- **A0 below the 70 dB target at slow/125 C: attempt 2 (issue 5, L3/L4/L7).** Cause: the boost
  amplifier's input sat at the edge of saturation (aux gain ~12), the NMOS cascode's gm/gds ~16 and
  the bottom source's ~20. Fix: bottom sources and the top sources at L = 4 um, cascodes 60u/1u
  (NMOS) and 120u/1.5u (PMOS), boost amplifier 3u/4u inputs with 4u/4u mirrors, replica to match.
  ota_ac at slow/125 C: 71.8 dB balanced (was 65.6). At 0.4 V differential output it is 53.6 dB
  (about 67 dB at 0.2 V, 60 dB at 0.3 V): the PMOS top source and cascode need ~0.40 V at
  1.14 V/125 C, so the output tops out near VOCM + 0.13 V. Open (pending): lower-Vdsat PMOS,
  another output stage, or less X1 swing. The settling row is met without it (L3).
- **Boost amplifiers dominated OTA1's noise (L7).** gm ~10 uS working into a 49 uS folding node.
  Fix: the resizing above; the OTA's share at fast/125 C went from 83.5 to 86.7 dB (noise1, an
  estimate). An 8u/8u boost mirror slowed the step at slow/125 C (-0.63% at 150 ns against -0.33%
  in a private step test): 4u/4u kept. A first read-out of the summing node to 10 GHz (75 dB) was
  the wrong quantity; the bench now reads the charge left on the capacitors.
- **The gain re-sizing broke settling; returned.** Run: settling at slow with the re-sized ota1
  (sc1 extracted): 0.086% at -40 C but 1.28% at 125 C (X1 read down to 0.11 V), against 0.067%
  before. Cause: not found in the time left (the larger L = 4 um sources and 1.5 um cascodes add
  capacitance on the folding and output nodes; the boost loop's doublet is the first suspect).
  Fix for now: ota1 returned to its earlier sizes (settling 0.010% / 0.089%; loop1 at fast A0
  60.8 dB, PM 89.4 deg, with the mended bench); ota2 keeps its re-sizing. The re-sized ota1 was
  not committed (its sizes are in the entry above); the A0 and L7 rows stay pending.
- **Thermal SNR short of 86 dB at fast/125 C (L7), attempt 1.** noise1 (estimate): input branch
  88.15 dB, DAC 90.73 dB, OTA 86.73 dB, total 83.47 dB. Cause: the input branch and DAC alone cap
  the total at 86.2 dB with C1 = 5 pF; reaching 86 dB needs about 1.8x the capacitors (C1 ~9 pF,
  Cd1 and Cf1 in proportion) and an OTA share lowered alike (more gm1, more current). Open
  (pending): a re-sizing of sc1 (drawn) and ota1 within the supply budget.
- **Top source at L = 4 um mirrored 3% more than its 2 um diode.** The CMFB then held the output
  common mode 17 mV high. Fix: top sources 154 um wide (was 160).
- **Loop benches: the -35 mV output differential was the bench's doing (L4).** Leakage of the off
  switches into the summing nodes flowed through the 10 Mohm DC paths (1 Mohm: -3.6 mV, so it
  scales with the path). Fix: a DC trim source (vdfx) cancels it; the modulator has no such path.
  The 10 Mohm paths also loaded the outputs at 1 kHz (ota2's A0 read 14 dB low at tt): each path
  now has an ideal 1 MH in series (a bench element). Occasional failed operating points at
  slow/-40 C (gmin and source stepping) landed off DC; the L4 check caught them (28 mV CM, 48 mV
  DM); the trim now repeats up to 7 steps. In ngspice, quoted vector names holding `$var` inside a
  `foreach` nested in a `while` silently read 0: written out line by line.

- **OTA1's flicker never counted (design review M1); the chopper.** Run: the new noise_band bench
  (model/noise_band.py, schematic, `signoff sim signoff/sdm.toml noise_band --corner C
  --schematic`, 2026-12-24). Unchopped, the first integrator's in-band flicker referred to the input
  reads 20 to 23.5 uV (SNR 76 to 78 dB with the white part); the review's 75.4 dB at tt was for the
  first, smaller design. Fix: ota1 chopped at the phase rate (cells/ota1.spice): at its inputs
  (break before make) and at the folding nodes and the top sources' drains (make before break, so
  the sinks' current always has a path), with CHA = PH1, CHB = PH2 in int1.
- **Chopper at the folding nodes left the boost amplifiers' flicker in the band.** Run: noise_band
  at fast/125 C, first chopped OTA (boost amplifiers sensing the cascodes' sources, after the
  chopper): flicker after chopping 12.0 uV, 64% of the in-band noise from the boost amplifiers'
  eight devices, SNR 81.2 dB. Cause: their noise sets the folding node's voltage, and the sinks'
  gds (~120 uS at fast/125 C, the kit's low Early voltage) turns it into a current after the
  chopper. Tried: 8u/8u aux devices (5.9 uV, 83.7 dB); sinks at L = 4 um (worse, 82.7 dB: F fell
  toward triode). Fix: the boost amplifiers sense F1/F2 before the folding-node chopper and reach
  the cascode gates through a fourth chopper (TGs, break before make): 0.39 uV after chopping,
  chop residue 0.03%, SNR 85.0 dB at fast/125 C, white-limited.
- **Boost amplifiers' thermal noise against settling.** Run: noise1 and the settling deck's 2 MHz
  run at slow/125 C (a private copy that reads X1 at the phase ends). The boost amplifiers were
  58-65% of OTA1's thermal share (their noise reaches the output through the folding nodes'
  capacitance over the boost loop's bandwidth). A 0.94 pF capacitor on each cascode gate cut the
  OTA's share from 125 to 80 uV but slowed the boost loop to ~3 MHz: X1 overshot and crept back over
  30-50 ns, 0.4 mV left at the phase end and settling 0.86% (row: 0.1%); without the capacitor,
  with 8u/8u aux devices, the boost loop rang (9 mV tails). Kept: aux inputs 2u/2u at 5 uA a device,
  mirrors 1u/4u (low gm, so they add little noise), 0.16 pF on each gate: 0.005 mV left at the
  phase end, white 98.6 uV a sample at fast/125 C (85.1 dB). No boost at all read 93 uV and settled
  as well, but A0 fell to 46-51 dB balanced (36-38 dB at full swing), and loop1's operating-point
  check needs a0_dm_db >= 60 dB (design review L4): the boost stays.
- **The bias block's VCASN let the folding nodes range over 0.15..0.33 V across the corners.** Run:
  ota_ac at tt, slow, fast and slow/125 C with node voltages printed. At fast/125 C the NMOS
  cascodes went into triode at the low output (full-swing A0 36 dB with no boost). Fix: ota1 makes
  its own cascode-gate voltages from weak diodes (XMDN 0.3u/0.7u, XMDP 3.15u/1.5u at 10 uA), tuned
  by ota_ac so that F1/F2 sit at 0.20..0.25 V and the top sources have ~0.2 V at every corner; a
  VCP diode of 3.5u/1u left the top sources at 0.13..0.16 V (triode, A0 ~60 dB) and 2.8u/1u at
  0.27 V (the cascodes starved at full swing); ota1's VCASN and VCASP ports went.
- **A0 below the 70 dB target at slow/125 C at full swing: attempt 3 (issue 11).** ota_ac,
  schematic, with the chopped 1.8x ota1: balanced 68.9 / 70.7 / 63.9 / 65.2 dB and at 0.4 V
  differential 64.3 / 68.3 / 53.2 / 52.2 dB at tt / slow / fast / slow 125 C (the PMOS cascode at
  L = 1.5 um, +0.6 dB at fast over 1 um). Cause: the kit's low Early voltage and ~0.37 V for each
  two-device stack at 1.14 V; the gain boost is held to ~2x the main loop's crossover by settling and
  noise (previous entries). Open: pending (ota1_a0_70db); the model carries the gain against swing.
- **Thermal SNR short of 86 dB at fast/125 C (L7), attempt 2.** noise1 (estimate, schematic): input
  branch 90.8 dB, DAC 93.5 dB, OTA 88.4 dB, total 85.65 dB after the 1.8x capacitors and the 1.8x,
  chopped, quieter ota1 (attempt 1: 81.6 dB). Open: pending with that figure; noise_band, which also
  counts the bias block and sc2's switches, reads 85.1 dB of white at fast/125 C.
- **ota1 layout after the chopper netlist: `make layout` stopped ("ports with no device").**
  Cause: layout/ota1_part.py's rows still held the first netlist's devices; the new ports (CHA..
  CHB_B) had no device placed, and a device left out of the rows would only have shown in LVS.
  Fix: rows for the four choppers (each one group: every switch in four units, the two states
  interleaved, the second half mirrored with the sides swapped), the cascode-gate bias and the
  boost mirrors; the script now stops unless every MOS of the netlist is drawn whole.
- **ota1 layout, first cut: the two sides' nets saw the clocks unequally.** Extracted (tt): GB
  coupled 7.8 fF more to CHA than GA, F2 4.1 fF more to CHB_B than F1, B1 1.0 fF more to CHA,
  AT2 3.0 fF more to CHB. Cause: switch units all drawn one way round (gate contact left), so a
  translated group is no mirror; a side's Metal3 track laid beside a clock's track, and long Metal4
  trunks beside clock trunks. Fix: the mirrored half's units drawn flipped; tracks from the row up:
  clocks, supply, the sides nested, a second supply track as a shield; each side's trunk pair
  flanked by quiet trunks, moving nets 6 um off, the clocks' trunks left of the rows. Every
  side-to-clock difference is now under 0.05 fF but G1/G2's (0.23 fF, CHA_B).
- **ota1 layout: nested tracks left the upper side's climbs longer.** F1/F2 differed 11 fF
  (GA-F1 against GB-F2 3.1 fF): each climb of the upper side is longer by the nest's height. Fix:
  every climb of a side reaches its partner's track height (as in sc1's plates): F1/F2 2.4 fF, GA/GB
  0.4 fF, G1/G2 0.6 fF of ~50-135 fF. Chopped residual offset on the extracted netlist, no mismatch
  (`signoff sim signoff/ota1.toml ota1_offset --corner tt --at chop=1 --samples 0`): 0.079 mV
  before this and the trunk flanks, 0.018 mV after (schematic: 0).
- **ota1 layout: 45,500 um2 at the first cut.** Cause: the new devices appended to the old rows
  made them 58 to 168 um wide, and the capacitor column stands right of the widest. Fix: rows
  rebalanced (boost chopper beside the CMFB switches, top chopper with the top sources, the top
  sources in three rows): 37,095 um2 (171 x 217 um, the clocks' trunks included).

## clkgen, dacdrv, comparator (cells/clkgen.spice, dacdrv.spice, comparator.spice; benches comparator, timing)

- **Comparator stuck at its first decision (hysteresis).** Run: first `timing` at tt, +-1 mV per
  side: Q never moved, outp fell at every STROBE whatever the sign. Cause: a NAND SR latch sat
  directly on the StrongARM outputs; the NAND input whose NMOS stack conducts (set by the latch's
  state) loads its output more, so the side that lost last time is slower again: several mV of
  state-dependent offset. Fix: an inv_1 on each output (same load whatever the latch holds) and a
  NOR SR latch after them; `comparator` then gives q_ok = 1 at tt, slow and fast.
- **A failed meas voids the run.** Cause: with the input changing sign every sample, phase 1 always
  gets one bit and phase 2 the other, so two of DP1/DN1/DP2/DN2 never rise and their `meas` failed;
  signoff voids a run on a failed meas that later lines use. Fix: crossings found from the saved
  vectors (first crossing after a time, 1 s when none), no meas except averages.
- **Operating point failed at slow (comparator bench).** Gmin and source stepping failed with the
  cross-coupled latches and the clock loop. Fix: supplies ramp from 0 in 20 ns and `tran ... uic`;
  the latches settle from the ramp and the flip-flop is cleared by RST_N (low until 100 ns).
- **Non-overlap gap 3.07 ns at tt.** Two long-L gap stages per phase left no margin to the >= 3 ns
  at fast. Fix: four stages: 4.07 ns tt, 4.37 fast, 4.22 slow, 6.02 slow/125 C (`timing`).
- **DCLK after the next phase's start.** Eight kit delay cells put DCLK 3.3 ns after the phase fall
  (tt), Q after the next phase rose, so the R11 gate held the DAC lines ~1 ns into the phase.
  Cause: delay sized before the comparator was measured (1 mV decision 1.0 ns at slow). Fix: four
  cells: DCLK 1.9 ns (tt), 2.3 ns (slow), 1.8 ns (fast) after the fall, inside the gap.
- **DAC lines fall after their phase (unmet, strictly).** Kit NAND + inverter decode: lines fell
  up to 0.85 ns after PHx (tt). Custom high-threshold first gates (wide PMOS on PHx, weak series
  NMOS) and stronger drivers: 0.21 ns (tt), 0.30 (slow), 0.14 (fast), 0.29 (slow/125 C) after PHx
  at VDDD/2, still inside the >= 4 ns gap (no overlap with the other phase). Cause: PHx's own edge
  through 1.5 pF, plus one gate. Not yet fixed: needs a faster PHx edge from clkgen or an early
  copy of the phase at dacdrv's port.
- **Slow bench runs.** `tran 20p 2.1u` took 6 min 45 s; with `tran 0.1n` (edges still resolved by
  the truncation-error control) the same bench takes ~2.3 min.
- **Slim clkgen/dacdrv (task D), first cut: gap 2.42 ns, PHxE lead 1.16 ns at tt.** Run:
  `timing` tt with one long-L stage (l = 1 um) into 37.5 fF for the lead and for D1, and a
  0.5 um DCLK pull-down in the phase latch. Cause: each stage was sized at ~1.5 ns from the old
  0.45 ns-per-stage figure, but the fixed part of the delay is small. Fix: l = 2 um in both slow
  stages and l = 1 um on the latch pull-down: gap 3.70 / 4.29 / 3.77 / 6.15 ns, lead 2.09 / 2.44 /
  2.20 / 3.71 ns (tt / slow / fast / slow 125 C).
- **Slim dacdrv: lines opened 0.66 ns after their phase (tt).** Cause: W = NAND(DP1_B, DP2_B) put
  W_B three gates behind PHx, and the true lines hung off the heavy _B lines through kit inverters.
  Fix: W_B from an OAI21 with a high threshold on PH1/PH2, skewed (strong-NMOS) true-line
  inverters, weaker NAND pull-downs: 0.33 ns (tt), 0.25 (fast), 0.43 (slow), 0.45 (slow 125 C).
  A light predriver for PHx's inv_16 (instead of driving it from PHx_B) did not help (0.32 ns tt)
  and cost 0.2 ns of gap: reverted. The slow-corner lag stays open (above the ~0.3 ns aim).

## Whole modulator, integration and benches (top/, benches/dc, supply, settling, loop1, loop2)

- **Whole-modulator transients stopped with 'timestep too small' (trouble reported at vdda).**
  Runs: dc at tt and settling at tt and slow, first with `.ic` and an operating point, then from a
  supply ramp with `uic`. The reported node moved to whichever supply was left shared when blocks
  were fed from separate sources, so it does not name the cause; snapshots at each stop showed the
  clock generator's slow stage and DCLK starting to move, and kit flip-flop and NOR stack nodes up
  to 0.25 V beyond the rails. Not cured: 1 nF board decoupling at the supply pins, looser and
  tighter tolerances (reltol 1e-4 to 5e-3, abstol, vntol, chgtol, trtol), gmin, KLU, pivoting,
  trapezoidal integration, MOS gate capacitors in place of the clock generator's MIM delay caps,
  and the slimmer clkgen/dacdrv each moved the stop but did not remove it. Fix that ran the whole
  72 us at tt: first-order (backward-Euler) integration, `method=gear maxord=1`, then kept in
  signoff/sdm.toml's [spice] options (replaced on 2026-12-23: next entry), but the whole run of
  signoff (run A, 2026-12-22) showed it is not enough: 4 of 5 inputs at tt and the slow corner
  still stopped (at 2.4 to 25.9 us, most 1.5 to 6 ns after a clock edge: DCLK rising, or the DAC
  switches closing). Further diagnostics,
  each on a copy of a failing deck, none a change to the product: a smooth behavioural comparator in
  place of the StrongARM and SR latch (stopped at 1.4 us); every block on its own ideal supply (the
  report moved to the bench's vddd, which feeds only the bench's drivers); ideal capacitors in
  place of cap_cmim (stopped at 12.9 us; an earlier attempt at this that seemed to pass had not run
  at all, a parameter mismatch, and is void); ideal resistors in place of the bias block's rsil
  (stopped at 1.9 us); OTAs without their gain-boost amplifiers, cascode gates on VCASN (stopped
  at 1.4 us); cshunt 1e-16 and 1e-15, bypass=0, a 1 ns maximum step. The stops are the same at
  each rerun of the same deck (ngspice is deterministic here), so CI reproduces them. Bisection on the slow deck (stops at 2.35 us), 12 us each: a behavioural
  dacdrv stopped at 0.85 us; ideal clock phases in place of clkgen ran through; clkgen with only
  DCLK replaced by an ideal pulse (its own DCLK stage left unloaded) ran through; DCLK buffered by
  two more kit inverters stopped at 1.35 us. So the stops follow clkgen's self-timed DCLK (the
  loop STROBE -> slow stage -> DCLK -> phase latch -> PHx -> STROBE) and what it drives, not the
  sharpness of its edge. The cause inside the circuit was not found then; convert_tt, dc_quarter
  and settling stayed in signoff/pending for it (the next entry has what was found and what holds).
- **Whole-modulator stops: what happens at one, and the setting that ran the whole set (design
  review L2).** Each attempt below is the 15 dc decks that `signoff run` makes (tt, slow, fast at
  -0.5, -0.25, 0, +0.25, +0.5 FS: the seven of L2 and the eight that serve model_agreement), taken
  from `signoff sim` and run by hand, eight at once on 8 cores, one thread each (2026-12-23).
  - *At a stop.* The tt deck at +0.25 FS without the breakpoint sources stops at 2.85288 us, 2.88 ns
    after CLK falls, with a step of 2.5e-21 s. Saving every node from 2.80 us: clkgen's lead node
    `sk` was ramping through 0.45 V (the threshold of the inverter that squares it) with steps grown
    to 0.48 and 0.96 ns; the next step lands in the cascade that follows (`kd`, `kdb`, the phase
    latch, PH1_B, PH1, STROBE), Newton fails, and every retry with a step cut by 8 fails too, down
    to 2.5e-21 s. Nothing in the circuit is at an odd state there: CLK fell, the lead ramp crossed
    its threshold as on every phase, the comparator had not yet fired. No race was found.
  - *Why smaller steps do not rescue it (a reading of the simulator's source, not instrumented
    here).* ngspice's OSDI load routine evaluates each OSDI device (every PSP MOS of the kit) at the
    previous Newton solution (`CKTrhsOld`) and has no predictor; after a failed Newton attempt that
    vector holds the failed iterate, not the last accepted point, while built-in devices restart
    from their predicted state. So once a step into an edge cascade fails, the retries start from
    the diverged point whatever the step: one failed Newton attempt at an edge can end the run.
    This fits what the review saw (any change of trajectory moves the stop; `itl4=100` did not
    help) and the 1e-20 s steps. The cure is to keep steps into the cascades short enough that
    Newton does not fail there.
  - *Attempt 1: `method=gear reltol=1e-4 rshunt=1e12` (order 2, default abstol) in [spice], the
    default maximum step (2 ns from `.tran 2n`), and breakpoints every 1 ns for 8 ns after each CLK
    edge (two 1 uV pulse sources into 1 Mohm in benches/sdm_env.spice, a numerical aid tied to
    nothing else).* All 15 ran through to 72.2 us. err_fs: tt 0.0024 / 0.0011 / 0 / 0.0011 / 0.0023
    at -0.5 / -0.25 / 0 / +0.25 / +0.5 FS; slow 0.0027 / 0.0015 / 0 / 0.0015 / 0.0027; fast 0.0021 /
    0.0008 / 0.0001 / 0.0011 / 0.0019. Times 2087 to 2588 s each (35 to 43 min), eight at once;
    alone, a 3.1 us piece of the tt deck runs 1.7x faster than with seven others beside it. Kept.
  - *Attempt 2, for speed: attempt 1 with `reltol=1e-3` and a 10 ns maximum step.* 1.8 to 2.2x fewer
    Newton iterations on a 3.1 us piece, but 8 of the 12 decks started stopped (two at 25 and 29 ns,
    during the supply ramp, the others at 3.1 to 43 us; tt at four of its five inputs) before the
    set was ended with 4 still running. Dropped: the looser setting is not robust.
  - *Attempt 3, the same check without the breakpoints:* the tt deck at +0.25 FS stops at 2.85 us
    (the stop above). The breakpoints are what hold attempt 1.
  - *Attempt 4: attempt 1 with the breakpoints widened to 16 ns (four sources), on issue 5's
    circuit (anti-parallel Cd1/Cwb, pin buffers, re-sized ota2), schematic core.* The clean-clone
    CI run of commit 849f59f (5057 s): fast at +0.25 FS stopped at
    58.605 us, 4.9 ns after a CLK edge (inside the 1 ns breakpoint window), step 2.5e-21 s,
    trouble reported at vdda. The five tt runs (convert_tt passed) and slow at +0.25 FS gave
    values; whether the eight runs that serve model_agreement alone ran through, the CI summary
    does not say (that row has no figure yet, so all 15 read 'no value'). So the setting that held the
    first landing's set does not hold this one: the stop moved with the circuit, as the note on
    trajectories says.
  - *Attempt 5: the setting of attempt 4 unchanged, on the circuit as it now stands, with ota1
    and sc1 from their extracted netlists (fingers joined; see the extracted-core entry below).*
    Set 1, `signoff run signoff/sdm.toml --only spec` (2026-12-23 15:18, eight at once): all 15 ran
    through to 72.2 us, 39 to 47 min each, spec check 5875 s; the clean-clone CI of commit
    47c8515 (6151 s) ran the same 15 through with the same readings, 40 to 50 min each. Kept: this is the set CI runs, and
    ngspice repeats a deck's trajectory exactly, so the clean-clone CI of the same files runs the
    same 15 trajectories. What holds is the whole set as it stands: a later change of any block
    in these decks needs the set run again.
  - *The same set once the dc bench became a command (issue 6).* model/dc_bench.py writes
    benches/dc.sp as signoff wrote it (header, netlist, the deck with its includes in place); a 3 us
    piece of the tt deck gave X1 and DOUT byte for byte as signoff's own deck did. The clean-clone
    CI run F (commit 51d7de6, 2026-12-23 22:11) ran all 15 through with the same err_fs to the last
    digit, 21 to 27 min each (eight at once), CI 3642 s. Why the runs took half the time of the
    deck bench's 40 to 50 min was not analysed (the decks agree but for comments, joined
    continuation lines and the order of subcircuit definitions; the run folder's .spiceinit is
    the project's, model/spice.py).
  The run time stays over the R4 budget (next entry).
- **Whole-modulator run time over the 4 min budget (review R4).** Run: dc at tt, +0.25 FS, 72 us:
  ~40 s of CPU per simulated us with the first clkgen/dacdrv (565 transistors, reltol 1e-4), 8 s/us
  with the slim ones at reltol 1e-3 when it ran through, and 23.6 min for the whole run with
  maxord=1. Causes: ~370 PSP transistors at ~5 us of CPU each per Newton iteration, and ~900 time
  points per us around the switching edges. Attempt 1: clkgen and dacdrv rewritten from 287 to 94
  transistors (fewer, sharper edges): 5x fewer time points, but the run did not finish at
  reltol 1e-3 (previous entry). With the setting that runs the whole set (gear order 2, reltol
  1e-4, breakpoints after each edge; previous entry but one): 35 to 43 min a run with eight at
  once. A 3.1 us piece of the tt deck (`rusage`): 5186 accepted and 1481 rejected time points,
  23231 Newton iterations, 76 s alone (3.3 ms an iteration, ~89% of it in device loading) and
  130 s with seven other runs beside it; per phase ~412 points, ~290 of them in the 20 ns after
  each clock edge and ~100 set by the 2 ns maximum step. Scaled, ~29 min alone for 72 us (an
  estimate). A 10 ns maximum step cut the iterations by 9% and reltol 1e-3 by 45%, but neither
  holds the whole set (previous entry but one). Open: listed in signoff/pending; the next cuts are
  devices (ota1 and ota2 are 61 transistors each, 32 of them CMFB switches) and edges a phase.
  Attempt 2 (design review M6, issue 11): trtol 7 through the power-up (360 ns), then
  `option trtol=50` and a 10 ns maximum step (`stop when time > 360n`, run, option, `delete all`,
  `resume`; without `delete all` the resumed run halts at once, since the stop is still set).
  Compared once, outside CI, on the extracted first integrator (chopped ota1, 1.8x sc1) at tt,
  -0.5 / +0.25 / +0.5 FS, `signoff sim signoff/sdm.toml dc --corner tt --at vin=-0.5,0.25,0.5 -j 3`
  in two copies side by side (six runs at once, 2026-12-24): plain setting err_fs 0.0020591 /
  0.0014535 / 0.0024225 and model_err_fs 0.00036337 / 0.00060562 / 0.00072674, ~19 min a run;
  the new setting 0.0019380 / 0.0014535 / 0.0024225 and 0.00024225 / 0.00060562 / 0.00072674,
  ~11 min a run (1.7x). The largest change is 0.00012 FS, inside the 0.001 FS the review asks;
  x1_peak_v moves 0.001 to 0.016 V (a peak of single samples). Then the clean-clone CI (run G,
  2026-12-24, 2714 s against ~61 min before) ran all 15 with it: 13 went through (err_fs 0.00024
  to 0.0027), but fast at -0.25 FS stopped at 39.105 us and fast at 0 FS at 26.605 us ('timestep
  too small', trouble at vdda, the stop of design review L2), so convert_corners and
  model_agreement had no value there and the sign-off failed. Not adopted: benches/dc.sp is back
  on the plain setting (trtol 7 throughout, no maximum step given), whose 15 runs went through in
  run F and set 1; R4 stays pending. A next try would need the edge cascades' steps held as the
  breakpoints hold them at trtol 7, or a looser trtol only in the tails between edges.
- **Settling bench switched the DAC bit inside the ending phase (design review L3).** Run:
  settling at slow: 0.27% (-40 C) and 0.44% (125 C) against 0.1%. Cause: the bench's bit came from a
  pulse 2 ns after each CLK edge, but the phase ends a lead after CLK, so dacdrv swapped the DAC
  plates while the phase was still on. Fix: the bit from a kit flip-flop (sg13g2_dfrbp_1) clocked
  by clkgen's DCLK, D from a source that changes mid-phase. Then (schematic, `signoff sim` of
  2026-12-23): 0.016% at slow/-40 C. At slow/125 C that deck first stopped with 'timestep too
  small' at 7.609 us of the 10x slower run, 9 ns after a clock edge (10 ns steps, no breakpoints);
  with breakpoints every 1 ns for 16 ns after each edge (as the dc bench, widened from 8 ns) it
  ran through: 0.092%.
- **Settling bench compared absolute X1 between the two runs.** Run: settling, slow/125 C:
  6.2% "error", with the per-phase steps of the two runs equal within 1.4 mV. Cause: each run starts
  from its own power-up, and the integrator keeps the offset of its state; the fast and slow runs
  also drift apart slowly. Fix: compare each phase's step (X1 at a phase end less X1 at the
  previous end) between the runs.
- **Loop benches lost the operating point at fast/125 C.** Run: loop1 and loop2 at fast: output
  common mode 0.42 V, A0 15.6 dB. Cause: 1 Gohm DC paths against the off switches' leakage at 125 C;
  the vfix estimate assumed no leakage. Fix: 10 Mohm paths and a second operating point that
  corrects vfix by the remaining output common-mode error; output CM then within 0.2 mV of VOCM
  at every corner.
- **Whole-modulator runs on the extracted first integrator: too slow for CI, and a larger error
  (issue 5).** Run: a clean-clone `.ci/run` of 2026-12-23 with ota1 and sc1 given their layout
  keys in signoff/sdm.toml: the dc runs took 55 and 56 min each, eight at once (against 39 to 46 min
  on the schematic, and the bench's 60 min limit); the run was stopped at 13:08 with 6 of 15 runs
  not started, as CI could not finish in its 120 min. The two that finished read err_fs 0.0102 (tt)
  and 0.0111 (fast) at +0.25 FS, against 0.0002 to 0.0011 on the schematic (still within 0.02).
  - *Run time, cause and fix.* Magic writes every finger as its own device: the extracted ota1 has
    189 PSP instances (24 of them shorted dummies) for the schematic's 61, sc1 64 for 34, and
    ngspice's time goes mostly into evaluating PSP instances. Fix: tools/pex_merge.py joins each
    device's fingers into one multi-finger device (ng, total w, Magic's junction totals on each
    net; shorted dummies dropped), every extracted capacitor kept, and signoff/*.toml simulate
    that netlist (`extracted` key). The 15 dc runs of `signoff run signoff/sdm.toml --only spec`
    (set 1, 2026-12-23 15:18, eight at once; all 15 ran through, the spec check 5875 s): 39 to 47 min each against 55 to 56 unmerged and 39
    to 46 on the schematic; the same readings as the unmerged netlist (0.0102 at tt, 0.0111 at
    fast, +0.25 FS).
  - *The larger error, cause.* It is a gain error: tt reads -0.4809 at -0.5 FS and -0.2406 at
    -0.25 FS (3.8% low), slow 0.2406 at +0.25 FS. The floating DAC capacitor's plate a takes a
    reference in one phase and the summing node in the next (plate b the other way), so whatever
    capacitance a plate has to VSS is charged to REFP or REFN and then emptied into the summing
    node: the DAC gives Cd1 (Y(n-1) + Y(n-2)) + Cp Y(n-2) (the plate that arrives was charged for
    the older bit; model/sdm.sv carries it so), a weight (2 Cd1 + Cp) / (2 Cd1) at DC. In the
    extraction each DAC plate net (dap, dbp, dan, dbn) carries 167 to 170 fF to VSS, most of it
    the VSS shield tracks that layout/int1.py runs beside every plate track (1.2 um pitch) so that
    both plates of a branch couple alike (L1). Cp = 167 fF on 2 x 2.5 pF gives 3.3%, with switch
    junctions on top: the 3.8% measured. The plates stay equal (plate_diff 0.069 fF), so no
    quantization noise folds; but the DAC gain is off by ~4%: set 1 reads err_fs 0.0191 / 0.0094 /
    0.0004 / 0.0103 / 0.01999 at tt (-0.5 to +0.5 FS), so convert_tt is met with no margin, and
    0.0208 and 0.0219 at fast, -0.5 and +0.5 FS (runs that no err_fs row judges). The input capacitors do not show it: their right plates go from VCM to a
    summing node at about the same voltage, and their left plates' charges cancel between the P
    and N sides when the left plates are shorted. Fix, not made yet (pending row sc1_dac_plate_wiring): less
    capacitance on the plate tracks (wider shield spacing, shorter tracks), or the plates'
    parasitic counted into Cd1's ratio.

- **Settling on the schematics without wire loads.** Run: settling at slow with ota1 and sc1 as
  schematics after their `cparasitic` lines were dropped for LVS: 0.0136% (-40 C) and 0.108%
  (125 C) against 0.1%; with both extracted, 0.027% / 0.084%. Cause: not analysed (the
  schematic now lacks the summing-node and output capacitance that shapes the step). Open: pending
  until the extracted core runs in the sign-off.

- **Settling bench: the two runs stepped over different X1 levels.** Run: settling at slow/125 C
  with the chopped 1.8x ota1 (schematic): 1.29%, while X1 at the 2 MHz run's phase ends had
  settled to 0.005 mV. Cause: the 10x slower run started from its own power-up and sat at X1 =
  0.27..0.57 V differential, beyond R1's 0.4 V, where the OTA's gain is ~40 dB: its +0.2 V steps
  fell 1.3% short for that alone (the first design's run sat at 0.28..0.59 V too). Tried: a bench
  comparator on X1 for the run-in's bit (bang-bang): 0.018% at slow/125 C, but a ternary, then a
  tanh of X1 into the flip-flop's D, stopped runs with 'timestep too small' (an edge at any time in
  the 10 ns-step run). Fix: both runs share the power-up and 16 phases of run-in at 2 MHz, then one
  goes on at 2 MHz and the other at 200 kHz (each stimulus a 2 MHz source joined to a {tclk} one at
  an instant where both are level): 0.0079% at slow/125 C and 0.0018% at -40 C (schematic), X1 over
  -0.18..+0.12 V in both runs. The slow run is 37 us now (was 72.8 us). The mended bench still sees
  a real tail: the ota1 with 0.94 pF on its cascode gates (the slow boost loop above) reads 0.26% at
  slow/125 C.
- **What the chopper costs in settling (issue 11, part 2).** Run: the mended settling bench at slow,
  schematic, once with int1 as built and once with the chopper held in state A (the
  fault_chopper_tied patch applied to a copy): 0.0079% and 0.0075% at 125 C, 0.0018% and 0.0019%
  at -40 C. The OTA's output does not flip (the signal passes two choppers), so the chopper costs
  ~0.0005% of a full-scale step; its switches' R_on adds ~8 mV of drop at the folding nodes and
  ~9 mV at the top sources (of the headroom the full-swing gain needs).

## Real-number model and decimator (model/sdm.sv, model/blocks.py, rtl/sinc3.sv)

- **The model fault read as an error, not a fail (CI run G, 2026-12-24).** fault_circuit_model
  (sc2's Cwb from whole units: wb 0.25 for 0.125) must fail the sndr row. Cause: benches/slew.sp
  checked each step against the loop's equation with the architecture's coefficients, so X2's
  doubled DAC step missed it, the bench printed no rate and the model bench stopped: 'no value'
  at all six points, which signoff does not count as the row failing. Fix: the equation takes the
  built coefficients as .params (model/blocks.py's slew_coefficients, from the netlist's
  capacitors; tests/test_blocks.py), so the slew is read and the model's SNDR carries the slip:
  67.2 to 68.2 dB in run H (caught). The nominal circuit's rates are unchanged to the last digit
  (tt, -40 C: 12.55 and 25.34 V/us, both ways).
- **noise1 on the extracted first integrator.** Run: `signoff sim signoff/sdm.toml noise1 --corner
  fast` (extracted ota1 and sc1): voided in 10 s. Cause: its split sums each device's noise by the
  schematic's instance names, which the extraction renumbers. Fix: a parameter split (default 1);
  with split = 0 the deck prints only the total of the read-out less the bench's own 10 Mohm paths
  (names of the deck's, not of a cell's), which the model's block simulation uses: 146 uV a
  sample at fast/125 C extracted, against 164 uV with the split's sum on the schematic (the
  total also counts the bias block and sc2's switches, which the split leaves out).
- **meas lines not read as figures.** Seen in the first composed dc deck's log (3 us piece):
  ngspice writes `x1_peak_v = 2.338041e-01 at= 2.107523e-06`, which the figure pattern of
  model/spice.py refused, so the dc command would have voided every run after 45 min for want of
  x1_peak_v. Fix: the pattern takes a trailing `at=`/`from=`/`to=`; a test has that line.
- **A loop that loses its tone crashed the model bench.** Run: the ideal model with wb = 0.0625 or
  a2 doubled: model/spectrum.py refused the record (the strongest in-band bin was an idle tone,
  not the signal's), so a broken circuit would stop the bench instead of reading a low SNDR, and a
  planted fault would be a crash, not a catch. Fix: `strongest=False` takes the signal at its
  known bin (test: a tone beside a spur 20 dB stronger reads -20 dB).
- **A model fault that does not move a row.** Tried on the ideal model: OTA2's DC gain must fall
  below ~30 (30 dB) before SNDR drops under 76 dB (A0_2 = 50: 78.1 dB, 30: 76.7 dB, 10: 71.5 dB), and
  OTA1's settling time constant up to 60 ns with a slow slew costs under 1 dB (incomplete linear
  settling is a gain error), so a halved tail current or a weaker cascode would not fail a model
  row. Chosen instead (fault_circuit_model): sc2's Cwb drawn from two whole 12.9 um units where two
  9.1 um half-units belong, wb 0.25 for 0.125; the model reads it from the netlist and SNDR falls
  to 67.4 to 67.7 dB at the six points of the sndr row (`signoff run --only faults`, 2026-12-23,
  stopped once the model rows had run), against 77.4 to 78.0 dB clean.
- **Model terms from simulation (design review M3): the slew bench read the transfer's feedthrough,
  not the slew.** Run: first benches/slew.sp at tt, largest |dX/dt| over a 5 ns window: 9.8e7 V/s on
  X1. Cause: at a transfer the summing node jumps and the output follows it through Cf at once,
  against the step (~0.5 V on X1 for a 0.2 V step, as fast as the switches); the OTA then slews the
  other way at ~1.4e7 V/s. Fix: the largest rate in the step's direction (1.32 to 1.42e7 V/s on
  0.1 and 0.2 V steps alike: the feedthrough makes every transfer slew). The model's settling still
  starts each step from the previous output, without that jump (noticed, not modelled).
- **Open-loop slew pattern: X2 left its range before the pattern.** Run: slew.sp at tt with eight
  phases of run-in (U = 0, bit alternating): X1 sat at +0.05 V and X2 drifted to +0.87 V; after two
  phases X1 was +0.15 V and X2 +0.37 V. Cause: the flip-flop's reset bit (-1) acts while the bias
  starts, and in open loop nothing pulls the integrators back; at slow/-40 C the OTAs come up only
  ~1 us after the ramp. No fixed six-phase pattern gives X2 a large step inside +-0.45 V from every
  start within +-0.2 V (a search on the loop's equations). Fix: five phases of run-in, then the
  deck reads X2's sign and runs again with the pattern mirrored to it (pol); from any start with
  X1 within +-0.2 V and pol X2 within 0..0.4 V the pattern gives X1 a 0.2 V step and X2 one of at
  least 0.175 V inside +-0.5 V.
- **ngspice control language: `vector(n)` is 0 .. n-1, not zeros.** Seen: slew.sp printed
  dx2_max_v = 1.0 and one step too many. Fix: `vector(2) * 0`. Also: `meas ... find v(a) - v(b)`
  is refused (bad syntax of WHEN): measure a `let` vector; a vector made before `reset` lives in
  the first run's plot (`tran1.name`).
- **One ngspice process, one mismatch sample.** Tried: `setseed N` then `reset` between comparator
  runs in one process: both read the same offset (46 uV, seed 1's). Fix: one run a seed, each with
  its own header (`.option seed=N`, the kit's `_mismatch` sections).
- **The gain table made a model record 3x to 8x slower.** Run: 65536 samples in Icarus, 12.4 s
  against 1.5 s (callgrind: ~525k instructions a sample against 136k). Cause: Icarus spends ~1.5 us
  on each function call (an automatic function's frame) and on each loop iteration, not on the
  arithmetic: a looped table integral, a Newton step with its own calls, a Gaussian function and a
  looped 1/f bank. Fix: the table's integral at each level precomputed (one lookup a call), one
  explicit step from the constant-gain answer (no derivative call), the OTA input of the settled
  output carried to the next sample, the Gaussian as a macro, the bank's seven filters written
  out: ~3.5 s a record (the ideal model's bits unchanged, byte for byte).
- **A 1/f test on four seeds read the lowest decade 1.3 dB low.** Run: the ideal model with
  flicker_k_v2 = 1e-9, DC input, decade powers of Y Vref: 183..1830 Hz -1.32 dB, 1830..18300 Hz
  -0.10 dB (four seeds); a log-domain fit of the bins read -2.1 dB (the log of an exponential
  variable is biased by -2.5 dB). Cause: ~30 bins in the lowest decade, 1.3 dB of spread a seed;
  sixteen seeds read -0.01 and +0.13 dB. Fix: the test takes band powers (no logs) over eight
  seeds, and checks the upper decade and the two-decade total within 1 dB, the slope within 2 dB a
  decade.
- **The slew bench read a rate from an integrator that did not integrate.** Run: the model bench at
  slow/-40 C (schematic, ota1 as in the tree at 04:40): sr1 = 4.9e7 V/s against 1.2e7 at the same
  corner an hour before. X1 went from 0.01 V to +0.83 V in the phase where the loop's equation
  asks -0.2 V, then rang; the rate came from a later phase's recovery. Fix: slew.sp checks each
  phase that starts and, by the equation (ideal coefficients, X2's from the X1 read), ends inside
  +-0.5 V: a step off the equation's by more than 15% + 15 mV prints the rate as 0 and counts
  slew_bad_steps, and the model bench fails with that reason. Open (the circuit's, not the
  bench's): at slow/-40 C the first integrator of that tree misses a 0.2 V step.
- **comparator_offset: 'timestep too small' with a 0.5 ns largest step.** Run: the model bench at
  slow/-40 C, seed 1, stopped at 571 ns (trouble reported at vdda). Fix: 0.2 ns (that seed reads
  -425.4 uV against -426.1 uV at 0.1 ns and -488 uV at 0.25 ns); all 16 seeds ran at slow/-40 C
  and fast/-40 C.

## The whole core drawn (issue 12), 2026-12-24

- **bias's reference resistor: LVS read 4 resistors against 1, with three unmatched nets.** Cause:
  layout/rows.py took the two outermost Metal1 pads of the rsil PCell's ten serial segments as its
  ends, but the PCell's joints also lie on Metal1 pads, so an end landed on a joint. Fix: the ends
  are the pads that no joint strap covers (checked: exactly two). Then DRC and LVS passed.
- **clkgen's kit inverters: LVS found their inputs open.** Cause: the via search grew the pin
  shape instead of shrinking it (`sized(+105, +145)`), so the vias sat beside the pins. Fix: shrunk
  by the via's enclosure. Then DRC failed V1.c1 (Metal1 endcap enclosure) at 11 pin vias near pin
  corners; fix: a via with 0.05 um of Metal1 on every side is preferred wherever one fits at the
  needed distance from the row's other climbs.
- **clkgen's slow stages coupled to the clocks.** Run: timing on the first extracted clkgen (tt):
  non-overlap 6.31 ns (5.39 to 6.32 ns after the fix; 3.32 ns on the schematic without wire loads),
  DCLK 4.2 ns after the phase fall (2.2 ns). The extraction gave the ramp node sk 12.6 fF to CLK and
  sd 8 fF to PH1, 5 fF to DCLK, 4 fF to PH1E (their tracks and Metal4 trunks beside the clock lines),
  on a 37.5 fF MIM. Fix: layout/rows.py keeps a block's slow ramps (sk, sd) next to the rows under
  the supplies' tracks, 1.4 um from any other track, and their trunks first, beside the supplies':
  sk and sd now see < 1 fF of any clock and 4.3 fF of each other; the remaining ~20 fF each (to VSS
  and VDDD, the wiring to the MIM column) keeps the gap ~2 ns longer than on the schematic, inside
  the 3 to 10 ns of architecture section 3 (row nonoverlap of signoff/clkgen.toml).
- **bias's Iref 5% low on the extracted netlist.** Run: startup on the extracted bias at tt:
  IBP1 9.31 uA against 9.8 uA on the schematic; the whole modulator's supply current read 0.506
  against 0.530 mA. Cause: the reference resistor drawn as ten 35 um serial segments a half; each
  segment's two heads add ~18 ohm (ngspice at tt: ten of 35 um 4.89 kohm, one of 350 um 4.73
  kohm). Fix: segments of 33.8 um, and the schematic writes each half as the ten segments drawn
  (LVS compares the merged length): IBP1 9.77 uA at tt, 7.53 uA at slow.
- **The first clean-clone CI of the drawn core failed on bias.toml (run I0, commit 8724bda).**
  signoff/bias.toml's start-up bench (two 1 ms supply ramps, ~6 min of one core alone) ran at low
  priority beside the whole modulator's eight transistor runs and was stopped at the default 30 min
  limit at every corner (no value; every other configuration had passed or was still running).
  Fix: `minutes = 90` on that bench; CI was restarted on the next commit.
- **Clean-clone CI run I (commit f56c4f6, with the bias fix) failed: the model bench stopped at
  fast/-40 C.** benches/comparator_offset.sp, seed 3, on the extracted comparator: 'timestep too
  small' at 371 ns (trouble at vdda) with the 0.2 ns step, so sndr, sndr_stretch and
  mismatch_drop were not measured (every other row and configuration was met or open as listed).
  Fix: a 0.1 ns step; run by hand on that run's decks: all 16 seeds at fast/-40 C and the 83 decks
  of its other five points ran through (cmp_steps_ok = 1 each). The whole CI was not rerun (no
  time left in the session).
- **sndr at fast/125 C moved from 78.30 (run H) to 77.77 (run I) and back to 78.15 dB (run J).**
  Not a failure, a sensitivity. The circuit was the same in runs I and J; only comparator_offset's
  step changed (0.2 to 0.1 ns), and with it the comparator offset the model is given (vos_cmp).
  Run by hand with run J's fast/125 C parameters (the model bench, 4 seeds, outside CI): as run
  78.15 dB; vos_cmp 0 78.43 dB; vos_cmp 40 mV 78.31 dB (not monotonic: the offset moves the idle
  tones); no noise 78.32 dB; transfer window +3 ns 78.15 dB. So the sndr row moves by about
  +-0.3 dB with the comparator-offset term alone, against a 76 dB limit.
- **Clean-clone CI run J (commit b36fbbf) did not finish:** the machine restarted about 82 min in,
  while the spec's dc transistor runs were still going (every model point had given values: sndr
  78.11 to 78.82 dB). CI was started again on the next commit (run K).
- **Clean-clone CI run K (commit a8d3d6c) did not finish either:** the machine restarted about
  25 min in (tests and layout had passed, the spec's signoff run had begun). CI was started again
  on the next commit (run L), which changes only this file.
- **Clean-clone CI run L (commit ce65046) left no result:** the machine restarted about 100 min
  after it began, and its log and build folder were gone after the restart, so whether it had
  finished is not known. CI was started again on the next commit (run M), which changes only this
  file.
- **Clean-clone CI run M (commit f6def2a) left no result either:** the machine restarted
  about 13 min after it began and its log and clone were gone. CI was started again on the next
  commit (run N), with its clone and log kept under the work tree's scratch folder (outside the
  repository) so that a restart cannot take the result with it.
- **Clean-clone CI run N (commit 28dbc83) left no result:** the machine restarted about 44 min in
  (the signoff stage had begun); the clone under the scratch folder was kept but its untracked
  build folder and the log outside it were not, so a restart keeps only what git holds. CI was
  started again on the next commit (run O) at the start of a session, so that it has the session's
  whole time to finish.
- **Clean-clone CI run O (commit fe09c52) was green but took 7152 s, 48 s inside the 120 min
  limit** (SIGNOFF PASS for sdm and six blocks, OPEN for sc2 on its pending plate_load; the spec
  stage 6243 s, the faults 808 s). Cause: the scheduling of b36fbbf (sdm with -j 20, every
  configuration at one priority). With up to ~27 simulations on 8 cores, each whole-modulator
  transient took 52 to 80 min (model part 9 to 17 min before it), against 23 to 30 min with eight
  at once in run I: the cores were busy throughout (load 15 to 30), so the extra slots bought no
  throughput and the sharing cost ~30% of CPU a run; the late transients still started 35 to 44
  min in. Only the fault stage gained (six model points at once, 808 s against run H's 1624 s with
  four faults at -j 8). Fix (design review R4, attempt 3 on scheduling): back to run I's
  scheduling, sdm at signoff's default slots and the blocks' configurations at nice 10, whose spec
  stage ended 79 min after CI's start; the bench limits of b36fbbf stay. Expected ~105 min with
  the fault stage at two model points at a time (an estimate from runs H and I); run P, next
  entry, did not bear it out.
  Tried once outside CI and not adopted: ngspice's KLU solver, ~15% faster on the dc bench but with
  other trajectories (bit patterns).
- **Clean-clone CI run P (commit 784e3a7, run I's scheduling) went over the 120 min limit.** Each
  transient took 27 to 37 min (model part 2 to 5 min before it) and the spec stage passed in 5659 s
  against run O's 6243 s, with the same table byte for byte; but with 8 slots the last transients
  started 66 min in, and the fault stage ran fault_circuit_model's six model points two at a time
  (~9 min a round), and CI was stopped at the 120 min limit (7208 s, in the fault stage's second
  round of model points; every block configuration had signed off as in run O). Run I's "79 min"
  had been no like-for-like figure: one of its model points stopped early, freeing its slots. Fix:
  run O's scheduling back (7152 s, the last green run). Analysis (R4, an estimate): 15 transistor
  runs of 27 to 37 min at about one core, their model parts ~3 min each, the model bench's six points and the fault's six (~10 min each), the blocks' seven
  configurations and the rest come to ~700 CPU-min, over 90 min of the 8 cores however packed; the
  two stages want different widths (the spec stage one slot a core, the fault stage six), and
  signoff takes one -j for both. A CI well inside the limit needs fewer CPU-minutes a transient
  (design review M6's step, tried, stopped runs) or a machine with more cores; open in
  signoff/pending.
- **Clean-clone CI run Q (commit 9105d2d, a datasheet change alone; run O's scheduling) went over
  the 120 min limit.** Every circuit, bench, model and CI command as in run O. The spec stage passed
  (22 of 22 rows, 6654 s against run O's 6243 s, the table the same as run O's row for row) and the
  block configurations ended as in run O (six SIGNOFF PASS, sc2 OPEN on its pending plate_load);
  each dc run took 59 to 85 min from its deck to its log (model part included; run O 52 to 80).
  The run was stopped by its own 7300 s time-out in the fault stage, past the 120 min limit. Cause:
  the same as run O's 48 s margin, design review R4's ~700 CPU-min on 8 cores; no fix in this
  change (open in signoff/pending).
- **ota1.toml's offset row moved.** Run O read -2.37 to 2.25 mV (30 seeds, mean
  +- 3 sigma, extracted ota1 alone) against -1.72 to 1.56 mV in run H, with ota1's drawing (GDS
  XOR-identical), its extraction and benches/ota1_offset.sp unchanged since; the whole modulator's
  ota1_offset row read -1.55 to 1.83 mV in both runs I and O. Cause: the sampled deck (seed =
  sample number) also carries the bias schematic, whose reference resistor became twenty rsil
  segments in commit 12ef699; ngspice draws each instance's mismatch from one stream in netlist
  order, so more instances ahead of ota1 change the draws its devices get. Checked by hand on run
  O's 30 decks (2026-12-25) with the bias subcircuit as before 12ef699 (two 350 um halves, Iref
  within 0.3%): -1.722 to 1.561 mV, run H's figures; sample 1 alone 0.324 mV as built, -0.092 mV
  with the old bias. Within the +-6 mV row either way.

### The comparator drawn (layout/comparator.py, signoff/comparator.toml)

- **First draw: PMOS reset gates open (LVS).** The STROBE track of channel 2 (the PMOS gates)
  had no link to channel 1's (the tail switch, labelled port). Fix: Metal4 links on STROBE.
- **First DRC: off-grid vias and small pads.** The kit cells' pin centres (e.g. 0.4675 um) put
  Via1/Via2 off the 5 nm grid; the Metal2/Metal3 pads of the outm/outp stacks were under
  0.144 um2; a nor2 B-pin jog had a Via1 corner without an endcap; the Metal4 landing left a Via2
  with no Metal2. Fix: every shape snapped to 5 nm, 0.26 x 0.56 um pads, the jog extended
  0.2 um past its via, the landing drawn with Via3 only. DRC clean since.
- **t_dec missed on the extracted netlist: every decision the same way (attempt 1).** Schematic:
  0.54 / 0.93 / 0.41 ns at tt / slow / fast, q_ok = 1. Extracted: Q stuck at 0 at all corners
  (t_dec printed as 1000 ns, 'a decision edge is missing'): the layout's systematic offset exceeds
  the 1 mV test input. Cause: the STROBE track (and its label extension on one side only) sat two
  pitches from xp and five from xn; STROBE-xp 1.32 fF against STROBE-xn 0.36 fF, STROBE-outm
  0.61 against outp 0.33 fF. Fix tried: STROBE tracks extended and linked on both sides alike,
  and a STROBE track on both edges of channels 1 and 2.
- **Attempt 2: Q stuck at 1 (the offset changed sign).** outm/outp then balanced to 0.17 fF each
  on STROBE, but xp 7.9 fF against xn 8.6 fF, outm 10.9 against outp 11.3 fF of wiring.
- **Attempt 3: xp/xn split tracks in channel 2 (one height, mirror images at the axis).** xp/xn
  balanced (8.64 / 8.69 fF) but outm 10.5 against outp 11.8 fF (outp 0.4 fF more to VDDA, outm
  0.4 fF more to VSS, and outm-xn 0.43 vs outp-xp 1.07 fF); xp still 0.8 fF to STROBE against
  xn 0.28 and 1.1 against 2.4 fF to VSS. Q stuck at 0 again at every corner. Open cause: the
  one-track-a-net channels are not mirror images: a net's Metal2 climbs cross different tracks on
  the two sides (xp's climbs cross tail and STROBE where xn's cross VSS), so each side gets its own
  couplings. Needed fix (not done, out of time): draw the half of the StrongARM and its wiring once
  and mirror it (each channel's tracks split at the axis, every side net on a half track of the
  same height as its partner's), with only the cross-couple (outm/outp to the opposite gates)
  and the input pair's common-centroid drains crossing the axis in one symmetric crossing.
- **Measured size of the fault (comparator_offset, nominal, tt, no mismatch):** schematic
  cmp_vos_v = +19 uV; extracted (attempt 3) cmp_vos_v = -17.7 mV. A systematic offset from the
  drawn wiring alone, some 18 times the 1 mV of the t_dec bench: the layout, not the circuit,
  must change (the mirrored redraw above). Fixed by attempts 4 to 7 below.
- **Attempt 4: half-tracks, one crossing track (-5.8 mV).** Side nets on half-tracks ('xp|xn':
  xp on the left, xn at the same height on the right), the nets that reach both halves (the ABBA
  pair's drains, the cross-couple) swapping half-tracks in a Z at the axis over one middle
  track. Offset -17.7 mV -> -5.8 mV. Left: tail-xp 2.58 against tail-xn 2.12 fF: the ABBA row
  had XM1's (outer) drains between two tail sources, XM2's (inner) drains beside one; and the Z
  gives one net more of the outer tracks next to the crossing.
- **Attempt 5: XM2 flipped, a crossing on two middle tracks (-205 uV).** XM2 drawn flipped, so
  each pair drain has its own source on one side and the other net's drain on the other; the
  crossing redrawn as mirror images (N1 a -> c1 at x = -0.4, along c1, c1 -> b at +0.9; N2 the
  same mirrored, along c2), which gives both nets the same outer-track cover, 3 pitches of
  Metal2 and the same Metal3; row A and row C gaps widened (1.1, 1.3 um) to keep the axis free
  of climbs. Left: xp 1.6 um more Metal3 in channel 1 (ABBA: xp's right half-track reaches the
  outer XM1, xn's left one only the inner XM2), xp-VSS 1.52 against xn-VSS 1.43 fF.
- **Attempt 6: each half-track drawn as its partner's mirror image (-174 uV).** A half-track now
  spans its own and its partner's mirrored extent; tail/VSS swapped in channel 1 and VDDA/STROBE
  in channel 2, so the crossing faces a supply, not tail or STROBE. Also found: the lower VSS
  shield of channel 0 (under INP) was never drawn (a track without a climb got no shape):
  INP-VSS 3.5 against INN-VSS 8.7 fF. Fix: every supply track drawn (now 9.25 / 8.76 fF). Left:
  the two middle tracks face different shields (xp-VSS +0.05 fF, outp-VDDA +0.04 fF).
- **Attempt 7: shields on both sides of each crossing (+15 uV; schematic +19 uV).** A VSS track
  above channel 1's crossing as below it, a VDDA track below channel 2's as above it. Extracted,
  comparator_offset nominal at tt: cmp_vos_v = +15 uV. Coupling table (build/pex): xp 8.333 /
  xn 8.313 fF total (0.24 %), outm 11.314 / outp 11.353 fF (0.34 %); STROBE-outm/outp 0.173 /
  0.173 fF, STROBE-xp/xn 0.258 / 0.257 fF, tail-xp/xn 0.780 / 0.780 fF. `signoff run
  signoff/comparator.toml -j 2`: SIGNOFF PASS; t_dec 0.777 / 1.389 / 0.574 ns at tt / slow /
  fast, q_ok = 1 at each. Mismatch (report only, 8 samples, seed 1, tt): cmp_vos_v sigma 6.05 mV,
  -9.6 to +8.1 mV: the random offset of the devices, not the drawing (design review M3).

### sc2 drawn (layout/sc2.py, signoff/sc2.toml)

- Cwb plate load, first drawing (2026-12-24): Cwb's switches in the rows with the other switches, the
  plates on Metal3 tracks and Metal4 trunks like every other net: plate_load 73 fF, plate_diff 27 fF
  (limits 15 and 2 fF). Cause: ~200 um of track and trunk a plate, and plate a and b routed unlike.
  Fix: Cwb's units face a channel C of their own at the array centre, their switches in it as two
  half rows that are 180-degree images (plate a's, plate b's), plate wiring local: plate_diff 0.13 fF,
  plate_load 18.5 fF.
- Cwb plate load, 18.5 fF: long Metal4 drops across channel C (52 um). Fix: drops on Metal5 (further
  from the substrate and the crossed tracks), the switch rows under the units' tabs (channel C 38 um):
  17.2 fF.
- Cwb tabs moved to shorten the plate tracks (P units' tabs 13.7 um apart): 19.1 fF, worse: the P and
  N bottom-plate drops then ran 1 um apart across the channel (3.2 to 3.8 fF between P and N
  plates). Fix: bottom-plate tabs of the P and N units of a column 6 um apart (CWB_TABS): 16.4 fF.
- 1.5 um more after each plate track: 17.7 fF (longer drops, and the halves less alike), undone.
- Open: plate_load 16.4 fF at slow (limit 15; 16.2 to 16.4 over the corners; P plates 15.1 to 15.2,
  N plates 16.2 to 16.4). Of it ~4.5 fF are the four switches' junctions (the schematic alone gives
  4.47 fF), so the wiring must come under ~10.5 fF a plate; it is ~11.5 to 12.4 fF extracted (about
  5.5 fF to VSS: the Metal5 bottom plate, tabs, Metal5 drops, the Metal3 track and the switches'
  climbs; 1 to 1.5 fF each to REFP, REFN, the summing node and the other side's plate).
- Plate tracks' order taken from a Python set (hash order changes from run to run): the two halves of
  channel C were sometimes drawn with the plates in different order, plate_diff 0.73 fF instead of
  0.13 fF and the loads unlike. Fix: the order written out (P plate first, then N).
- Not a layout failure but found with it: with the per-plate cparasitic stand-ins gone, the
  extracted netlist shows the same-way slip (tests/faults/sc2_cwb_same_way.patch) as only 0.1 fF of
  plate difference (0.13 -> 0.21..0.28 fF), not the ~3.8 fF the stand-ins (1.89 fF a 9.1 um bottom
  plate) gave: Magic's extraction of the drawn units puts far less of the bottom plate on the
  substrate than the header's hand estimate. The fault no longer fails i2_plate_diff.
