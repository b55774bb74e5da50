sdm settling bench: first integrator, full-scale steps, error against a 10x longer phase
* Row settling (slow corner at -40 C and 125 C), figure settling.err_pct.
* int1 with the real clkgen, dacdrv and bias, loaded by the whole second integrator (int2), runs a
* fixed pattern: the input at +FS for two phases and -FS for two (U = +-0.5 V; its edges 20 ns
* after the clock edges, away from the sampling instants), the DAC bit
* (dacdrv's Q, from a kit flip-flop clocked by clkgen's own DCLK, as in the modulator, so the bit
* moves only after the phase has ended: design review L3; its D from a bench source that changes
* mid-phase) at 1, 0, 0, 1 for phases 0..3. X1 then steps by about 0.17 and 0.2 V in turn, up and down: the
* largest steps it takes in operation (a1 FS + b1 Vref = 0.2 V), here the full-scale step. The same
* circuit runs twice (alterparam: one circuit, one mismatch sample), each from a 50 ns supply ramp
* (`uic`, as the whole-modulator benches) and 16 phases of run-in at 2 MHz; from there (t0 =
* 4.1 us) one run goes on at 2 MHz and the other with a clock 10x slower (tclk = 5 us). Both runs
* share the power-up and the run-in, so they reach t0 with the same integrator state, and the 10x
* slower one steps over the same X1 levels (the OTA's gain falls with its swing, so a step's static
* error depends on where it is taken). X1 is read 1 ns before each clock edge that ends a phase, for
* 13 phase ends after t0. Each phase's step (X1 at its end less X1 at the previous end) is compared:
* err_pct = 100 * max over 12 phases |step(fast run) - step(slow run)| / 0.2 V, a magnitude.
* (The first bench ran the slow run at 200 kHz from power-up. Its own power-up then left X1 at
* 0.27..0.57 V, beyond the 0.4 V of design review R1, where the re-sized ota1's gain is ~40 dB, and
* its steps fell 1.3% short for that alone: notes/failures.md.)
* Each stimulus is a 2 MHz source until t0 - 100 ns and a {tclk} source from there, joined by a
* behavioural blend at an instant where both sit at the same level (so no edge is made there);
* with tclk = 500 ns the two are one waveform.
.param vdd=1.2 vddd=1.2 tclk=500n t0=4.1u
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
* the join: 0 before t0 - 100 ns, 1 after (a 0.2 ns tanh), where every 2 MHz source and its {tclk}
* twin are at the same level (CLK in phase 2, the input at -FS, the bit pattern at 1)
Bw w 0 v = 0.5 + 0.5 * tanh((time - {t0} + 100n) / 0.2n)
Vinpf inpf 0 pulse(0.55 0.05 620n 0.3n 0.3n 499.7n 1u)
Vinps inps 0 pulse(0.05 0.55 {t0 + 20n} 0.3n 0.3n {tclk - 0.3n} {2 * tclk})
Binp inp_s 0 v = (1 - v(w)) * v(inpf) + v(w) * v(inps)
Rinp inp_s inp 1k
Vinnf innf 0 pulse(0.05 0.55 620n 0.3n 0.3n 499.7n 1u)
Vinns inns 0 pulse(0.55 0.05 {t0 + 20n} 0.3n 0.3n {tclk - 0.3n} {2 * tclk})
Binn inn_s 0 v = (1 - v(w)) * v(innf) + v(w) * v(inns)
Rinn inn_s inn 1k
Vrefp refp_s 0 0.55
Rrefp refp_s refp 100
Vrefn refn_s 0 0.05
Rrefn refn_s refn 100
Vvcm vcm_s 0 0.3
Rvcm vcm_s vcm 100
Vclkf clkf 0 pulse({vddd} 0 100n 0.3n 0.3n 249.7n 500n)
Vclks clks 0 pulse({vddd} 0 {t0} 0.3n 0.3n {tclk / 2 - 0.3n} {tclk})
Bclk clk_s 0 v = (1 - v(w)) * v(clkf) + v(w) * v(clks)
xclkdrv clk clk_s vddd 0 sg13g2_inv_4
* A numerical aid, not part of the circuit, as in benches/sdm_env.spice: a time point every 1 ns
* for 16 ns after each CLK edge (every 250 ns from 100 ns, and every tclk/2 from t0). Without it the
* run stopped with 'timestep too small' at 2.36 us at slow/-40 C once the bit came from the
* flip-flop; with 8 ns, the 10x slower run (10 ns steps) stopped 9 ns after an edge at slow/125 C
* (design review L2).
Vbp1 bp1 0 pulse(0 1u 100.5n 1n 1n 1n 250n)
Rbp1 bp1 0 1Meg
Vbp2 bp2 0 pulse(0 1u 104.5n 1n 1n 1n 250n)
Rbp2 bp2 0 1Meg
Vbp3 bp3 0 pulse(0 1u 108.5n 1n 1n 1n 250n)
Rbp3 bp3 0 1Meg
Vbp4 bp4 0 pulse(0 1u 112.5n 1n 1n 1n 250n)
Rbp4 bp4 0 1Meg
Vbp5 bp5 0 pulse(0 1u {t0 + 0.5n} 1n 1n 1n {tclk / 2})
Rbp5 bp5 0 1Meg
Vbp6 bp6 0 pulse(0 1u {t0 + 4.5n} 1n 1n 1n {tclk / 2})
Rbp6 bp6 0 1Meg
Vbp7 bp7 0 pulse(0 1u {t0 + 8.5n} 1n 1n 1n {tclk / 2})
Rbp7 bp7 0 1Meg
Vbp8 bp8 0 pulse(0 1u {t0 + 12.5n} 1n 1n 1n {tclk / 2})
Rbp8 bp8 0 1Meg
Vdf df 0 pulse(0 {vddd} 725n 0.3n 0.3n 499.7n 1u)
Vds ds 0 pulse({vddd} 0 {t0 + 0.25 * tclk} 0.3n 0.3n {tclk - 0.3n} {2 * tclk})
Bd d 0 v = (1 - v(w)) * v(df) + v(w) * v(ds)
* the flip-flop starts from a reset (released at 60 ns, after the supply ramp, before the first DCLK)
Vrst rst_n 0 pwl(0 0 60n 0 60.3n {vddd})
xff q qn dclk d rst_n vddd 0 sg13g2_dfrbp_1
xclk vddd 0 clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe dclk clkgen
xbias vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
xdac vddd 0 q ph1 ph2 dclk dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b dacdrv
xi1 vdda 0 inp inn refp refn vcm x1p x1n ibp1 vocm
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
  let tt = 4.1u + (k + 1) * 250n - 1n
  meas tran xv find xd at=$&tt
  let xa[k] = xv
  let k = k + 1
end
alterparam tclk=5u
reset
tran 10n 37u uic
let xd = v(x1p) - v(x1n)
let xb = vector(13)
let k = 0
while k < 13
  let tt = 4.1u + (k + 1) * 2.5u - 1n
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
