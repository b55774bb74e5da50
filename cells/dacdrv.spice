* dacdrv: DAC switch decode for sdm, slim version. Y = Q.
* DP1 = PH1 & Y, DN1 = PH1 & !Y, DP2 = PH2 & Y, DN2 = PH2 & !Y,
* WP = (PH1 | PH2) & Y, WN = (PH1 | PH2) & !Y; each _B output is the complement (PMOS gates).
* No stale bit (R11): clkgen starts a phase only after DCLK has risen and its phase latch has
* been set through a weak (~0.7 ns) pull-down, so PHx rises one latch delay plus two inv_16
* stages after DCLK, while the comparator's flip-flop moves Q one clock-to-Q after the same DCLK
* edge; both paths are short-L kit-type gates that track over corners. Every line therefore
* rises from its phase's rising edge, after Q(n) is valid, and falls straight from the phase's
* fall through one (_B) or two (true) gates. Q changes only in the gaps, so the decode gates
* need no glitch protection against Y.
* Each D pair: a NAND with a high threshold on PHx (wide PMOS, weak series NMOS) drives the _B
* line, a low-threshold inverter the true line. Each W pair likewise: an OAI21 with a high
* threshold on PH1/PH2 drives W_B, a low-threshold inverter W.
.subckt dacdrv VDDD VSS Q PH1 PH2 DCLK DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B

* ---- !Y (Y = Q drives the P decodes directly; DCLK is not needed: see the header) ----
XIY yb Q VDDD VSS sg13g2_inv_1  $ one small load on the comparator's Q (= DOUT)

* ---- DP1 = PH1 & Y ----
XPDP1a DP1_B PH1 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ wide: high threshold, raises DP1_B (150 fF + driver) as PH1 starts to fall
XPDP1b DP1_B Q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ Y moves only while the phase is low: small
XNDP1a DP1_B PH1 ndp1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ weak series pull-down sets the high threshold; closes the PMOS switch in ~0.4 ns (adds R11 margin)
XNDP1b ndp1 Q VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ series pull-down
XNDP1c DP1 DP1_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ strong, low threshold: the line opens its NMOS switch as soon as DP1_B starts to rise
XPDP1c DP1 DP1_B VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ closes the NMOS switch, ~0.2 ns into 150 fF

* ---- DN1 = PH1 & !Y ----
XPDN1a DN1_B PH1 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ as XPDP1a
XPDN1b DN1_B yb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as XPDP1b
XNDN1a DN1_B PH1 ndn1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNDP1a
XNDN1b ndn1 yb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNDP1b
XNDN1c DN1 DN1_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as XNDP1c
XPDN1c DN1 DN1_B VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as XPDP1c

* ---- DP2 = PH2 & Y ----
XPDP2a DP2_B PH2 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ as XPDP1a
XPDP2b DP2_B Q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as XPDP1b
XNDP2a DP2_B PH2 ndp2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNDP1a
XNDP2b ndp2 Q VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNDP1b
XNDP2c DP2 DP2_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as XNDP1c
XPDP2c DP2 DP2_B VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as XPDP1c

* ---- DN2 = PH2 & !Y ----
XPDN2a DN2_B PH2 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ as XPDP1a
XPDN2b DN2_B yb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as XPDP1b
XNDN2a DN2_B PH2 ndn2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNDP1a
XNDN2b ndn2 yb VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNDP1b
XNDN2c DN2 DN2_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as XNDP1c
XPDN2c DN2 DN2_B VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as XPDP1c

* ---- WP_B = !((PH1 | PH2) & Y) (OAI21), WP its inverse; WN likewise with !Y ----
XPWP1 uwp PH1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ wide series pull-up (6 um effective): high threshold, WP_B opens its PMOS switches as either phase starts to fall
XPWP2 WP_B PH2 uwp VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ series pull-up, matched
XPWP3 WP_B Q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ Y moves only while both phases are low: small
XNWP1 WP_B PH1 nwp VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ weak parallel pull-downs set the high threshold; close the PMOS switches in ~0.4 ns (adds R11 margin)
XNWP2 WP_B PH2 nwp VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ matched
XNWP3 nwp Q VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pull-down, 2x for the stack
XNWPc WP WP_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ strong, low threshold: WP opens its NMOS switches as soon as WP_B starts to rise
XPWPc WP WP_B VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ closes the NMOS switches, ~0.2 ns into 150 fF
XPWN1 uwn PH1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ as XPWP1
XPWN2 WN_B PH2 uwn VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ as XPWP2
XPWN3 WN_B yb VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as XPWP3
XNWN1 WN_B PH1 nwn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNWP1
XNWN2 WN_B PH2 nwn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ as XNWP2
XNWN3 nwn yb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as XNWP3
XNWNc WN WN_B VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as XNWPc
XPWNc WN WN_B VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as XPWPc

.ends dacdrv
