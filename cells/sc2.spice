* sc2: switched-capacitor network of the second integrator of sdm (double-sampled input branch
* from X1 with plates returning to VOCM, fully floating bilinear branch wb, never-switched branch wd,
* feedback capacitors).
* Input capacitor A samples X1P-VCM in phase 1 (right plate on VCM through the early phase) and in
* phase 2 its left plate returns to VOCM (design-review R10) and its right plate goes to VGP;
* capacitor B the same with phases exchanged. wb: as sc1's DAC. wd: plate b always on VGP, plate a
* on REFP while WP, on REFN while WN (N side exchanged), floating and holding the bit in between.
* dX2 = (C2/Cf2) X1 - Vref [(Cwb/Cf2)(Y(n-1)+Y(n-2)) + (Cwd/Cf2)(Y(n-1)-Y(n-2))],
* C2/Cf2 = 1p/2p = a2 = 0.5, Cwb/Cf2 = 0.25p/2p = wb = 0.125, Cwd/Cf2 = 0.15p/2p = wd = 0.075.
* Capacitors from one 0.25 pF unit (12.9 um square); Cwd is one 9.98 um square whose area plus
* perimeter is 0.6 of the unit's; Cwb is two 9.1 um half-units. Top plate (PLUS) on the
* summing-node side, except the floating Cwb (anti-parallel pairs).
* Switch sizes set by R_on at slow (ss, 1.14 V, -40 C) with body effect, benches/switches.sp:
*  X1/VOCM TG N 6u/0.35 + P 12u/0.13: <= ~1.7 kohm over 0.35..0.85 V (worst near 0.6 V, where
*  both halves are weak); NMOS 2u/0.13 at 0.3 V ~1 kohm; DAC switches 1-2 um (0.25 pF, 0.15 pF), <= ~4 kohm.
* Plate and wire parasitics (design review L1): the kit's cap_cmim model carries none; they come
* from the layout (layout/sc2.py, build/pex/sc2.spice): each unit's bottom plate (MINUS, the
* Metal5 plate, which alone sees the substrate) and every wire, extracted. No estimated wire
* loads or plate stand-ins here.
* Floating branches are anti-parallel unit pairs drawn as 180-degree images of each other, so
* their two plates carry equal parasitics.
.subckt sc2 VDDA VSS X1P X1N REFP REFN VCM VOCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B

* ---- input branch from X1, P side
* capacitor A: samples in phase 1, transfers in phase 2
XNXAP lap PH1 X1P VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; X1 TG N half 6u/0.35: carries 0.35..0.6 V; TG <= ~1.7 kohm at slow/-40 C, (TG + VCM switch) * 1 pF ~2.6 ns
XPXAP lap PH1_B X1P VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; X1 TG P half 12u/0.13: carries 0.6..0.85 V where the NMOS is off at slow/-40 C
XNOAP lap PH2 VOCM VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; VOCM TG N half 6u/0.35: ~1.7 kohm at 0.6 V slow/-40 C; transfer tau (TG + VG switch) * 1 pF ~2.6 ns
XPOAP lap PH2_B VOCM VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; VOCM TG P half 12u/0.13: at 0.6 V both halves are needed at slow/-40 C
XMVCMAP rap PH1E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor; early phase opens first
XMVGAP rap PH2 VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor (summing node)
XC2AP1 rap lap cap_cmim w=12.9u l=12.9u ; C2 = 4 x 0.25 pF = 1 pF = a2 * Cf2
XC2AP2 rap lap cap_cmim w=12.9u l=12.9u ; unit, as above
XC2AP3 rap lap cap_cmim w=12.9u l=12.9u ; unit, as above
XC2AP4 rap lap cap_cmim w=12.9u l=12.9u ; unit, as above
* capacitor B: samples in phase 2, transfers in phase 1
XNXBP lbp PH2 X1P VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; X1 TG N half 6u/0.35: carries 0.35..0.6 V; TG <= ~1.7 kohm at slow/-40 C, (TG + VCM switch) * 1 pF ~2.6 ns
XPXBP lbp PH2_B X1P VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; X1 TG P half 12u/0.13: carries 0.6..0.85 V where the NMOS is off at slow/-40 C
XNOBP lbp PH1 VOCM VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; VOCM TG N half 6u/0.35: ~1.7 kohm at 0.6 V slow/-40 C; transfer tau (TG + VG switch) * 1 pF ~2.6 ns
XPOBP lbp PH1_B VOCM VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; VOCM TG P half 12u/0.13: at 0.6 V both halves are needed at slow/-40 C
XMVCMBP rbp PH2E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor; early phase opens first
XMVGBP rbp PH1 VGP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor (summing node)
XC2BP1 rbp lbp cap_cmim w=12.9u l=12.9u ; C2 = 4 x 0.25 pF = 1 pF = a2 * Cf2
XC2BP2 rbp lbp cap_cmim w=12.9u l=12.9u ; unit, as above
XC2BP3 rbp lbp cap_cmim w=12.9u l=12.9u ; unit, as above
XC2BP4 rbp lbp cap_cmim w=12.9u l=12.9u ; unit, as above

