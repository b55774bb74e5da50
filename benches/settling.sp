sdm settling bench: first integrator, full-scale steps, error against a 10x longer phase
* Row settling (slow corner at -40 C and 125 C), figure settling.err_pct.
* int1 with the real clkgen, dacdrv and bias, loaded by the whole second integrator (int2), runs a
* fixed pattern: the input at +FS for two phases and -FS for two (U = +-0.5 V; its edges 20 ns
* after the clock edges, away from the sampling instants), the DAC bit
* (dacdrv's Q, from a kit flip-flop clocked by clkgen's own DCLK, as in the modulator, so the bit
* moves only after the phase has ended: design review L3; its D from a bench source that changes
* mid-phase) at 1, 0, 0, 1 for phases 0..3. X1 then steps by about 0.17 and 0.2 V in turn, up and down: the
* largest steps it takes in operation (a1 FS + b1 Vref = 0.2 V), here the full-scale step. The same
* circuit runs twice: with the 2 MHz clock, and with a clock 10x slower (alterparam: one circuit,
* one mismatch sample), each from a 50 ns supply ramp (`uic`, as the whole-modulator benches). X1 is
* read 1 ns before each clock edge that ends a phase, for 13 phase ends after 16 phases of run-in.
* Each phase's step (X1 at its end less X1 at the previous end) is compared between the two runs,
* so that the integrator's state offset from power-up (which the two runs do not share) cancels:
* err_pct = 100 * max over 12 phases |step(fast run) - step(slow run)| / 0.2 V, a magnitude.
.param vdd=1.2 vddd=1.2 tclk=500n
.include cells/ota1.spice
.include cells/ota2.spice
.include cells/sc1.spice
.include cells/sc2.spice
.include cells/clkgen.spice
.include cells/dacdrv.spice
.include cells/bias.spice
.include top/int1.spice
.include top/int2.spice
Vdda vdda_s 0 pwl(0 0 50n {vdd})
Rdda vdda_s vdda 1
Cdda vdda 0 1n
Vddd vddd_s 0 pwl(0 0 50n {vddd})
Rddd vddd_s vddd 1
Cddd vddd 0 1n
Vinp inp_s 0 pulse(0.55 0.05 {120n + tclk} 0.3n 0.3n {tclk - 0.3n} {2 * tclk})
Rinp inp_s inp 1k
Vinn inn_s 0 pulse(0.05 0.55 {120n + tclk} 0.3n 0.3n {tclk - 0.3n} {2 * tclk})
Rinn inn_s inn 1k
Vrefp refp_s 0 0.55
Rrefp refp_s refp 100
Vrefn refn_s 0 0.05
Rrefn refn_s refn 100
Vvcm vcm_s 0 0.3
Rvcm vcm_s vcm 100
Vclk clk_s 0 pulse({vddd} 0 100n 0.3n 0.3n {tclk / 2 - 0.3n} {tclk})
xclkdrv clk clk_s vddd 0 sg13g2_inv_4
* A numerical aid, not part of the circuit, as in benches/sdm_env.spice: a time point every 1 ns
* for 16 ns after each CLK edge (every tclk/2 from 100 ns). Without it the run stopped with
* 'timestep too small' at 2.36 us at slow/-40 C once the bit came from the flip-flop; with 8 ns, the
* 10x slower run (10 ns steps) stopped 9 ns after an edge at slow/125 C (design review L2).
Vbp1 bp1 0 pulse(0 1u 100.5n 1n 1n 1n {tclk / 2})
Rbp1 bp1 0 1Meg
Vbp2 bp2 0 pulse(0 1u 104.5n 1n 1n 1n {tclk / 2})
Rbp2 bp2 0 1Meg
Vbp3 bp3 0 pulse(0 1u 108.5n 1n 1n 1n {tclk / 2})
Rbp3 bp3 0 1Meg
Vbp4 bp4 0 pulse(0 1u 112.5n 1n 1n 1n {tclk / 2})
Rbp4 bp4 0 1Meg
Vd d 0 pulse(0 {vddd} {100n + 1.25 * tclk} 0.3n 0.3n {tclk - 0.3n} {2 * tclk})
* the flip-flop starts from a reset (released at 60 ns, after the supply ramp, before the first DCLK)
Vrst rst_n 0 pwl(0 0 60n 0 60.3n {vddd})
xff q qn dclk d rst_n vddd 0 sg13g2_dfrbp_1
xclk vddd 0 clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe dclk clkgen
xbias vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
xdac vddd 0 q ph1 ph2 dclk dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b dacdrv
xi1 vdda 0 inp inn refp refn vcm x1p x1n ibp1 vcasn vcasp vocm
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b int1
xi2 vdda 0 x1p x1n refp refn vcm x2p x2n ibp2 vcasn vcasp vocm
+ ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b int2
* the strobe's load: a kit inverter in place of the comparator's clock input
xstrld strobe_ld strobe vddd 0 sg13g2_inv_1
.save v(x1p) v(x1n)
.control
set num_threads=1
tran 1n 7.5u uic
let xd = v(x1p) - v(x1n)
let xa = vector(13)
let k = 0
while k < 13
  let tt = 100n + (k + 17) * 250n - 1n
  meas tran xv find xd at=$&tt
  let xa[k] = xv
  let k = k + 1
end
alterparam tclk=5u
reset
tran 10n 72.8u uic
let xd = v(x1p) - v(x1n)
let xb = vector(13)
let k = 0
while k < 13
  let tt = 100n + (k + 17) * 2.5u - 1n
  meas tran xv find xd at=$&tt
  let xb[k] = xv
  let k = k + 1
end
let emax = 0
let k = 1
while k < 13
  let e = abs((tran1.xa[k] - tran1.xa[k - 1]) - (xb[k] - xb[k - 1]))
  if e > emax
    let emax = e
  end
  let k = k + 1
end
let err_pct = 100 * emax / 0.2
print err_pct
.endc
.end
