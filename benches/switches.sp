switches: on resistance of each switch type of sc1 and sc2 at its node voltage (design-review R3)
* Each switch is a copy of the devices in cells/sc1.spice and cells/sc2.spice (same w, l, ng, bulk):
* NMOS bulk on VSS, PMOS bulk on VDDA, NMOS gate on VDDD (through 1 ohm), PMOS gate on VSS, i.e.
* driven fully on as the kit-inverter drivers of clkgen/dacdrv leave them. Both channel terminals
* sit at the node voltage (ideal source on one side: it measures the switch alone).
* R_on is small-signal at that operating point: a 1 A AC current into the floating terminal at
* 1 Hz reads |v| = R_on in ohms (junction capacitances are negligible at 1 Hz).
* tau figures use the nominal capacitors: tau_in = (1 kohm source + worst input TG + VCM switch) * 9 pF;
* tau_dac = (REFP TG + VG switch) * 4.5 pF (the REFN path is lower); tau_x1 = (worst X1 TG +
* VCM switch) * 1 pF; tau_sum1 = (VG + short/2) * 9 pF (differential transfer of sc1's input
* capacitor); tau_sum2 = (VOCM TG + VG switch) * 1 pF; tau_dac2 = (REFP TG + VG) * 0.25 pF in sc2.
.param vdd=1.2 vddd=1.2
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 1
VDDD vddd_s 0 {vddd}
RDDD vddd_s vddd 1

* in: sc1 input TG (INP/INN, on PH1/PH2), N 14.4u/0.35u + P 7.2u/0.13u
V1 in_d1 0 0.05
XN1 in_s1 vddd in_d1 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP1 in_s1 0 in_d1 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I1 0 in_s1 dc 0 ac 1
V2 in_d2 0 0.10
XN2 in_s2 vddd in_d2 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP2 in_s2 0 in_d2 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I2 0 in_s2 dc 0 ac 1
V3 in_d3 0 0.15
XN3 in_s3 vddd in_d3 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP3 in_s3 0 in_d3 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I3 0 in_s3 dc 0 ac 1
V4 in_d4 0 0.20
XN4 in_s4 vddd in_d4 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP4 in_s4 0 in_d4 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I4 0 in_s4 dc 0 ac 1
V5 in_d5 0 0.25
XN5 in_s5 vddd in_d5 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP5 in_s5 0 in_d5 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I5 0 in_s5 dc 0 ac 1
V6 in_d6 0 0.30
XN6 in_s6 vddd in_d6 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP6 in_s6 0 in_d6 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I6 0 in_s6 dc 0 ac 1
V7 in_d7 0 0.30
XN7 in_s7 vddd in_d7 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP7 in_s7 0 in_d7 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I7 0 in_s7 dc 0 ac 1
V8 in_d8 0 0.35
XN8 in_s8 vddd in_d8 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP8 in_s8 0 in_d8 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I8 0 in_s8 dc 0 ac 1
V9 in_d9 0 0.40
XN9 in_s9 vddd in_d9 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP9 in_s9 0 in_d9 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I9 0 in_s9 dc 0 ac 1
V10 in_d10 0 0.45
XN10 in_s10 vddd in_d10 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP10 in_s10 0 in_d10 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I10 0 in_s10 dc 0 ac 1
V11 in_d11 0 0.50
XN11 in_s11 vddd in_d11 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP11 in_s11 0 in_d11 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I11 0 in_s11 dc 0 ac 1
V12 in_d12 0 0.55
XN12 in_s12 vddd in_d12 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP12 in_s12 0 in_d12 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I12 0 in_s12 dc 0 ac 1

* refp: sc1 DAC REFP TG (on DPx/DNx), N 14.4u/0.35u + P 7.2u/0.13u
V13 refp_d13 0 0.55
XN13 refp_s13 vddd refp_d13 0 sg13_lv_nmos w=14.4u l=0.35u ng=2 as=4.176p ad=2.088p ps=29.96u pd=14.98u
XP13 refp_s13 0 refp_d13 vdda sg13_lv_pmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I13 0 refp_s13 dc 0 ac 1

* refn: sc1 DAC REFN NMOS, N 3.6u/0.13u
V14 refn_d14 0 0.05
XN14 refn_s14 vddd refn_d14 0 sg13_lv_nmos w=3.6u l=0.13u ng=1 as=1.044p ad=1.044p ps=7.78u pd=7.78u
I14 0 refn_s14 dc 0 ac 1