* ---- input branch from X1, N side
* capacitor A: samples in phase 1, transfers in phase 2
XNXAN lan PH1 X1N VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; X1 TG N half 6u/0.35: carries 0.35..0.6 V; TG <= ~1.7 kohm at slow/-40 C, (TG + VCM switch) * 1 pF ~2.6 ns
XPXAN lan PH1_B X1N VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; X1 TG P half 12u/0.13: carries 0.6..0.85 V where the NMOS is off at slow/-40 C
XNOAN lan PH2 VOCM VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; VOCM TG N half 6u/0.35: ~1.7 kohm at 0.6 V slow/-40 C; transfer tau (TG + VG switch) * 1 pF ~2.6 ns
XPOAN lan PH2_B VOCM VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; VOCM TG P half 12u/0.13: at 0.6 V both halves are needed at slow/-40 C
XMVCMAN ran PH1E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor; early phase opens first
XMVGAN ran PH2 VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor (summing node)
XC2AN1 ran lan cap_cmim w=12.9u l=12.9u ; C2 = 4 x 0.25 pF = 1 pF = a2 * Cf2
XC2AN2 ran lan cap_cmim w=12.9u l=12.9u ; unit, as above
XC2AN3 ran lan cap_cmim w=12.9u l=12.9u ; unit, as above
XC2AN4 ran lan cap_cmim w=12.9u l=12.9u ; unit, as above
* capacitor B: samples in phase 2, transfers in phase 1
XNXBN lbn PH2 X1N VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; X1 TG N half 6u/0.35: carries 0.35..0.6 V; TG <= ~1.7 kohm at slow/-40 C, (TG + VCM switch) * 1 pF ~2.6 ns
XPXBN lbn PH2_B X1N VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; X1 TG P half 12u/0.13: carries 0.6..0.85 V where the NMOS is off at slow/-40 C
XNOBN lbn PH1 VOCM VSS sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u ; VOCM TG N half 6u/0.35: ~1.7 kohm at 0.6 V slow/-40 C; transfer tau (TG + VG switch) * 1 pF ~2.6 ns
XPOBN lbn PH1_B VOCM VDDA sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u ; VOCM TG P half 12u/0.13: at 0.6 V both halves are needed at slow/-40 C
XMVCMBN rbn PH2E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor; early phase opens first
XMVGBN rbn PH1 VGN VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; 2u/0.13: ~0.95 kohm at 0.3 V slow/-40 C on a 1 pF capacitor (summing node)
XC2BN1 rbn lbn cap_cmim w=12.9u l=12.9u ; C2 = 4 x 0.25 pF = 1 pF = a2 * Cf2
XC2BN2 rbn lbn cap_cmim w=12.9u l=12.9u ; unit, as above
XC2BN3 rbn lbn cap_cmim w=12.9u l=12.9u ; unit, as above
XC2BN4 rbn lbn cap_cmim w=12.9u l=12.9u ; unit, as above

