* ota2: second-integrator OTA of sdm (IHP SG13G2, sg13_lv). Same topology as ota1 (PMOS-input
* folded cascode, gain-boosted NMOS cascodes, switched-capacitor CMFB) scaled to 0.3x for
* Cf2 = 2 pF and ~1 pF effective load.
* Currents at tt (IBP = 5 uA sunk by the bias block): tail 30 uA, PMOS top sources 2 x 15 uA,
* VBN replica 3.75 uA, boost amplifiers 2 x 2.5 uA: 73.6 uA from VDDA (benches/ota_ac.sp, tt).
* Sizes of 23 Dec follow ota1's (review L4): second-integrator loop gain >= 64 dB at every corner
* (benches/loop2.sp; was 51.6 dB at fast, 55.5 dB at slow with the old bench), A0 72.0 dB at
* slow/125 C balanced (benches/ota_ac.sp).
* Polarity: OUTP - OUTN = +A (INP - INN). The integrator joins CMFB to CMCTL.
* Wire loads: none here. The block is drawn (layout/ota2.py, build/gds/ota2.gds); its wiring comes
* from the extraction (build/pex/ota2.spice), which signoff/ota2.toml simulates.
.subckt ota2 VDDA VSS INP INN OUTP OUTN IBP VCASN VCASP VOCM PH1 PH1_B PH2 PH2_B CMFB CMCTL
* ---- current input and PMOS mirrors (unit 8u/2u = 5 uA; L=2u for matching and ro) ----
XMB0 PB0 IBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ IBP diode, 1 unit (5 uA from the bias block); W/L=8 keeps Vdsat ~0.15 V
XMB0C IBP VCASP PB0 VDDA sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ its cascode (top-cascode density): the diode sees the sources' Vsd
XMT TAIL IBP VDDA VDDA sg13_lv_pmos w=48u l=2u ng=6 as=9.28p ad=6.96p ps=66.32u pd=49.74u $ tail 30 uA (10 units / 6 units): sets gm and slew; same density as the unit
* ---- input pair (interdigitated in layout), bulk at the common source (own n-well) ----
XM1 F1 INP TAIL TAIL sg13_lv_pmos w=32u l=0.5u ng=4 as=6.96p ad=4.64p ps=49.74u pd=33.16u $ 32u/0.5u at ota1's density (gm/Id ~18); WL=16 um2 (I2 offset is noise-shaped)
XM2 F2 INN TAIL TAIL sg13_lv_pmos w=32u l=0.5u ng=4 as=6.96p ad=4.64p ps=49.74u pd=33.16u $ matched half of the pair
* ---- NMOS bottom sources, 30 uA a side: 7/8 fixed at VBN, 1/8 on CMCTL (L=4u for gain) ----
XMN1A F1 VBN VSS VSS sg13_lv_nmos w=21u l=4u ng=7 as=3.48p ad=3.48p ps=26.32u pd=26.32u $ fixed 7/8: L=4u, W/L=5.25 (was 21u/2u), as ota1: gds halved for A0 (loop gain was 52-57 dB at fast), gm_n ~0.9 gm1
XMN1B F1 CMCTL VSS VSS sg13_lv_nmos w=3u l=4u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ CMFB-controlled 1/8 at XMN1A's L and density
XMN2A F2 VBN VSS VSS sg13_lv_nmos w=21u l=4u ng=7 as=3.48p ad=3.48p ps=26.32u pd=26.32u $ fixed 7/8, side 2 (as XMN1A)
XMN2B F2 CMCTL VSS VSS sg13_lv_nmos w=3u l=4u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ CMFB-controlled 1/8, side 2
* ---- NMOS cascodes, gain-boosted: the kit's NMOS has a low Early voltage (gm/gds ~20-30) ----
XMC1 OUTN G1 F1 VSS sg13_lv_nmos w=18u l=1u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ cascode, 15 uA, 18u/1u (ota1's density, was 6u/0.5u): gm*ro ~18-29; low Vgs leaves the aux input its Vsd
XMC2 OUTP G2 F2 VSS sg13_lv_nmos w=18u l=1u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ cascode, side 2
* ---- PMOS top sources and cascodes (15 uA = tail/2: equal slew both ways) ----
XMP1 P1 IBP VDDA VDDA sg13_lv_pmos w=48u l=4u ng=6 as=9.28p ad=6.96p ps=66.32u pd=49.74u $ top source, 3 units: W/L=12 (the diode's density) at L=4u (was 2u): ro for A0
XMP2 P2 IBP VDDA VDDA sg13_lv_pmos w=48u l=4u ng=6 as=9.28p ad=6.96p ps=66.32u pd=49.74u $ top source, side 2
XMPC1 OUTN VCASP P1 VDDA sg13_lv_pmos w=36u l=1.5u ng=4 as=7.83p ad=5.22p ps=55.74u pd=37.16u $ PMOS cascode, W/L=24 at L=1.5u (was 24u/1u): ro for A0; Vsg keeps the top source ~65 mV over Vdsat at slow/125 C
XMPC2 OUTP VCASP P2 VDDA sg13_lv_pmos w=36u l=1.5u ng=4 as=7.83p ad=5.22p ps=55.74u pd=37.16u $ PMOS cascode, side 2
* ---- VBN replica of one bottom side at 1/16 (1/8 for ota2): 3.75 uA; NB2 = the folding-node target ----
XMB1 PB1 IBP VDDA VDDA sg13_lv_pmos w=6u l=2u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ replica current 3.75 uA at the mirrors' density
XMB1C VBN VCASP PB1 VDDA sg13_lv_pmos w=6u l=1u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u $ cascode at the top cascodes' density
XMB2C VBN VCASN NB2 VSS sg13_lv_nmos w=3.6u l=1u ng=1 as=1.044p ad=1.044p ps=7.78u pd=7.78u $ replica cascode 3.6u/1u (ota1's 6u/1u scaled to 3.75 uA): NB2, the folding-node target, just under VBN, above the bottom sources' Vdsat
XMB2 NB2 VBN VSS VSS sg13_lv_nmos w=3u l=4u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u $ replica bottom at the bottom sources' density and L
* ---- boost amplifiers: hold F1, F2 at NB2 by driving the cascode gates (regulated cascode) ----
XMAT1 AT1 IBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ aux tail 2.5 uA: aux UGF ~50 MHz on G1, above the loop crossover
XMA11 G1 F1 AT1 AT1 sg13_lv_pmos w=1.8u l=4u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u $ aux input at F1: 1.8u/4u (ota1's density at half the current): Vsg(aux) > Vgs(cascode) + Vdsat(aux); L=4u for aux gain
XMA12 AD1 NB2 AT1 AT1 sg13_lv_pmos w=1.8u l=4u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u $ aux reference input at NB2, as XMA11
XMAL11 AD1 AD1 VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ aux mirror diode 2.4u/4u (ota1 4u/4u density at 0.6x the current): W/L 0.6 keeps its gm (noise) low
XMAL12 G1 AD1 VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ aux mirror output: G1 falls as F1 rises; as XMAL11
XMAT2 AT2 IBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ aux tail 2.5 uA: aux UGF ~50 MHz on G2, above the loop crossover
XMA21 G2 F2 AT2 AT2 sg13_lv_pmos w=1.8u l=4u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u $ aux input at F2, as XMA11
XMA22 AD2 NB2 AT2 AT2 sg13_lv_pmos w=1.8u l=4u ng=1 as=0.522p ad=0.522p ps=4.18u pd=4.18u $ aux reference input at NB2, as XMA12
XMAL21 AD2 AD2 VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ aux mirror diode, as XMAL11
XMAL22 G2 AD2 VSS VSS sg13_lv_nmos w=2.4u l=4u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ aux mirror output: G2 falls as F2 rises; as XMAL12
* ---- switched-capacitor CMFB -------------------------------------------------------------
XCC1 OUTP CMFB cap_cmim w=10u l=10u $ Cc 0.15 pF: senses the output CM, > CMCTL's gate load
XCC2 OUTN CMFB cap_cmim w=10u l=10u $ Cc, side 2
XCA1 CA1T CA1B cap_cmim w=7u l=7u $ Cs 0.074 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
XCA2 CA2T CA2B cap_cmim w=7u l=7u $ Cs 0.074 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
XCB1 CB1T CB1B cap_cmim w=7u l=7u $ Cs 0.074 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
XCB2 CB2T CB2B cap_cmim w=7u l=7u $ Cs 0.074 pF ~ Cc/2: corrects ~1/3 of the CM error a phase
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
.ends ota2