* vg: sc1 summing-node NMOS (input and DAC), N 7.2u/0.13u
V15 vg_d15 0 0.30
XN15 vg_s15 vddd vg_d15 0 sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I15 0 vg_s15 dc 0 ac 1

* vcm: sc1 VCM bottom-plate NMOS (on PH1E/PH2E), N 7.2u/0.13u
V16 vcm_d16 0 0.30
XN16 vcm_s16 vddd vcm_d16 0 sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I16 0 vcm_s16 dc 0 ac 1

* short: sc1 left-plate short NMOS (input CM 0.3 V), N 7.2u/0.13u
V17 short_d17 0 0.30
XN17 short_s17 vddd short_d17 0 sg13_lv_nmos w=7.2u l=0.13u ng=2 as=2.088p ad=1.044p ps=15.56u pd=7.78u
I17 0 short_s17 dc 0 ac 1

* x1: sc2 input TG from X1, N 6u/0.35u + P 12u/0.13u
V18 x1_d18 0 0.35
XN18 x1_s18 vddd x1_d18 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP18 x1_s18 0 x1_d18 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I18 0 x1_s18 dc 0 ac 1
V19 x1_d19 0 0.40
XN19 x1_s19 vddd x1_d19 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP19 x1_s19 0 x1_d19 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I19 0 x1_s19 dc 0 ac 1
V20 x1_d20 0 0.45
XN20 x1_s20 vddd x1_d20 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP20 x1_s20 0 x1_d20 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I20 0 x1_s20 dc 0 ac 1
V21 x1_d21 0 0.50
XN21 x1_s21 vddd x1_d21 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP21 x1_s21 0 x1_d21 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I21 0 x1_s21 dc 0 ac 1
V22 x1_d22 0 0.55
XN22 x1_s22 vddd x1_d22 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP22 x1_s22 0 x1_d22 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I22 0 x1_s22 dc 0 ac 1
V23 x1_d23 0 0.60
XN23 x1_s23 vddd x1_d23 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP23 x1_s23 0 x1_d23 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I23 0 x1_s23 dc 0 ac 1
V24 x1_d24 0 0.65
XN24 x1_s24 vddd x1_d24 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP24 x1_s24 0 x1_d24 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I24 0 x1_s24 dc 0 ac 1
V25 x1_d25 0 0.70
XN25 x1_s25 vddd x1_d25 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP25 x1_s25 0 x1_d25 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I25 0 x1_s25 dc 0 ac 1
V26 x1_d26 0 0.75
XN26 x1_s26 vddd x1_d26 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP26 x1_s26 0 x1_d26 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I26 0 x1_s26 dc 0 ac 1
V27 x1_d27 0 0.80
XN27 x1_s27 vddd x1_d27 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP27 x1_s27 0 x1_d27 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I27 0 x1_s27 dc 0 ac 1
V28 x1_d28 0 0.85
XN28 x1_s28 vddd x1_d28 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP28 x1_s28 0 x1_d28 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I28 0 x1_s28 dc 0 ac 1

* vocm: sc2 VOCM return TG, N 6u/0.35u + P 12u/0.13u
V29 vocm_d29 0 0.60
XN29 vocm_s29 vddd vocm_d29 0 sg13_lv_nmos w=6u l=0.35u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u
XP29 vocm_s29 0 vocm_d29 vdda sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u
I29 0 vocm_s29 dc 0 ac 1

* vg2: sc2 input-branch summing-node and VCM NMOS, N 2u/0.13u
V30 vg2_d30 0 0.30
XN30 vg2_s30 vddd vg2_d30 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
I30 0 vg2_s30 dc 0 ac 1

* refp2: sc2 wb/wd REFP TG, N 2u/0.35u + P 1u/0.13u
V31 refp2_d31 0 0.55
XN31 refp2_s31 vddd refp2_d31 0 sg13_lv_nmos w=2u l=0.35u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XP31 refp2_s31 0 refp2_d31 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
I31 0 refp2_s31 dc 0 ac 1

* refn2: sc2 wb/wd REFN NMOS, N 1u/0.13u
V32 refn2_d32 0 0.05
XN32 refn2_s32 vddd refn2_d32 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
I32 0 refn2_s32 dc 0 ac 1

