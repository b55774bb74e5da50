sdm loop2 bench: second integrator's differential and common-mode loop gain in each held phase
* Rows i2_pm_dm (loop2.pm_dm_deg, >= 60 deg) and i2_pm_cm (loop2.pm_cm_deg, >= 50 deg); each
* figure is printed once per held phase, and both are judged (the worst phase binds). Each reads 0
* unless the operating point is right (benches/loop_probe.spice: output CM and differential, A0).
* sc2 and ota2 with the real bias block, the OTA's inputs and its CMFB/CMCTL joint broken by the
* probes of benches/loop_probe.spice. X1 comes from bench sources at VOCM through 1 kohm (the first
* OTA's output); the load is the real comparator, held in reset (STROBE low).
.param vdd=1.2 vddd=1.2 ph=1 vdm=0 idm=0 vcmi=0 icmi=0 vfix=0 vdfx=0
.include cells/ota2.spice
.include cells/sc2.spice
.include cells/bias.spice
.include cells/comparator.spice
.include benches/loop_phase.spice
Vx1p x1p_s 0 0.6
Rx1p x1p_s x1p 1k
Vx1n x1n_s 0 0.6
Rx1n x1n_s x1n 1k
xbias vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
* the first OTA's current input, as the bias block sees it: a kit PMOS diode from VDDA
XMibp1 ibp1 ibp1 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xsc vdda 0 x1p x1n refp refn vcm vocm vgp vgn outp outn ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b sc2
xota vdda 0 ginp ginn outp outn ibp2 vcasn vcasp vocm ph1 ph1_b ph2 ph2_b cmfb cmctl ota2
xcmp vdda vddd 0 outp outn strobe dclk rst_n q comparator
Vstrobe strobe 0 0
Vdclk dclk 0 0
Vrstn rst_n 0 {vddd}
.include benches/loop_probe.spice
.end
