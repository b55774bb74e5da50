* clkgen: two-phase non-overlapping clock generator for sdm (VDDD domain), slim version.
* PH1 high while CLK is high, PH2 while CLK is low, never both high. One chain, shared by both
* gaps, orders every edge of a gap:
*   PHx falls -> STROBE = NOR(PH1,PH2) rises (the gap itself; the comparator samples X2)
*   -> slow stage D1 -> DCLK rises (after the comparator's decision; the flip-flop takes Y(n))
*   -> the other phase's latch is set by DCLK through a deliberately weak pull-down (D2, ~0.7 ns:
*      Q settles one clock-to-Q after DCLK, >= 1.2 ns before the DAC lines rise)
*   -> PHy, PHy_B, PHyE, PHyE_B rise together; STROBE falls with PHy's rise, DCLK one D1 later.
* The early phases fall straight from CLK; the late phases fall from CLK delayed by one slow
* stage (the PHxE lead). Phase latch x: hx = NOR(DCLK, nx), nx = NOR(ckd(x), hx): set by DCLK in
* the gap, cleared by the delayed clock edge that ends the phase. Start-up: with CLK low the
* PH2 latch is set by the first DCLK (STROBE is high while both phases are low): no reset needed.
* Slow stages: long-channel inverters into a MIM cap, squared by a kit inverter; long L slows
* when hot, which offsets the fast corner (same scheme as the former gap chain). benches/timing.sp:
* gap 3.70 ns (tt), 4.29 (slow), 3.77 (fast); PHxE lead 2.09 / 2.44 / 2.20 ns; DCLK 2.47 / 2.83 /
* 2.62 ns after the phase falls (a 1 mV decision takes 1.00 ns at slow, benches/comparator.sp).
.subckt clkgen VDDD VSS CLK PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B STROBE DCLK

* ---- clock input and the delayed clock (PHxE lead) ----
XI0 ckb CLK VDDD VSS sg13g2_inv_1  $ complement for the PH2 early gate; one small load on CLK
XNK sk CLK VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead stage: long L, weak; ~2 ns into the cap below
XPK sk CLK VDDD VDDD sg13_lv_pmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ 2x NMOS width balances rise/fall
XCK sk VSS cap_cmim w=5u l=5u  $ 37.5 fF: sets the ~1.5 ns lead with the long-L stage
XI1 kd sk VDDD VSS sg13g2_inv_1  $ squares the slow ramp: delayed clock, true
XI2 kdb kd VDDD VSS sg13g2_inv_1  $ delayed clock, complement; drives the PH1 latch gate

* ---- phase 1 (CLK high) ----
XNH1a h1 DCLK VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ weak: DCLK sets the latch ~0.7 ns late (D2, after Q settles)
XNH1b h1 n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ holds h1 low while the phase is on
XPH1a ph1m DCLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ series pull-up: releases the latch when DCLK falls
XPH1b h1 n1 ph1m VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ series pull-up
XNN1a n1 kdb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ ends the phase on the delayed clock: drives ~60 fF (inv_16 input)
XNN1b n1 h1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ matched
XPN1a pn1m kdb VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ series pull-up, 2x for the stack
XPN1b n1 h1 pn1m VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ series pull-up
XB1 PH1_B n1 VDDD VSS sg13g2_inv_16  $ 1 pF of PMOS switch gates: ~0.3 ns edge; one stage ahead of PH1
XP1 PH1 PH1_B VDDD VSS sg13g2_inv_16  $ 1.5 pF of switch gates: ~0.4 ns edge
XNE1a PH1E_B n1 ne1m VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u  $ series pull-down: PH1E_B falls with the phase latch (0.2 pF)
XNE1b ne1m CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u  $ series: CLK ends the early phase first
XPE1a PH1E_B n1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ n1 falls after CLK: small
XPE1b PH1E_B CLK VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ raises PH1E_B (0.2 pF) at the CLK fall
XE1 PH1E PH1E_B VDDD VSS sg13g2_inv_8  $ 0.6 pF of early switch gates: ~0.2 ns edge

* ---- phase 2 (CLK low), mirror of phase 1 ----
XNH2a h2 DCLK VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ as XNH1a (D2)
XNH2b h2 n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as XNH1b
XPH2a ph2m DCLK VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as XPH1a
XPH2b h2 n2 ph2m VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as XPH1b
XNN2a n2 kd VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNN1a
XNN2b n2 h2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNN1b
XPN2a pn2m kd VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as XPN1a
XPN2b n2 h2 pn2m VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as XPN1b
XB2 PH2_B n2 VDDD VSS sg13g2_inv_16  $ 1 pF of PMOS switch gates
XP2 PH2 PH2_B VDDD VSS sg13g2_inv_16  $ 1.5 pF of switch gates
XNE2a PH2E_B n2 ne2m VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u  $ as XNE1a
XNE2b ne2m ckb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u  $ as XNE1b
XPE2a PH2E_B n2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as XPE1a
XPE2b PH2E_B ckb VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as XPE1b
XE2 PH2E PH2E_B VDDD VSS sg13g2_inv_8  $ 0.6 pF of early switch gates

* ---- STROBE = the gap; DCLK = STROBE through one slow stage (D1) ----
XNS1 STROBE PH1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ STROBE falls as either phase rises (~25 fF load)
XNS2 STROBE PH2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched
XPS1 psm PH1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pull-up: STROBE rises once both phases are low
XPS2 STROBE PH2 psm VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pull-up
XND sd STROBE VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ D1 stage: long L, weak; ~2 ns, past a 1 mV decision at slow
XPD sd STROBE VDDD VDDD sg13_lv_pmos w=0.6u l=2u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ 2x NMOS width balances rise/fall
XCD sd VSS cap_cmim w=5u l=5u  $ 37.5 fF: sets D1 with the long-L stage
XDK DCLK sd VDDD VSS sg13g2_inv_4  $ squares the ramp; two flip-flop clocks, the latch gates and a ~50 fF pin

.ends clkgen
