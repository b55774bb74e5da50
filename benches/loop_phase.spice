* Held phase of the loop benches: every clock and DAC line at a DC level set by ph (1: phase 1
* held, 0: phase 2 held), with the bit at 1; supplies, input and references as in the
* whole-modulator benches (input at 0.3 V common mode through 1 kohm, references through 100 ohm).
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1
Vrefp refp_s 0 0.55
Rrefp refp_s refp 100
Vrefn refn_s 0 0.05
Rrefn refn_s refn 100
Vvcm vcm_s 0 0.3
Rvcm vcm_s vcm 100
Vph1 ph1 0 {vddd * ph}
Vph1b ph1_b 0 {vddd * (1 - ph)}
Vph1e ph1e 0 {vddd * ph}
Vph1eb ph1e_b 0 {vddd * (1 - ph)}
Vph2 ph2 0 {vddd * (1 - ph)}
Vph2b ph2_b 0 {vddd * ph}
Vph2e ph2e 0 {vddd * (1 - ph)}
Vph2eb ph2e_b 0 {vddd * ph}
Vdp1 dp1 0 {vddd * ph}
Vdp1b dp1_b 0 {vddd * (1 - ph)}
Vdn1 dn1 0 0
Vdn1b dn1_b 0 {vddd}
Vdp2 dp2 0 {vddd * (1 - ph)}
Vdp2b dp2_b 0 {vddd * ph}
Vdn2 dn2 0 0
Vdn2b dn2_b 0 {vddd}
Vwp wp 0 {vddd}
Vwpb wp_b 0 0
Vwn wn 0 0
Vwnb wn_b 0 {vddd}
