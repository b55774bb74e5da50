* sc1: switched-capacitor network of the first integrator of sdm (double-sampled input
* branch, fully floating bilinear DAC, feedback capacitors, reference and VCM decoupling).
* Phase 1 = PH1 high, phase 2 = PH2 high; PHxE fall ~1.5 ns before PHx (bottom-plate sampling).
* Input capacitor A samples INP-VCM in phase 1 and is transferred in phase 2 (its left plate
* shorted to the N side's, its right plate to the summing node); capacitor B does the same with
* the phases exchanged. DAC capacitor: plate a takes REFP (DP1) / REFN (DN1) in phase 1 and VGP in
* phase 2; plate b takes REFP (DP2) / REFN (DN2) in phase 2 and VGP in phase 1; the N side has
* REFP and REFN exchanged. Transfers: dX1 = (C1/Cf1) U - (Cd1/Cf1) Vref (Y(n-1)+Y(n-2)),
* C1/Cf1 = 9p/45p = a1 = 0.2, Cd1/Cf1 = 4.5p/45p = b1/2 = 0.1.
* Capacitors: all ratio-setting ones from one 2.24 pF unit (38.6 um square: 1.8x the first 28.8 um unit, so
* that the kT/C noise falls 2.55 dB, design review M5); top plate (PLUS) on the
* summing-node side, bottom plate on the driven side, except the floating DAC capacitor Cd1 (pairs).
* Switch sizes set by R_on at slow (ss, 1.14 V, -40 C) with body effect, benches/switches.sp:
*  NMOS 7.2u/0.13 at 0.3 V ~0.28 kohm; REFN NMOS 3.6u/0.13 at 0.05 V ~0.22 kohm;
*  TG N 14.4u/0.35 + P 7.2u/0.13 at 0.05..0.55 V <= ~0.5 kohm (the N half carries it at slow; the
*  0.35 um NMOS has a lower threshold than 0.13 um in this kit). Every width is 1.8x the first
*  design's, as the capacitors are, so each R_on C time constant stays where benches/switches.sp
*  put it.
* Plate parasitics (design review L1): the kit's cap_cmim model carries none. Each unit's bottom
* plate (MINUS, the Metal5 plate, which alone sees the substrate) carries, in the extraction of the
* drawn sc1 (layout/int1.py; the schematic's cparasitic loads were removed once it was drawn):
* C = 7.136 aF/um2 * (w+1.2)^2 +
* 27.527 aF/um * 4(w+1.2), from the kit's Magic extraction rules (metal5 to substrate, the
* `defaultoverlap`/`defaultsideoverlap` figures of its extract tech file) over the PCell's Metal5
* plate, which encloses the MIM by 0.6 um (Mim_c): 15.7 fF for a 38.6 um unit, 9.73 fF for 28.8 um, 2.97 fF for 12.9 um,
* 1.89 fF for 9.1 um, 2.12 fF for 9.98 um. Units whose bottom plate is VSS (decoupling) need none.
* Floating branches are anti-parallel unit pairs, so their two plates carry equal parasitics.
.subckt sc1 VDDA VSS INP INN REFP REFN VCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B

* ---- input branch, P side
* capacitor A: samples in phase 1, transfers in phase 2
XNINAP lap PH1 INP VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; TG N half 14.4u/0.35 (1.8x, as C1): ~0.48 kohm at 0.55 V slow/-40 C; with the 1 kohm source and the VCM switch tau ~16 ns on 9 pF
XPINAP lap PH1_B INP VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; TG P half 7.2u/0.13: helps above mid-rail at tt/fast; half the N width to limit injection
XMVCMAP rap PH1E VCM VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; part of the input sampling tau; early phase opens first
XMVGAP rap PH2 VGP VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; summing-node tau (R_vg + R_short/2) * 9 pF <= 4 ns, as before the 1.8x scaling
XC1AP1 rap lap cap_cmim w=38.6u l=38.6u ; C1 = 4 x 2.24 pF = 9 pF: 1.8x the first 5 pF for the thermal budget (review M5), top plate to the summing node
XC1AP2 rap lap cap_cmim w=38.6u l=38.6u ; unit, as above
XC1AP3 rap lap cap_cmim w=38.6u l=38.6u ; unit, as above
XC1AP4 rap lap cap_cmim w=38.6u l=38.6u ; unit, as above
* capacitor B: samples in phase 2, transfers in phase 1
XNINBP lbp PH2 INP VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; TG N half 14.4u/0.35 (1.8x, as C1): ~0.48 kohm at 0.55 V slow/-40 C; with the 1 kohm source and the VCM switch tau ~16 ns on 9 pF
XPINBP lbp PH2_B INP VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; TG P half 7.2u/0.13: helps above mid-rail at tt/fast; half the N width to limit injection
XMVCMBP rbp PH2E VCM VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; part of the input sampling tau; early phase opens first
XMVGBP rbp PH1 VGP VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; summing-node tau (R_vg + R_short/2) * 9 pF <= 4 ns, as before the 1.8x scaling
XC1BP1 rbp lbp cap_cmim w=38.6u l=38.6u ; C1 = 4 x 2.24 pF = 9 pF, as capacitor A
XC1BP2 rbp lbp cap_cmim w=38.6u l=38.6u ; unit, as above
XC1BP3 rbp lbp cap_cmim w=38.6u l=38.6u ; unit, as above
XC1BP4 rbp lbp cap_cmim w=38.6u l=38.6u ; unit, as above

* ---- input branch, N side
* capacitor A: samples in phase 1, transfers in phase 2
XNINAN lan PH1 INN VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; TG N half 14.4u/0.35 (1.8x, as C1): ~0.48 kohm at 0.55 V slow/-40 C; with the 1 kohm source and the VCM switch tau ~16 ns on 9 pF
XPINAN lan PH1_B INN VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; TG P half 7.2u/0.13: helps above mid-rail at tt/fast; half the N width to limit injection
XMVCMAN ran PH1E VCM VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; part of the input sampling tau; early phase opens first
XMVGAN ran PH2 VGN VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; summing-node tau (R_vg + R_short/2) * 9 pF <= 4 ns, as before the 1.8x scaling
XC1AN1 ran lan cap_cmim w=38.6u l=38.6u ; C1 = 4 x 2.24 pF = 9 pF: 1.8x the first 5 pF for the thermal budget (review M5), top plate to the summing node
XC1AN2 ran lan cap_cmim w=38.6u l=38.6u ; unit, as above
XC1AN3 ran lan cap_cmim w=38.6u l=38.6u ; unit, as above
XC1AN4 ran lan cap_cmim w=38.6u l=38.6u ; unit, as above
* capacitor B: samples in phase 2, transfers in phase 1
XNINBN lbn PH2 INN VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; TG N half 14.4u/0.35 (1.8x, as C1): ~0.48 kohm at 0.55 V slow/-40 C; with the 1 kohm source and the VCM switch tau ~16 ns on 9 pF
XPINBN lbn PH2_B INN VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; TG P half 7.2u/0.13: helps above mid-rail at tt/fast; half the N width to limit injection
XMVCMBN rbn PH2E VCM VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; part of the input sampling tau; early phase opens first
XMVGBN rbn PH1 VGN VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; summing-node tau (R_vg + R_short/2) * 9 pF <= 4 ns, as before the 1.8x scaling
XC1BN1 rbn lbn cap_cmim w=38.6u l=38.6u ; C1 = 4 x 2.24 pF = 9 pF, as capacitor A
XC1BN2 rbn lbn cap_cmim w=38.6u l=38.6u ; unit, as above
XC1BN3 rbn lbn cap_cmim w=38.6u l=38.6u ; unit, as above
XC1BN4 rbn lbn cap_cmim w=38.6u l=38.6u ; unit, as above

* ---- left-plate shorts in the transfer phase (reject the input common mode)
XMSHA lap PH2 lan VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at ~0.3 V (input common mode); in the differential transfer path with both VG switches
XMSHB lbp PH1 lbn VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at ~0.3 V (input common mode); in the differential transfer path with both VG switches

* ---- floating bilinear DAC, P side (on DP: REFP, on DN: REFN)
XNDRPAP dap DP1 REFP VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; REFP TG N half 14.4u/0.35: ~0.48 kohm at 0.55 V slow/-40 C; with the VG switch ~0.76 kohm * 4.5 pF ~3.4 ns <= 4 ns
XPDRPAP dap DP1_B REFP VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; REFP TG P half 7.2u/0.13: adds conductance at tt/fast; half the N width for injection
XMDRNAP dap DN1 REFN VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.044p ad=1.044p ps=7.78u pd=7.78u ; REFN at 0.05 V: 3.6u/0.13 gives ~0.22 kohm at slow/-40 C, well inside the 0.9 kohm path
XMDVGAP dap PH2 VGP VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; in series with the reference switch, <= 0.9 kohm
XNDRPBP dbp DP2 REFP VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; REFP TG N half 14.4u/0.35: ~0.48 kohm at 0.55 V slow/-40 C; with the VG switch ~0.76 kohm * 4.5 pF ~3.4 ns <= 4 ns
XPDRPBP dbp DP2_B REFP VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; REFP TG P half 7.2u/0.13: adds conductance at tt/fast; half the N width for injection
XMDRNBP dbp DN2 REFN VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.044p ad=1.044p ps=7.78u pd=7.78u ; REFN at 0.05 V: 3.6u/0.13 gives ~0.22 kohm at slow/-40 C, well inside the 0.9 kohm path
XMDVGBP dbp PH1 VGP VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; in series with the reference switch, <= 0.9 kohm
XCDP1 dap dbp cap_cmim w=38.6u l=38.6u ; Cd1 = 2 x 2.24 pF = 4.5 pF = b1/2 * Cf1, an anti-parallel pair with the next unit (L1)
XCDP2 dbp dap cap_cmim w=38.6u l=38.6u ; unit turned the other way: each plate carries one top and one bottom plate (design review L1)

* ---- floating bilinear DAC, N side (on DP: REFN, on DN: REFP)
XNDRPAN dan DN1 REFP VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; REFP TG N half 14.4u/0.35: ~0.48 kohm at 0.55 V slow/-40 C; with the VG switch ~0.76 kohm * 4.5 pF ~3.4 ns <= 4 ns
XPDRPAN dan DN1_B REFP VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; REFP TG P half 7.2u/0.13: adds conductance at tt/fast; half the N width for injection
XMDRNAN dan DP1 REFN VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.044p ad=1.044p ps=7.78u pd=7.78u ; REFN at 0.05 V: 3.6u/0.13 gives ~0.22 kohm at slow/-40 C, well inside the 0.9 kohm path
XMDVGAN dan PH2 VGN VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; in series with the reference switch, <= 0.9 kohm
XNDRPBN dbn DN2 REFP VSS sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u ; REFP TG N half 14.4u/0.35: ~0.48 kohm at 0.55 V slow/-40 C; with the VG switch ~0.76 kohm * 4.5 pF ~3.4 ns <= 4 ns
XPDRPBN dbn DN2_B REFP VDDA sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; REFP TG P half 7.2u/0.13: adds conductance at tt/fast; half the N width for injection
XMDRNBN dbn DP2 REFN VSS sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.044p ad=1.044p ps=7.78u pd=7.78u ; REFN at 0.05 V: 3.6u/0.13 gives ~0.22 kohm at slow/-40 C, well inside the 0.9 kohm path
XMDVGBN dbn PH1 VGN VSS sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u ; 7.2u/0.13: ~0.28 kohm at 0.3 V slow/-40 C; in series with the reference switch, <= 0.9 kohm
XCDN1 dan dbn cap_cmim w=38.6u l=38.6u ; Cd1 = 2 x 2.24 pF = 4.5 pF = b1/2 * Cf1, an anti-parallel pair with the next unit (L1)
XCDN2 dbn dan cap_cmim w=38.6u l=38.6u ; unit turned the other way: each plate carries one top and one bottom plate (design review L1)

* ---- feedback capacitors (top plate on the summing node, bottom plate driven by the OTA)
XCFP1 VGP OUTP cap_cmim w=38.6u l=38.6u ; Cf1 = 20 x 2.24 pF = 45 pF = C1/a1
XCFP2 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP3 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP4 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP5 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP6 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP7 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP8 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP9 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP10 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP11 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP12 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP13 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP14 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP15 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP16 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP17 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP18 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP19 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFP20 VGP OUTP cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN1 VGN OUTN cap_cmim w=38.6u l=38.6u ; Cf1 = 20 x 2.24 pF = 45 pF = C1/a1
XCFN2 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN3 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN4 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN5 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN6 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN7 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN8 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN9 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN10 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN11 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN12 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN13 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN14 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN15 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN16 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN17 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN18 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN19 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above
XCFN20 VGN OUTN cap_cmim w=38.6u l=38.6u ; unit, as above

* ---- on-chip decoupling: 20 pF each (60 pF <= 100 pF); 100 ohm * 20 pF = 2 ns, 0.01% in ~19 ns
XCDECREFP1 REFP VSS cap_cmim w=57.7u l=57.7u ; 4 x 5 pF = 20 pF: the DAC's ~2.3 pC a phase dips it ~0.1 V, refilled through the 100 ohm feed (tau 2 ns)
XCDECREFP2 REFP VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECREFP3 REFP VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECREFP4 REFP VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECREFN1 REFN VSS cap_cmim w=57.7u l=57.7u ; 4 x 5 pF = 20 pF: the DAC's ~2.3 pC a phase dips it ~0.1 V, refilled through the 100 ohm feed (tau 2 ns)
XCDECREFN2 REFN VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECREFN3 REFN VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECREFN4 REFN VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECVCM1 VCM VSS cap_cmim w=57.7u l=57.7u ; 4 x 5 pF = 20 pF: the DAC's ~2.3 pC a phase dips it ~0.1 V, refilled through the 100 ohm feed (tau 2 ns)
XCDECVCM2 VCM VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECVCM3 VCM VSS cap_cmim w=57.7u l=57.7u ; as above
XCDECVCM4 VCM VSS cap_cmim w=57.7u l=57.7u ; as above

.ends sc1