* vgw: sc2 wb summing-node NMOS, N 1u/0.13u
V33 vgw_d33 0 0.30
XN33 vgw_s33 vddd vgw_d33 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
I33 0 vgw_s33 dc 0 ac 1

.save v(in_s1) v(in_s2) v(in_s3) v(in_s4) v(in_s5) v(in_s7) v(in_s8) v(in_s9) v(in_s10) v(in_s11) v(in_s12) v(refp_s13) v(refn_s14) v(vg_s15) v(vcm_s16) v(short_s17) v(x1_s18) v(x1_s19) v(x1_s20) v(x1_s21) v(x1_s22) v(x1_s23) v(x1_s24) v(x1_s25) v(x1_s26) v(x1_s27) v(x1_s28) v(vocm_s29) v(vg2_s30) v(refp2_s31) v(refn2_s32) v(vgw_s33)

.control
set num_threads=1
ac lin 1 1 1
let ron_in_005_ohm = mag(v(in_s1))
print ron_in_005_ohm
let ron_in_030_ohm = mag(v(in_s7))
print ron_in_030_ohm
let ron_in_055_ohm = mag(v(in_s12))
print ron_in_055_ohm
let rr = vector(11)
let rr[0] = mag(v(in_s1))
let rr[1] = mag(v(in_s2))
let rr[2] = mag(v(in_s3))
let rr[3] = mag(v(in_s4))
let rr[4] = mag(v(in_s5))
let rr[5] = mag(v(in_s7))
let rr[6] = mag(v(in_s8))
let rr[7] = mag(v(in_s9))
let rr[8] = mag(v(in_s10))
let rr[9] = mag(v(in_s11))
let rr[10] = mag(v(in_s12))
let ron_worst_in_ohm = vecmax(rr)
print ron_worst_in_ohm
let ron_refp_ohm = mag(v(refp_s13))
print ron_refp_ohm
let ron_refn_ohm = mag(v(refn_s14))
print ron_refn_ohm
let ron_vg_ohm = mag(v(vg_s15))
print ron_vg_ohm
let ron_vcm_ohm = mag(v(vcm_s16))
print ron_vcm_ohm
let ron_short_ohm = mag(v(short_s17))
print ron_short_ohm
let ron_x1_035_ohm = mag(v(x1_s18))
print ron_x1_035_ohm
let ron_x1_060_ohm = mag(v(x1_s23))
print ron_x1_060_ohm
let ron_x1_085_ohm = mag(v(x1_s28))
print ron_x1_085_ohm
let rr = vector(11)
let rr[0] = mag(v(x1_s18))
let rr[1] = mag(v(x1_s19))
let rr[2] = mag(v(x1_s20))
let rr[3] = mag(v(x1_s21))
let rr[4] = mag(v(x1_s22))
let rr[5] = mag(v(x1_s23))
let rr[6] = mag(v(x1_s24))
let rr[7] = mag(v(x1_s25))
let rr[8] = mag(v(x1_s26))
let rr[9] = mag(v(x1_s27))
let rr[10] = mag(v(x1_s28))
let ron_worst_x1_ohm = vecmax(rr)
print ron_worst_x1_ohm
let ron_vocm_ohm = mag(v(vocm_s29))
print ron_vocm_ohm
let ron_vg2_ohm = mag(v(vg2_s30))
print ron_vg2_ohm
let ron_refp2_ohm = mag(v(refp2_s31))
print ron_refp2_ohm
let ron_refn2_ohm = mag(v(refn2_s32))
print ron_refn2_ohm
let ron_vgw_ohm = mag(v(vgw_s33))
print ron_vgw_ohm
let tau_in_ns = (1000 + ron_worst_in_ohm + ron_vcm_ohm) * 9e-12 * 1e9
let tau_dac_ns = (ron_refp_ohm + ron_vg_ohm) * 4.5e-12 * 1e9
let tau_x1_ns = (ron_worst_x1_ohm + ron_vg2_ohm) * 1e-12 * 1e9
let tau_sum1_ns = (ron_vg_ohm + ron_short_ohm / 2) * 9e-12 * 1e9
let tau_sum2_ns = (ron_vocm_ohm + ron_vg2_ohm) * 1e-12 * 1e9
let tau_dac2_ns = (ron_refp2_ohm + ron_vgw_ohm) * 0.25e-12 * 1e9
print tau_in_ns tau_dac_ns tau_x1_ns tau_sum1_ns tau_sum2_ns tau_dac2_ns
.endc
.end
