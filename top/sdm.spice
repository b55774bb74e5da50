* sdm: the whole modulator. Include after cells/*.spice and top/int1.spice, top/int2.spice.
* Pins: VDDA, VDDD, one ground VSS; differential input INP/INN (0.3 V common mode, full scale
* +-0.5 V differential); REFP 0.55 V, REFN 0.05 V, VCM 0.3 V; CLK (2 MHz), RST_N (active low);
* DOUT (the bit, changes just after DCLK rises) and DCLK (4 MHz; sample DOUT on its falling edge).
* The flip-flop's Q (which also drives dacdrv) and clkgen's DCK (a node of the self-timed loop) reach
* the pins through kit buffers, so a load on a pin loads neither (design review L6).
.subckt sdm VDDA VDDD VSS INP INN REFP REFN VCM CLK RST_N DOUT DCLK
xclk VDDD VSS CLK PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B STROBE DCK clkgen
xbias VDDA VSS IBP1 IBP2 VCASN VCASP VOCM bias
xi1 VDDA VSS INP INN REFP REFN VCM X1P X1N IBP1 VOCM
+ PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B int1
xi2 VDDA VSS X1P X1N REFP REFN VCM X2P X2N IBP2 VCASN VCASP VOCM
+ PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B int2
xcmp VDDA VDDD VSS X2P X2N STROBE DCK RST_N Q comparator
xdac VDDD VSS Q PH1 PH2 DCK DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B dacdrv
xbq DOUT Q VDDD VSS sg13g2_buf_2 $ kit buffer: the pin's load stays off Q and its R11 margin
xbd DCLK DCK VDDD VSS sg13g2_buf_2 $ kit buffer: the pin's load stays off the self-timed loop
.ends sdm