* ---- bilinear branch wb, P side
XNDRPAP wap DP1 REFP VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; REFP TG N half 2u/0.35: ~4.0 kohm at 0.55 V slow/-40 C; with the VG switch * 0.25 pF ~1.6 ns
XPDRPAP wap DP1_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFP TG P half 1u/0.13: minimum, helps at tt/fast
XMDRNAP wap DN1 REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFN at 0.05 V: 1u/0.13 ~0.8 kohm at slow/-40 C on 0.25 pF
XMDVGAP wap PH2 VGP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1u/0.13: ~2.3 kohm at 0.3 V slow/-40 C on 0.25 pF
XNDRPBP wbp DP2 REFP VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; REFP TG N half 2u/0.35: ~4.0 kohm at 0.55 V slow/-40 C; with the VG switch * 0.25 pF ~1.6 ns
XPDRPBP wbp DP2_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFP TG P half 1u/0.13: minimum, helps at tt/fast
XMDRNBP wbp DN2 REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFN at 0.05 V: 1u/0.13 ~0.8 kohm at slow/-40 C on 0.25 pF
XMDVGBP wbp PH1 VGP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1u/0.13: ~2.3 kohm at 0.3 V slow/-40 C on 0.25 pF
XCWBP1 wap wbp cap_cmim w=9.1u l=9.1u ; Cwb = 2 x 0.125 pF = 0.25 pF = wb * Cf2: 9.1 um half-units
XCWBP2 wbp wap cap_cmim w=9.1u l=9.1u ; anti-parallel to XCWBP1: each plate gets one top and one bottom plate (L1)

* ---- bilinear branch wb, N side
XNDRPAN wan DN1 REFP VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; REFP TG N half 2u/0.35: ~4.0 kohm at 0.55 V slow/-40 C; with the VG switch * 0.25 pF ~1.6 ns
XPDRPAN wan DN1_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFP TG P half 1u/0.13: minimum, helps at tt/fast
XMDRNAN wan DP1 REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFN at 0.05 V: 1u/0.13 ~0.8 kohm at slow/-40 C on 0.25 pF
XMDVGAN wan PH2 VGN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1u/0.13: ~2.3 kohm at 0.3 V slow/-40 C on 0.25 pF
XNDRPBN wbn DN2 REFP VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; REFP TG N half 2u/0.35: ~4.0 kohm at 0.55 V slow/-40 C; with the VG switch * 0.25 pF ~1.6 ns
XPDRPBN wbn DN2_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFP TG P half 1u/0.13: minimum, helps at tt/fast
XMDRNBN wbn DP2 REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFN at 0.05 V: 1u/0.13 ~0.8 kohm at slow/-40 C on 0.25 pF
XMDVGBN wbn PH1 VGN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; 1u/0.13: ~2.3 kohm at 0.3 V slow/-40 C on 0.25 pF
XCWBN1 wan wbn cap_cmim w=9.1u l=9.1u ; Cwb = 2 x 0.125 pF = 0.25 pF = wb * Cf2: 9.1 um half-units
XCWBN2 wbn wan cap_cmim w=9.1u l=9.1u ; anti-parallel to XCWBN1: each plate gets one top and one bottom plate (L1)

* ---- never-switched branch wd, P side (plate b always on VGP)
XNRPDP wdp WP REFP VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; REFP TG N half 2u/0.35: ~4.0 kohm at 0.55 V slow/-40 C on 0.15 pF (~0.6 ns)
XPRPDP wdp WP_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFP TG P half 1u/0.13: minimum, helps at tt/fast
XMRNDP wdp WN REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFN at 0.05 V: 1u/0.13 ~0.8 kohm on 0.15 pF
XCWDP VGP wdp cap_cmim w=9.98u l=9.98u ; Cwd = 0.15 pF = wd * Cf2 (area + perimeter 0.6 of the unit)

* ---- never-switched branch wd, N side (plate b always on VGN)
XNRPDN wdn WN REFP VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; REFP TG N half 2u/0.35: ~4.0 kohm at 0.55 V slow/-40 C on 0.15 pF (~0.6 ns)
XPRPDN wdn WN_B REFP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFP TG P half 1u/0.13: minimum, helps at tt/fast
XMRNDN wdn WP REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; REFN at 0.05 V: 1u/0.13 ~0.8 kohm on 0.15 pF
XCWDN VGN wdn cap_cmim w=9.98u l=9.98u ; Cwd = 0.15 pF = wd * Cf2 (area + perimeter 0.6 of the unit)

* ---- feedback capacitors (top plate on the summing node, bottom plate driven by the OTA)
XCFP1 VGP OUTP cap_cmim w=12.9u l=12.9u ; Cf2 = 8 x 0.25 pF = 2 pF
XCFP2 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFP3 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFP4 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFP5 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFP6 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFP7 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFP8 VGP OUTP cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN1 VGN OUTN cap_cmim w=12.9u l=12.9u ; Cf2 = 8 x 0.25 pF = 2 pF
XCFN2 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN3 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN4 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN5 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN6 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN7 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above
XCFN8 VGN OUTN cap_cmim w=12.9u l=12.9u ; unit, as above

.ends sc2
