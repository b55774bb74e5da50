* int1: the first integrator, sc1's switched capacitors around ota1.
* The summing node VGP (charged by the P-side input capacitors, Cf1 to OUTP) drives the OTA's
* inverting input INN, VGN its INP, so X1 = OUTP - OUTN = +a1 U per transfer. The OTA's CMFB output
* is joined to the gate it controls (CMCTL) here; the loop bench breaks the CM loop at that joint.
* The OTA's chopper swaps with the phases (CHA = PH1, CHB = PH2, and their complements): state A in
* phase 1, state B in phase 2 (cells/ota1.spice).
.subckt int1 VDDA VSS INP INN REFP REFN VCM OUTP OUTN IBP VOCM
+ PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B
xsc VDDA VSS INP INN REFP REFN VCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B
+ DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B sc1
xota VDDA VSS VGN VGP OUTP OUTN IBP VOCM PH1 PH1_B PH2 PH2_B CM CM PH1 PH1_B PH2 PH2_B ota1
.ends int1
