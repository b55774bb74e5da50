* int2: the second integrator, sc2's switched capacitors around ota2 (same conventions as int1:
* VGP to the OTA's INN, X2 = OUTP - OUTN = +a2 X1 per transfer less the DAC's wb and wd charges).
.subckt int2 VDDA VSS X1P X1N REFP REFN VCM OUTP OUTN IBP VCASN VCASP VOCM
+ PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B
xsc VDDA VSS X1P X1N REFP REFN VCM VOCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B
+ DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B sc2
xota VDDA VSS VGN VGP OUTP OUTN IBP VCASN VCASP VOCM PH1 PH1_B PH2 PH2_B CM CM ota2
.ends int2
