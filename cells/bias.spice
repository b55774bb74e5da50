* bias: constant-gm (beta-multiplier) reference for the sdm OTAs, IHP SG13G2 sg13_lv.
* Iref ~10 uA at tt set by dVgs(MN1, MN2 = 4x MN1) over an rsil resistor; PMOS core mirror;
* cascoded NMOS current sinks IBP1 (10 uA, ota1) and IBP2 (5 uA, ota2); VCASN / VCASP from
* diode-connected long devices; VOCM = VDDA/2 from two equal stacked PMOS diodes (bulk at source),
* decoupled by a MIM capacitor; start-up kicks VBP low while VBN is off.
.subckt bias VDDA VSS IBP1 IBP2 VCASN VCASP VOCM
* ---- beta-multiplier core --------------------------------------------------------------
XMN1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ unit diode: 10 uA, L=2u for ro and matching with the sinks
XMN2 VBP VBN NR VSS sg13_lv_nmos w=16u l=2u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u $ K=4 units: dVgs ~ n*UT*ln4 in weak inversion
XR1a NR NR1_1 VSS rsil w=0.5u l=33.8u $ with XR2 ~9.46 kohm in series (tt): Iref ~10 uA from dVgs ~50 mV; ten segments of 33.8 um a half, as drawn (each segment's heads add ~18 ohm: 4.73 kohm a half, as one 350 um resistor)
XR1b NR1_1 NR1_2 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1c NR1_2 NR1_3 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1d NR1_3 NR1_4 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1e NR1_4 NR1_5 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1f NR1_5 NR1_6 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1g NR1_6 NR1_7 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1h NR1_7 NR1_8 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1i NR1_8 NR1_9 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR1j NR1_9 NR2 VSS rsil w=0.5u l=33.8u $ segment of XR1
XR2a NR2 NR2_1 VSS rsil w=0.5u l=33.8u $ second half of the reference resistor, ten segments as XR1
XR2b NR2_1 NR2_2 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2c NR2_2 NR2_3 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2d NR2_3 NR2_4 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2e NR2_4 NR2_5 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2f NR2_5 NR2_6 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2g NR2_6 NR2_7 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2h NR2_7 NR2_8 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2i NR2_8 NR2_9 VSS rsil w=0.5u l=33.8u $ segment of XR2
XR2j NR2_9 VSS VSS rsil w=0.5u l=33.8u $ segment of XR2
XMP1 VBP VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ PMOS mirror diode, 10 uA at moderate inversion, L=2u for ro
XMP2 VBN VBP VDDA VDDA sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ 1:1 with MP1: closes the beta-multiplier loop
* ---- start-up ---------------------------------------------------------------------------
XMS1 SU VSS VDDA VDDA sg13_lv_pmos w=0.5u l=20u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u $ weak always-on pull-up (~0.1 uA): SU high while the core is off
XMS2 SU VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ pulls SU low once VBN is up (sinks >> MS1's current)
XMS3 VBP SU VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ kick: pulls VBP down while SU is high, off in operation
* ---- output current sinks (cascoded) -----------------------------------------------------
XMO1 NO1 VBN VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u $ 1 unit: 10 uA into ota1's IBP diode
XMO1C IBP1 VCASN NO1 VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ cascode: high output resistance, IBP1 free to sit at VDDA-Vsg
XMO2 NO2 VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half unit: 5 uA into ota2's IBP diode
XMO2C IBP2 VCASN NO2 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ cascode of the IBP2 sink
* ---- cascode gate voltages -----------------------------------------------------------------
XMP3 VCASN VBP VDDA VDDA sg13_lv_pmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ half unit: 5 uA into the VCASN diode
XMN3 VCASN VCASN VSS VSS sg13_lv_nmos w=1u l=5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ low W/L diode: VCASN ~ Vgs(cascode) + ~0.2 V for the NMOS current sources
XMN4 VCASP VBN VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u $ half unit: 5 uA out of the VCASP diode
XMP4 VCASP VCASP VDDA VDDA sg13_lv_pmos w=1u l=1.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ low W/L diode: VDDA-VCASP ~ Vsg(cascode) + ~0.2 V for the PMOS sources
* ---- VOCM = VDDA/2 --------------------------------------------------------------------------
XMV1 VOCM VOCM VDDA VDDA sg13_lv_pmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ upper diode; long L keeps the current < 1 uA
XMV2 VSS VSS VOCM VOCM sg13_lv_pmos w=1u l=10u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ equal lower diode, bulk at its source: equal Vsg, VOCM = VDDA/2
XCV VOCM VSS cap_cmim w=30u l=30u $ 1.35 pF: keeps VOCM quiet against the CMFB capacitors' kicks
.ends bias
