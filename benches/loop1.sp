sdm loop1 bench: first integrator's differential and common-mode loop gain in each held phase
* Rows i1_pm_dm (loop1.pm_dm_deg, >= 60 deg) and i1_pm_cm (loop1.pm_cm_deg, >= 50 deg); each
* figure is printed once per held phase, and both are judged (the worst phase binds). Each reads 0
* unless the operating point is right (benches/loop_probe.spice: output CM and differential, A0).
* sc1 and ota1 with the real bias block, the OTA's inputs and its CMFB/CMCTL joint broken by the
* probes of benches/loop_probe.spice. Load: sc2's switched capacitors with their summing nodes held
* at 0.3 V and their outputs at 0.6 V by bench sources (ota2's virtual ground), as X1 sees them.
.param vdd=1.2 vddd=1.2 ph=1 vdm=0 idm=0 vcmi=0 icmi=0 vfix=0 vdfx=0
.include cells/ota1.spice
.include cells/sc1.spice
.include cells/sc2.spice
.include cells/bias.spice
.include benches/loop_phase.spice
Vinp inp_s 0 0.3
Rinp inp_s inp 1k
Vinn inn_s 0 0.3
Rinn inn_s inn 1k
xbias vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
* the second OTA's current input, as the bias block sees it: a kit PMOS diode from VDDA
XMibp2 ibp2 ibp2 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xsc vdda 0 inp inn refp refn vcm vgp vgn outp outn ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b sc1
xota vdda 0 ginp ginn outp outn ibp1 vocm ph1 ph1_b ph2 ph2_b cmfb cmctl ph1 ph1_b ph2 ph2_b ota1
xload vdda 0 outp outn refp refn vcm vocm vg2 vg2 o2 o2 ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b sc2
Vvg2 vg2 0 0.3
Vo2 o2 0 0.6
.include benches/loop_probe.spice
.end
