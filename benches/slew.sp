sdm slew bench: both integrators' large steps, output slew rate of X1 and X2 (design review M3)
* int1 and int2 with the real clkgen, dacdrv and bias, as in benches/settling.sp: inputs through
* 1 kohm, REFP/REFN/VCM through 100 ohm, CLK (2 MHz) from a kit inverter, the DAC bit from a kit
* flip-flop clocked by clkgen's own DCLK (the bit moves only after a phase has ended, design review
* L3), its D from a bench source (through two kit inverters) that changes mid-phase. Phase k runs
* from the CLK edge at ~100 + 250 k ns to the next one. Open loop: the bench sets every bit.
* Run-in, phases 0..4: U = 0, the bit +1, -1, +1, -1, +1, while the bias starts (supply ramp 50 ns,
* `uic`; at slow/-40 C the OTAs come up ~1 us after the ramp).
* The power-up leaves each integrator off zero (at tt ~+0.15 V on X1 and ~+0.37 V on X2 after two
* phases: the flip-flop's reset bit, -1, acts while the bias starts), and nothing in open loop pulls
* it back. Pattern, phases 5..10, chosen on the loop's equations (architecture section 1, ideal
* coefficients), U in full scale (+-0.5 V), Y the bit (D = 1 for Y = +1), times pol = +-1:
*   phase  5    6    7    8    9   10
*   U     -FS  -FS  -FS  -FS  +FS  -FS
*   Y     +1   +1   +1   -1   +1   -1
* With pol the sign of X2 at the end of the run-in (X2 >= 0: pol = +1), from any start with X1
* within +-0.2 V and pol X2 within 0..0.4 V, X1 takes the largest step there is (a1 FS + b1 Vref =
* 0.2 V) and X2 one of at least 0.175 V, each with both ends inside +-0.5 V (the OTA's range); the
* later phases drive both beyond it (not read). From zero (pol = +1) the ideal steps are X1 0,
* -0.2, -0.2, -0.2, -0.1, +0.1 V and X2 -0.075, -0.125, -0.225, -0.325, -0.225, -0.425 V. So the
* deck runs twice: to the end of the run-in (1.35 us) to read X2's sign, then, with pol set (the
* same circuit from the same power-up: the run-in repeats exactly), the whole pattern. U's edges
* are 20 ns after the clock edges, away from the sampling instants.
* Reading. Each phase's step is X at its end less X at the previous end, each read 1 ns before
* the CLK edge. A phase is checked when it starts inside +-0.5 V (the OTA's range) and the loop's
* equation (X2's from the X1 read at the previous end) puts its end there too: its step must then
* be the equation's within 15% + 15 mV (plates and finite gain differ by a few %); otherwise the
* integrator does not integrate as the loop says, and its rate is printed as 0 (the model bench
* fails). The equation's coefficients are the .params ka1, kb1h, ka2, kwb, kwd: the architecture's
* by default; model/blocks.py gives the ones built in the simulated netlist (each the mean of the
* two sides and paths, from model/caps.py), so a capacitor built other than drawn on paper moves
* the model's figures instead of stopping its bench. The pattern's choice above uses the
* architecture's. At a transfer the summing node jumps and
* the output follows it through Cf at once, against the step (a capacitive divider, as fast as the
* switches; up to ~0.5 V on X1): that is not the OTA's slew. Then the OTA drives the output the
* other way, in the step's direction, at most at its slew rate. So, over the checked phases whose
* step is at least 50 mV:
*   sr1_v_per_s, sr2_v_per_s: the largest rate of X1 and X2 (differential) in the step's direction,
*     each the slope of the output over a 5 ns window sliding on a 1 ns grid (the transient's
*     points interpolated onto it);
*   slew_steps1, slew_steps2: how many phases were read (a rate of 0 if none: the model bench fails);
*   slew_bad_steps1, slew_bad_steps2: checked phases whose step missed the equation's;
*   dx1_max_v, dx2_max_v: the largest step read, so that a reader sees the steps taken;
*   slew_pol: the pattern's sign.
.param vdd=1.2 vddd=1.2 tclk=500n pol=1
.param ka1=0.2 kb1h=0.1 ka2=0.5 kwb=0.125 kwd=0.075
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
* U: 0 through phase 4, then pol times the pattern; each value from 20 ns after its phase's start
Vinp inp_s 0 pwl(0 0.3 1370n 0.3 1370.3n {0.3 - 0.25 * pol} 2370n {0.3 - 0.25 * pol} 2370.3n {0.3 + 0.25 * pol}
+ 2620n {0.3 + 0.25 * pol} 2620.3n {0.3 - 0.25 * pol})
Rinp inp_s inp 1k
Vinn inn_s 0 pwl(0 0.3 1370n 0.3 1370.3n {0.3 + 0.25 * pol} 2370n {0.3 + 0.25 * pol} 2370.3n {0.3 - 0.25 * pol}
+ 2620n {0.3 - 0.25 * pol} 2620.3n {0.3 + 0.25 * pol})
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
* for 16 ns after each CLK edge (design review L2).
Vbp1 bp1 0 pulse(0 1u 100.5n 1n 1n 1n {tclk / 2})
Rbp1 bp1 0 1Meg
Vbp2 bp2 0 pulse(0 1u 104.5n 1n 1n 1n {tclk / 2})
Rbp2 bp2 0 1Meg
Vbp3 bp3 0 pulse(0 1u 108.5n 1n 1n 1n {tclk / 2})
Rbp3 bp3 0 1Meg
Vbp4 bp4 0 pulse(0 1u 112.5n 1n 1n 1n {tclk / 2})
Rbp4 bp4 0 1Meg
* D = Y(k) from the middle of phase k (225 + 250 k ns): 1 0 1 0 1 (run-in), then pol times + + + - + -
.param dhi = {vddd * (1 + pol) / 2} dlo = {vddd * (1 - pol) / 2}
Vd d_s 0 pwl(0 0 225n 0 225.3n {vddd} 475n {vddd} 475.3n 0 725n 0 725.3n {vddd} 975n {vddd} 975.3n 0
+ 1225n 0 1225.3n {vddd} 1475n {vddd} 1475.3n {dhi} 2225n {dhi} 2225.3n {dlo} 2475n {dlo} 2475.3n {dhi}
+ 2725n {dhi} 2725.3n {dlo})
xdrvd1 d_b d_s vddd 0 sg13g2_inv_1
xdrvd2 d d_b vddd 0 sg13g2_inv_1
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
* the equation's coefficients, as vectors for the .control part
.csparam ka1={ka1} kb1h={kb1h} ka2={ka2} kwb={kwb} kwd={kwd}
.save v(x1p) v(x1n) v(x2p) v(x2n)
.control
set num_threads=1
* the run-in alone: X2's sign at its end sets the pattern's
tran 1n 1.35u uic
let x2run = v(x2p) - v(x2n)
meas tran x2start find x2run at=1349n
let slew_pol = 1
if x2start < 0
  let slew_pol = -1
end
alterparam pol = $&slew_pol
reset
tran 1n 2.86u uic
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
* onto a 1 ns grid (tran's step): index i is time i ns
linearize x1d x2d
* the pattern's sign, from the first run's plot (tran1)
let slew_pol = tran1.slew_pol
* for phases 5..10 (index i = k - 5): the input sampled in the phase before, U(k-1), and the bits
* that the DAC uses, Y(k-1) and Y(k-2) (the run-in's Y(3) = -1 and Y(4) = +1 are not mirrored)
let uprev = vector(6) * 0
let yp1 = vector(6) * 0
let yp2 = vector(6) * 0
let uprev[1] = -0.5 * slew_pol
let uprev[2] = -0.5 * slew_pol
let uprev[3] = -0.5 * slew_pol
let uprev[4] = -0.5 * slew_pol
let uprev[5] = 0.5 * slew_pol
let yp1[0] = 1
let yp1[1] = slew_pol
let yp1[2] = slew_pol
let yp1[3] = slew_pol
let yp1[4] = -slew_pol
let yp1[5] = slew_pol
let yp2[0] = -1
let yp2[1] = 1
let yp2[2] = slew_pol
let yp2[3] = slew_pol
let yp2[4] = slew_pol
let yp2[5] = -slew_pol
let srv = vector(2) * 0
let nqv = vector(2) * 0
let nbv = vector(2) * 0
let dmv = vector(2) * 0
let m = 0
while m < 2
  if m = 0
    let xs = x1d
  else
    let xs = x2d
  end
  let k = 5
  while k < 11
    let i = k - 5
    let a = 100 + 250 * k
    let b = a + 250
    let a1 = a - 1
    let b1 = b - 1
    let bw = b - 5
    let aw = a + 5
    let xa = xs[$&a1]
    let xb = xs[$&b1]
    let step = xb - xa
    * the loop's step with the coefficients (by default a1 = 0.2, b1/2 = 0.1, a2 = 0.5,
    * wb = 0.125, wd = 0.075; Vref = 0.5 V); X2's from X1 at the previous phase's end
    if m = 0
      let ideal = ka1 * uprev[$&i] - 0.5 * kb1h * (yp1[$&i] + yp2[$&i])
    else
      let ideal = ka2 * x1d[$&a1] - 0.5 * (kwb * (yp1[$&i] + yp2[$&i]) + kwd * (yp1[$&i] - yp2[$&i]))
    end
    if abs(xa) <= 0.5 & abs(xa + ideal) <= 0.5
      if abs(step - ideal) > 0.15 * abs(ideal) + 0.015
        let nbv[$&m] = nbv[$&m] + 1
      else
        if abs(step) >= 0.05
          let dir = step / abs(step)
          let rate = dir * (xs[$&aw,$&b] - xs[$&a,$&bw]) / 5n
          let r = vecmax(rate)
          if r > srv[$&m]
            let srv[$&m] = r
          end
          if abs(step) > dmv[$&m]
            let dmv[$&m] = abs(step)
          end
          let nqv[$&m] = nqv[$&m] + 1
        end
      end
    end
    let k = k + 1
  end
  * an integrator that missed a step inside its range does not integrate as the loop says: no rate
  if nbv[$&m] > 0
    let srv[$&m] = 0
  end
  let m = m + 1
end
let sr1_v_per_s = srv[0]
let sr2_v_per_s = srv[1]
let slew_steps1 = nqv[0]
let slew_steps2 = nqv[1]
let slew_bad_steps1 = nbv[0]
let slew_bad_steps2 = nbv[1]
let dx1_max_v = dmv[0]
let dx2_max_v = dmv[1]
print sr1_v_per_s sr2_v_per_s slew_steps1 slew_steps2 slew_bad_steps1 slew_bad_steps2
print dx1_max_v dx2_max_v slew_pol
.endc
.end
