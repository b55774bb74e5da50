* ota1: first-integrator OTA of sdm (IHP SG13G2, sg13_lv). Fully differential PMOS-input folded
* cascode with gain-boosted NMOS cascodes and switched-capacitor CMFB.
* Currents at tt (IBP = 10 uA sunk by the bias block): tail 100 uA, PMOS top sources 2 x 50 uA,
* VBN replica 6.25 uA, boost amplifiers 2 x 5 uA: ~226 uA from VDDA.
* Polarity: OUTP - OUTN = +A (INP - INN). Inputs at 0.3 V, outputs at VOCM.
* CMFB: Cc from each output to CMFB; two pairs of Cs, one pair across Cc while the other is
* recharged to VOCM - VBN, swapped each phase (both phases are transfer phases in double sampling).
* The integrator joins CMFB to CMCTL; in steady state CMFB = VBN + (Vout_cm - VOCM).
.subckt ota1 VDDA VSS INP INN OUTP OUTN IBP VCASN VCASP VOCM PH1 PH1_B PH2 PH2_B CMFB CMCTL
* ---- current input and PMOS mirrors (unit 16u/2u = 10 uA; L=2u for matching and ro) ----
XMB0 PB0 IBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ IBP diode, 1 unit (10 uA from the bias block); W/L=16 keeps Vdsat ~0.15 V
XMB0C IBP VCASP PB0 VDDA sg13_lv_pmos w=16u l=1u ng=2 as=4.64p ad=2.32p ps=33.16u pd=16.58u $ its cascode (top-cascode density): the diode sees the sources' Vsd
XMT TAIL IBP VDDA VDDA sg13_lv_pmos w=160u l=2u ng=20 as=25.52p ad=23.2p ps=182.4u pd=165.8u $ tail 100 uA (10 units / 6 units): sets gm and slew; same density as the unit
* ---- input pair (interdigitated in layout), bulk at the common source (own n-well) ----
XM1 F1 INP TAIL TAIL sg13_lv_pmos w=96u l=0.5u ng=8 as=17.4p ad=13.92p ps=122.9u pd=98.32u $ 96u/0.5u: moderate inversion (gm/Id ~18), WL=48 um2 so sigma(dVt) ~0.45 mV for the pair
XM2 F2 INN TAIL TAIL sg13_lv_pmos w=96u l=0.5u ng=8 as=17.4p ad=13.92p ps=122.9u pd=98.32u $ matched half of the pair
* ---- NMOS bottom sources, 100 uA a side: 7/8 fixed at VBN, 1/8 on CMCTL ----
XMN1A F1 VBN VSS VSS sg13_lv_nmos w=70u l=2u ng=14 as=11.6p ad=10.15p ps=84.64u pd=74.06u $ fixed 7/8: W/L=40 for Vdsat ~0.15 V; L=2u for ro; WL=160 um2 (both parts) for offset (gm_n ~ 1.5 gm1)
XMN1B F1 CMCTL VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ CMFB-controlled 1/8: range for the CM error, small CMCTL gate load
XMN2A F2 VBN VSS VSS sg13_lv_nmos w=70u l=2u ng=14 as=11.6p ad=10.15p ps=84.64u pd=74.06u $ fixed 7/8, side 2
XMN2B F2 CMCTL VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=2.9p ad=1.45p ps=21.16u pd=10.58u $ CMFB-controlled 1/8, side 2
* ---- NMOS cascodes, gain-boosted: the kit's NMOS has a low Early voltage (gm/gds ~20-30) ----
XMC1 OUTN G1 F1 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ cascode, 50 uA, W/L=40: Vdsat ~0.13 V for the low swing; short L keeps G1 light
XMC2 OUTP G2 F2 VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ cascode, side 2
* ---- PMOS top sources and cascodes (50 uA = tail/2: equal slew both ways) ----
XMP1 P1 IBP VDDA VDDA sg13_lv_pmos w=80u l=2u ng=10 as=13.92p ad=11.6p ps=99.48u pd=82.9u $ top source, 5 units (3 for ota2), W/L=40 (Vdsat ~0.18 V), L=2u: ro for A0
XMP2 P2 IBP VDDA VDDA sg13_lv_pmos w=80u l=2u ng=10 as=13.92p ad=11.6p ps=99.48u pd=82.9u $ top source, side 2
XMPC1 OUTN VCASP P1 VDDA sg13_lv_pmos w=80u l=1u ng=10 as=13.92p ad=11.6p ps=99.48u pd=82.9u $ PMOS cascode, W/L=80 and L=1u: low Vdsat, gm*ro ~90
XMPC2 OUTP VCASP P2 VDDA sg13_lv_pmos w=80u l=1u ng=10 as=13.92p ad=11.6p ps=99.48u pd=82.9u $ PMOS cascode, side 2
* ---- VBN replica of one bottom side at 1/16 (1/8 for ota2): 6.25 uA; NB2 = the folding-node target ----
XMB1 PB1 IBP VDDA VDDA sg13_lv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica current 6.25 uA at the mirrors' density
XMB1C VBN VCASP PB1 VDDA sg13_lv_pmos w=10u l=1u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ cascode at the top cascodes' density
XMB2C VBN VCASN NB2 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u $ replica cascode at XMC1/2's density: NB2 = VCASN - Vgs(cascode)
XMB2 NB2 VBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ replica bottom at the bottom sources' density
* ---- boost amplifiers: hold F1, F2 at NB2 by driving the cascode gates (regulated cascode) ----
XMAT1 AT1 IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ aux tail 5 uA: aux UGF ~50 MHz on G1, above the loop crossover
XMA11 G1 F1 AT1 AT1 sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux input at F1 (~0.2 V: PMOS); W/L=0.5: Vsg(aux) > Vgs(cascode) + Vdsat; L=4u for aux gain
XMA12 AD1 NB2 AT1 AT1 sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux reference input at NB2
XMAL11 AD1 AD1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux mirror diode, L=4u for the aux gain (~20)
XMAL12 G1 AD1 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux mirror output: G1 falls as F1 rises
XMAT2 AT2 IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ aux tail 5 uA: aux UGF ~50 MHz on G2, above the loop crossover
XMA21 G2 F2 AT2 AT2 sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux input at F2 (~0.2 V: PMOS); W/L=0.5: Vsg(aux) > Vgs(cascode) + Vdsat; L=4u for aux gain
XMA22 AD2 NB2 AT2 AT2 sg13_lv_pmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux reference input at NB2
XMAL21 AD2 AD2 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux mirror diode, L=4u for the aux gain (~20)
XMAL22 G2 AD2 VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux mirror output: G2 falls as F2 rises
* ---- switched-capacitor CMFB -------------------------------------------------------------
XCC1 OUTP CMFB cap_cmim w=16u l=16u $ Cc 0.38 pF: senses the output CM, > CMCTL's gate load
XCC2 OUTN CMFB cap_cmim w=16u l=16u $ Cc, side 2
XCA1 CA1T CA1B cap_cmim w=11.5u l=11.5u $ Cs 0.198 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
XCA2 CA2T CA2B cap_cmim w=11.5u l=11.5u $ Cs 0.198 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
XCB1 CB1T CB1B cap_cmim w=11.5u l=11.5u $ Cs 0.198 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
XCB2 CB2T CB2B cap_cmim w=11.5u l=11.5u $ Cs 0.198 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
* pair A across Cc in PH1, recharged to VOCM - VBN in PH2; pair B the other way round
XSA11N CA1T PH1 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA11P CA1T PH1_B OUTP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA12N CA1B PH1 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA12P CA1B PH1_B CMFB VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA13N CA1T PH2 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA13P CA1T PH2_B VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA14N CA1B PH2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA14P CA1B PH2_B VBN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA21N CA2T PH1 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA21P CA2T PH1_B OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA22N CA2B PH1 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA22P CA2B PH1_B CMFB VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA23N CA2T PH2 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA23P CA2T PH2_B VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSA24N CA2B PH2 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSA24P CA2B PH2_B VBN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB11N CB1T PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB11P CB1T PH2_B OUTP VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB12N CB1B PH2 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB12P CB1B PH2_B CMFB VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB13N CB1T PH1 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB13P CB1T PH1_B VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB14N CB1B PH1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB14P CB1B PH1_B VBN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB21N CB2T PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB21P CB2T PH2_B OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB22N CB2B PH2 CMFB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB22P CB2B PH2_B CMFB VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB23N CB2T PH1 VOCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB23P CB2T PH1_B VOCM VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
XSB24N CB2B PH1 VBN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ TG n-half, minimum: the CMFB settles over many phases
XSB24P CB2B PH1_B VBN VDDA sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ TG p-half, 2x n: conducts at ~0.6 V, balances injection
* (drawn: its wire loads come from the extracted layout, layout/ota1_part.py)
.ends ota1
