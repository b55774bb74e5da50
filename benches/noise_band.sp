noise_band: in-band noise of the first integrator, white and flicker, with OTA1's chopper (design review M1)
* AN ESTIMATE, NOT A SIMULATION OF THE SAMPLED NOISE: ngspice has no periodic noise analysis. The
* circuit is the first integrator as the modulator has it (top/int1.spice: sc1, ota1 and its chopper
* wiring), with the real bias block and sc2 as its load, frozen in each phase as in the loop
* benches (benches/loop_phase.spice: every clock and DAC line at DC, the bit at 1). This deck holds
* the circuit; model/noise_band.py (the bench's command) adds the test sources and the control
* lines, runs it and does the arithmetic:
*  - white: .noise of the read-outs over 1 kHz..10 GHz, every source but flicker (the charge frozen
*    on the capacitors when a phase ends, as benches/noise1.sp), per sample, in the noisier phase;
*    a sample's white noise spreads over 0..fs/2, so 1/OSR of it lands in the 20 kHz band;
*  - flicker: .noise over 61 Hz..20 kHz of each device's flicker (MOS) and 1/f (resistor) noise at
*    the transfer read-out, in each held phase. A slow noise at the summing node reaches the
*    modulator input times (C1 + 2 Cd1)/C1 (the floating bilinear DAC carries 2 Cd1 of it a
*    phase), which the read-out weights (kd = 2 Cd1/C1, from the netlist's capacitors). What is
*    left in the band is the mean of the two phases' signed transfers: a device that the chopper
*    swaps reaches the read-out with opposite signs in the two phases (cancelled), one it does not
*    swap with the same sign (kept). The signs come from small-signal transfers of test currents
*    into each of ota1's nets (AC, 1 kHz) in each phase; every other block's flicker is kept whole.
* The DC point: 10 Mohm bench paths, each in series with an ideal 1 MH so that they are open in the
* band (output to summing node, summing node to a bench source, outputs and a bench source to the
* CMFB node), trimmed so that the outputs sit at VOCM with no differential (benches/loop_probe.spice
* explains why); the paths' own noise is not counted (they are not in the circuit).
* Read-outs (noiseless behavioural sources), P side less N side. Path A samples in phase 1 and
* transfers in phase 2, path B the other way round; Cd1's plate b is on the summing node in phase 1,
* plate a in phase 2. nq: the transfer path's v1 + kd s (v1 across C1, s across Cd1, summing-side
* plate less the other); nsmp: the sampling path's v1 (its noise enters as the input does).
.param vdd=1.2 vddd=1.2 ph=1 vfix=0 vdfx=0 kd=1
.include cells/ota1.spice
.include cells/sc1.spice
.include cells/sc2.spice
.include cells/bias.spice
.include top/int1.spice
.include benches/loop_phase.spice
Vinp inp_s 0 dc 0.3 ac 0
Rinp inp_s inp 1k
Vinn inn_s 0 dc 0.3 ac 0
Rinn inn_s inn 1k
xbias vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
* the second OTA's current input, as the bias block sees it: a kit PMOS diode from VDDA
XMibp2 ibp2 ibp2 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xi1 vdda 0 inp inn refp refn vcm outp outn ibp1 vocm ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b int1
xload vdda 0 outp outn refp refn vcm vocm vg2 vg2 o2 o2 ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b sc2
Vvg2 vg2 0 0.3
Vo2 o2 0 0.6
* DC paths (10 Mohm in series with 1 MH: DC only) and trims
Rdcp outp dcp1 10Meg
Ldcp dcp1 xi1.vgp 1Meg
Rdcpg xi1.vgp dcp2 10Meg
Ldcpg dcp2 vdfp 1Meg
Rdcn outn dcn1 10Meg
Ldcn dcn1 xi1.vgn 1Meg
Rdcng xi1.vgn dcn2 10Meg
Ldcng dcn2 vdfn 1Meg
Vdfp vdfp 0 {vdfx}
Vdfn vdfn 0 {-vdfx}
Rcmp outp dcc1 10Meg
Lcmp dcc1 xi1.cm 1Meg
Rcmn outn dcc2 10Meg
Lcmn dcc2 xi1.cm 1Meg
Vfix vfix 0 {vfix}
Rcmf vfix dcc3 10Meg
Lcmf dcc3 xi1.cm 1Meg
Bq nq 0 v = {ph} * ((v(xi1.xsc.rbp) - v(xi1.xsc.lbp) + {kd} * (v(xi1.xsc.dbp) - v(xi1.xsc.dap)))
+ - (v(xi1.xsc.rbn) - v(xi1.xsc.lbn) + {kd} * (v(xi1.xsc.dbn) - v(xi1.xsc.dan))))
+ + (1 - {ph}) * ((v(xi1.xsc.rap) - v(xi1.xsc.lap) + {kd} * (v(xi1.xsc.dap) - v(xi1.xsc.dbp)))
+ - (v(xi1.xsc.ran) - v(xi1.xsc.lan) + {kd} * (v(xi1.xsc.dan) - v(xi1.xsc.dbn))))
Bsmp nsmp 0 v = {ph} * ((v(xi1.xsc.rap) - v(xi1.xsc.lap)) - (v(xi1.xsc.ran) - v(xi1.xsc.lan)))
+ + (1 - {ph}) * ((v(xi1.xsc.rbp) - v(xi1.xsc.lbp)) - (v(xi1.xsc.rbn) - v(xi1.xsc.lbn)))
