* ota1: first-integrator OTA of sdm (IHP SG13G2, sg13_lv). Fully differential PMOS-input folded
* cascode with gain-boosted NMOS cascodes, switched-capacitor CMFB, and a chopper at the phase rate
* (design review M1).
* Currents at tt (IBP = 10 uA sunk by the bias block): tail 180 uA, PMOS top sources 2 x 90 uA,
* boost amplifiers 2 x 10 uA, VBN replica 6.25 uA, cascode-gate diodes 2 x 10 uA: ~425 uA from VDDA
* (ota_ac). The first design's currents and sizes x1.8, as sc1's capacitors, for the same settling
* with less kT/C and OTA noise (design review M5).
* Polarity: OUTP - OUTN = +A (INP - INN) in both chopper states. Inputs at 0.3 V, outputs at VOCM.
* Chopper (three sets of switches, each pair swapped every phase):
*  - at the inputs: INP/INN to the pair's gates GA/GB straight (state A) or crossed (state B),
*    break before make (NMOS on CHA or CHB: both off in the non-overlap gap, the gates hold);
*  - at the folding nodes: the pair's drains and the NMOS sinks (F1, F2) to the cascodes' sources
*    (S1, S2), straight or crossed, make before break (NMOS on CHB_B or CHA_B: both on in the gap,
*    so the sinks' current always has a path and the differential current is shorted meanwhile);
*  - at the PMOS top sources' drains (P1, P2) to the PMOS cascodes' sources (Q1, Q2), straight or
*    crossed, make before break (PMOS on CHB or CHA, active low).
*  The signal passes two choppers (input and folding node), so the output keeps its sign; the input
*  pair, the NMOS sinks and the PMOS top sources pass one, so their offset and flicker noise take
*  the sign of the state: in the integrator (top/int1.spice: CHA = PH1, CHB = PH2) a slow error at
*  the summing node alternates every phase, the floating bilinear DAC branch cancels it and the
*  input branch carries it to fs/2. The boost amplifiers sense F1/F2 (before the folding-node
*  chopper) and reach the cascode gates through a fourth chopper, so their noise and offset are
*  chopped too (unchopped, their flicker alone read 12 uV in the band at fast/125 C, noise_band).
*  Cascodes, the cascode-gate diodes and the CMFB sit outside (degenerated or common mode).
* CMFB: Cc from each output to CMFB; two pairs of Cs, one pair across Cc while the other is
* recharged to VOCM - VBN, swapped each phase (both phases are transfer phases in double sampling).
* The integrator joins CMFB to CMCTL; in steady state CMFB = VBN + (Vout_cm - VOCM).
.subckt ota1 VDDA VSS INP INN OUTP OUTN IBP VOCM PH1 PH1_B PH2 PH2_B CMFB CMCTL CHA CHA_B CHB CHB_B
* ---- current input and PMOS mirrors (unit 16u/2u = 10 uA; L=2u for matching and ro) ----
XMB0 PB0 IBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ IBP diode, 1 unit (10 uA from the bias block); W/L=8 keeps Vdsat ~0.15 V
XMB0C IBP VCP PB0 VDDA sg13_lv_pmos w=24u l=1.5u ng=2 as=6.96p ad=3.48p ps=49.16u pd=24.58u $ its cascode (top-cascode density): the diode sees the sources' Vsd
XMT TAIL IBP VDDA VDDA sg13_lv_pmos w=288u l=2u ng=36 as=44.08p ad=41.76p ps=315u pd=298.4u $ tail 180 uA (18 units): sets gm and slew; 1.8x the first 100 uA with the capacitors
* ---- input pair (interdigitated in layout), bulk at the common source (own n-well) ----
XM1 F1 GA TAIL TAIL sg13_lv_pmos w=172.8u l=0.5u ng=16 as=28.19p ad=25.06p ps=199.6u pd=177.4u $ 172.8u/0.5u: moderate inversion at 90 uA (gm/Id ~18, gm ~1.6 mS); WL=86 um2 for offset
XM2 F2 GB TAIL TAIL sg13_lv_pmos w=172.8u l=0.5u ng=16 as=28.19p ad=25.06p ps=199.6u pd=177.4u $ matched half of the pair
* ---- input chopper: NMOS at the 0.3 V summing nodes, R_on ~0.1 kohm at slow/-40 C (its thermal
* noise adds to the pair's ~0.45 kohm noise resistance) ----
XCIA1 GA CHA INP VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state A: INP to GA; 20u/0.13 for ~0.1 kohm at 0.3 V, minimum L for the least injection
XCIA2 GB CHA INN VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state A: INN to GB
XCIB1 GB CHB INP VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state B: INP to GB
XCIB2 GA CHB INN VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state B: INN to GA
* ---- NMOS bottom sources, 180 uA a side: 7/8 fixed at VBN, 1/8 on CMCTL ----
XMN1A F1 VBN VSS VSS sg13_lv_nmos w=126u l=2u ng=24 as=19.79p ad=18.27p ps=144u pd=133u $ fixed 7/8: W/L=63 at 158 uA (the first design's density, Vdsat ~0.15 V); L=2u for ro (L=4u read more noise: F fell closer to triode)
XMN1B F1 CMCTL VSS VSS sg13_lv_nmos w=18u l=2u ng=4 as=3.915p ad=2.61p ps=28.74u pd=19.16u $ CMFB-controlled 1/8: range for the CM error
XMN2A F2 VBN VSS VSS sg13_lv_nmos w=126u l=2u ng=24 as=19.79p ad=18.27p ps=144u pd=133u $ fixed 7/8, side 2
XMN2B F2 CMCTL VSS VSS sg13_lv_nmos w=18u l=2u ng=4 as=3.915p ad=2.61p ps=28.74u pd=19.16u $ CMFB-controlled 1/8, side 2
* ---- folding-node chopper: NMOS at ~0.2 V, 90 uA through the one that is on (~8 mV drop) ----
XCFA1 S1 CHB_B F1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state A (and the gap): F1 to S1; 20u/0.13: ~80 ohm, small against the cascode's 1/gm
XCFA2 S2 CHB_B F2 VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state A (and the gap): F2 to S2
XCFB1 S1 CHA_B F2 VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state B (and the gap): F2 to S1
XCFB2 S2 CHA_B F1 VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u $ state B (and the gap): F1 to S2
* ---- NMOS cascodes, gain-boosted: the kit's NMOS has a low Early voltage (gm/gds ~20-30) ----
XMC1 OUTN G1 S1 VSS sg13_lv_nmos w=36u l=0.5u ng=8 as=6.525p ad=5.22p ps=47.9u pd=38.32u $ cascode, 90 uA, W/L=72: Vdsat ~0.13 V for the low swing; short L keeps G1 light for the boost loop
XMC2 OUTP G2 S2 VSS sg13_lv_nmos w=36u l=0.5u ng=8 as=6.525p ad=5.22p ps=47.9u pd=38.32u $ cascode, side 2
* ---- PMOS top sources and cascodes (90 uA = tail/2: equal slew both ways) ----
XMP1 P1 IBP VDDA VDDA sg13_lv_pmos w=144u l=2u ng=18 as=23.2p ad=20.88p ps=165.8u pd=149.2u $ top source, 9 units, W/L=72 (Vdsat ~0.18 V), L=2u: ro for A0
XMP2 P2 IBP VDDA VDDA sg13_lv_pmos w=144u l=2u ng=18 as=23.2p ad=20.88p ps=165.8u pd=149.2u $ top source, side 2
* ---- top-source chopper: PMOS at ~1 V (Vsg ~1 V), make before break ----
XCPA1 Q1 CHB P1 VDDA sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.32u $ state A (and the gap): P1 to Q1; 48u/0.13: ~0.1 kohm, ~9 mV of the top source's headroom
XCPA2 Q2 CHB P2 VDDA sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.32u $ state A (and the gap): P2 to Q2
XCPB1 Q1 CHA P2 VDDA sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.32u $ state B (and the gap): P2 to Q1
XCPB2 Q2 CHA P1 VDDA sg13_lv_pmos w=48u l=0.13u ng=8 as=8.7p ad=6.96p ps=62.9u pd=50.32u $ state B (and the gap): P1 to Q2
XMPC1 OUTN VCP Q1 VDDA sg13_lv_pmos w=216u l=1.5u ng=18 as=34.8p ad=31.32p ps=245.8u pd=221.2u $ PMOS cascode, W/L=144: low Vdsat for the high swing; L=1.5u: +0.6 dB of A0 at fast/125 C over 1u
XMPC2 OUTP VCP Q2 VDDA sg13_lv_pmos w=216u l=1.5u ng=18 as=34.8p ad=31.32p ps=245.8u pd=221.2u $ PMOS cascode, side 2
* ---- VBN replica of one bottom side at 1/28.8: 6.25 uA; NB2 = the boost amplifiers' target for F1, F2 ----
XMB1 PB1 IBP VDDA VDDA sg13_lv_pmos w=10u l=2u ng=1 as=2.9p ad=2.9p ps=20.58u pd=20.58u $ replica current 6.25 uA at the mirrors' density
XMB1C VBN VCP PB1 VDDA sg13_lv_pmos w=15u l=1.5u ng=1 as=4.35p ad=4.35p ps=30.58u pd=30.58u $ cascode at the top cascodes' density
XMB2C VBN VCN NB2 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u $ replica cascode at XMC1/2's density: NB2 = VCN - Vgs(cascode), the sinks' Vds
XMB2 NB2 VBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u $ replica bottom at the bottom sources' density
* ---- boost amplifiers: hold F1, F2 at NB2 by driving the cascode gates (regulated cascode). Sized
* for settling and noise together (notes/failures.md): aux UGF well above the main loop's crossover
* (a 1 pF gate capacitor left a 30-50 ns tail, 1.2% at slow/125 C), and the mirrors long and narrow
* (low gm) so that the amplifier's own noise, which reaches the output through the folding nodes'
* capacitance, stays small ----
XMAT1 AT1 IBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ aux tail 10 uA: gm ~25 uS a side, the boost loop at ~2x the main crossover
XMA11 B1 F1 AT1 AT1 sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux input at F1 (~0.2 V: PMOS); W/L=1 at 5 uA for Vsg(aux) > Vgs(cascode) + Vdsat; light on F1
XMA12 AD1 NB2 AT1 AT1 sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux reference input at NB2
XMAL11 AD1 AD1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ aux mirror diode, W/L=0.25: low gm, so the mirror adds little to the aux noise
XMAL12 B1 AD1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ aux mirror output: B1 falls as F1 rises
XMAT2 AT2 IBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ aux tail 10 uA: gm ~25 uS a side, the boost loop at ~2x the main crossover
XMA21 B2 F2 AT2 AT2 sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux input at F2 (~0.2 V: PMOS); W/L=1 at 5 uA for Vsg(aux) > Vgs(cascode) + Vdsat; light on F2
XMA22 AD2 NB2 AT2 AT2 sg13_lv_pmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ aux reference input at NB2
XMAL21 AD2 AD2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ aux mirror diode, W/L=0.25: low gm, so the mirror adds little to the aux noise
XMAL22 B2 AD2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ aux mirror output: B2 falls as F2 rises
* ---- boost chopper: amplifier k senses F k (before the folding-node chopper) and drives the gate
* of whichever cascode F k reaches (straight in state A, crossed in state B), so that its noise and
* offset are chopped with the folding node's; break before make (the gates hold on XCG1/2) ----
XCGA1N G1 CHA B1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ state A: B1 to G1, TG n-half (light: G moves a few mV a swap)
XCGA1P G1 CHA_B B1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ TG p-half: conducts at G's ~0.7 V
XCGA2N G2 CHA B2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ state A: B2 to G2
XCGA2P G2 CHA_B B2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ TG p-half
XCGB1N G2 CHB B1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ state B: B1 to G2
XCGB1P G2 CHB_B B1 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ TG p-half
XCGB2N G1 CHB B2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ state B: B2 to G1
XCGB2P G1 CHB_B B2 VDDA sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ TG p-half
XCG1 G1 VSS cap_cmim w=10u l=10u $ 0.16 pF on the cascode gate: holds it while the boost chopper swaps (break before make); small, so the boost loop stays fast
XCG2 G2 VSS cap_cmim w=10u l=10u $ the same on G2
* ---- cascode gate voltages, made here so that they track this OTA's devices over the corners:
* VCN: a weak NMOS diode, so that NB2 (and F1/F2 through
* the boost) sits 0.20..0.25 V above VSS at every corner (the bias block's VCASN let it range from
* 0.15 to 0.33 V, into the cascodes' triode at fast/125 C with the output low); VCP likewise from
* VDDA for ~0.2 V across the top sources.
* Each gate is shared by both sides, so the diodes' noise reaches the outputs as common mode.
XMBN VCN IBP VDDA VDDA sg13_lv_pmos w=16u l=2u ng=1 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ 10 uA into the VCN diode (1 unit)
XMDN VCN VCN VSS VSS sg13_lv_nmos w=0.3u l=0.7u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ VCN diode, W/L=0.43 at 10 uA (1/19 of the cascodes' density): tuned with ota_ac for F1/F2 at 0.20..0.25 V over the corners
XMBP VCP VCN VSS VSS sg13_lv_nmos w=0.3u l=0.7u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 10 uA out of the VCP diode: a copy of the VCN diode, so that VCP comes from IBP alone (gated by VBN it waited for the replica, which waits for VCP: a slow start at slow/-40 C)
XMDP VCP VCP VDDA VDDA sg13_lv_pmos w=2.5u l=1.5u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u $ VCP diode, W/L=1.7 at 10 uA (1/9.6 of the PMOS cascodes' density, their L): ~0.2 V across the top sources at tt (ota_ac)
XCVN VCN VSS cap_cmim w=20u l=20u $ 0.6 pF: holds VCN (the replica cascode's gate) quiet
XCVP VCP VDDA cap_cmim w=20u l=20u $ 0.6 pF: holds VCP likewise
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
