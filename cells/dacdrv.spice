* dacdrv: DAC switch decode for sdm, gated so that no DAC switch closes on a stale bit (R11).
* Y = Q. DP1 = PH1 & Y, DN1 = PH1 & !Y, DP2 = PH2 & Y, DN2 = PH2 & !Y,
* WP = (PH1 | PH2) & Y, WN = (PH1 | PH2) & !Y; each _B output is the complement (PMOS gates).
* Staleness gate: a replica kit flip-flop, clocked by the same DCLK as the comparator's
* flip-flop and loaded like it, captures which phase comes next (latch L = "PH1 was the last
* phase"). Its output EN2 (= Qr) / EN1 (= !Qr) therefore changes one clock-to-Q after DCLK,
* exactly when the fresh bit Y(n) arrives at Q, and is further delayed by ~1 ns (two
* long-channel stages) so that Y and its complement have settled before any line may rise.
* Phase n+1's lines rise only when both PHx and ENx are high; they fall straight from PHx
* through high-threshold gates (see the line drivers).
.subckt dacdrv VDDD VSS Q PH1 PH2 DCLK DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B

* ---- bit Y and its complement ----
XIY0 yb Q VDDD VSS sg13g2_inv_1  $ one small load on the comparator's Q (= DOUT)
XIY1 y yb VDDD VSS sg13g2_inv_1  $ true bit for the !Y decodes

* ---- which phase comes next: L = 1 after PH1, 0 after PH2 (NOR SR latch) ----
XL1 lb PH1 l VDDD VSS sg13g2_nor2_1  $ set by PH1; minimum cell, light load on PH1
XL2 l PH2 lb VDDD VSS sg13g2_nor2_1  $ reset by PH2

* ---- replica of the comparator's flip-flop ----
XTH hi VDDD VSS sg13g2_tiehi  $ holds the replica's reset released
XFR qr qrn DCLK l hi VDDD VSS sg13g2_dfrbp_1  $ same cell, same DCLK as the comparator flip-flop: same clock-to-Q
XLQ VSS qr VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u  $ ~50 fF gate load: matches the DOUT pin load on the real Q
XIE0 e1 qr VDDD VSS sg13g2_inv_1  $ same first load as Q sees (inv_1)
XNE1 e2 e1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long-L stage: ~0.45 ns of margin after Y settles
XPE1 e2 e1 VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XNE2 e3 e2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ second margin stage (~0.9 ns in all)
XPE2 e3 e2 VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XIE1 en1b e3 VDDD VSS sg13g2_inv_1  $ squares the slow edge; en1b = Qr = !EN1 (low: phase 1 may use the bit)
XIE2 en2b en1b VDDD VSS sg13g2_inv_1  $ en2b = !Qr = !EN2 (low: phase 2 may use the bit)

* ---- enabled bit per phase: Z = EN & Y (NOR of complements) ----
XZ1P z1p en1b yb VDDD VSS sg13g2_nor2_1  $ phase 1, Y = 1
XZ1N z1n en1b y VDDD VSS sg13g2_nor2_1  $ phase 1, Y = 0
XZ2P z2p en2b yb VDDD VSS sg13g2_nor2_1  $ phase 2, Y = 1
XZ2N z2n en2b y VDDD VSS sg13g2_nor2_1  $ phase 2, Y = 0

* ---- line drivers (~150 fF per line) ----
* Each line falls straight from PHx with a high-threshold first gate (wide PMOS on the PHx
* input, weak series NMOS), so it opens its switch as PHx starts to fall, not a gate delay later.
* _B lines: one strong gate from PHx; true lines: a light gate and a strong inverter.
* DP1 = PH1 & z1p, DP1_B its complement
XPDP1B1 DP1_B PH1 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ strong, high threshold (P/N ~5): opens the PMOS switch as PHx starts to fall
XPDP1B2 DP1_B z1p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ z falls only while PHx is low: small
XNDP1B1 DP1_B PH1 ndp1b VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pair closes the PMOS switch, ~0.15 ns into 150 fF
XNDP1B2 ndp1b z1p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pair
XPDP11 xdp1 PH1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ light NAND, high threshold: reacts early on the PHx fall
XPDP12 xdp1 z1p VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ z falls only while PHx is low
XNDP11 xdp1 PH1 ndp1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ weak series pair sets the high threshold
XNDP12 ndp1 z1p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ series pair
XPDP13 DP1 xdp1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ line driver: closes the NMOS switch, ~0.15 ns into 150 fF
XNDP13 DP1 xdp1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ line driver: opens the NMOS switch within ~0.05 ns
* DN1 = PH1 & z1n, DN1_B its complement
XPDN1B1 DN1_B PH1 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ as DP1_B
XPDN1B2 DN1_B z1n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as DP1_B
XNDN1B1 DN1_B PH1 ndn1b VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1_B
XNDN1B2 ndn1b z1n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1_B
XPDN11 xdn1 PH1 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1
XPDN12 xdn1 z1n VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XNDN11 xdn1 PH1 ndn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XNDN12 ndn1 z1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XPDN13 DN1 xdn1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as DP1
XNDN13 DN1 xdn1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as DP1
* DP2 = PH2 & z2p, DP2_B its complement
XPDP2B1 DP2_B PH2 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ as DP1_B
XPDP2B2 DP2_B z2p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as DP1_B
XNDP2B1 DP2_B PH2 ndp2b VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1_B
XNDP2B2 ndp2b z2p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1_B
XPDP21 xdp2 PH2 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1
XPDP22 xdp2 z2p VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XNDP21 xdp2 PH2 ndp2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XNDP22 ndp2 z2p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XPDP23 DP2 xdp2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as DP1
XNDP23 DP2 xdp2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as DP1
* DN2 = PH2 & z2n, DN2_B its complement
XPDN2B1 DN2_B PH2 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u  $ as DP1_B
XPDN2B2 DN2_B z2n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as DP1_B
XNDN2B1 DN2_B PH2 ndn2b VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1_B
XNDN2B2 ndn2b z2n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1_B
XPDN21 xdn2 PH2 VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as DP1
XPDN22 xdn2 z2n VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XNDN21 xdn2 PH2 ndn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XNDN22 ndn2 z2n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as DP1
XPDN23 DN2 xdn2 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as DP1
XNDN23 DN2 xdn2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as DP1
* WP = PH1 & z1p | PH2 & z2p, WP_B its complement (AOI22)
XPWPB1 uwp PH1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ series pull-up stack, strong on the PHx inputs
XPWPB2 uwp z1p VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ z falls only while its phase is low: small
XPWPB3 WP_B PH2 uwp VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ second half of the stack
XPWPB4 WP_B z2p uwp VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ small, as XPWPB2
XNWPB1 WP_B PH1 nwpb1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pair, phase 1 term
XNWPB2 nwpb1 z1p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pair
XNWPB3 WP_B PH2 nwpb2 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pair, phase 2 term
XNWPB4 nwpb2 z2p VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ series pair
XPWP1 vwp PH1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ light AOI22, high threshold
XPWP2 vwp z1p VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small
XPWP3 xwp PH2 vwp VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ stack
XPWP4 xwp z2p vwp VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ small
XNWP1 xwp PH1 mwp1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ weak series pairs set the high threshold
XNWP2 mwp1 z1p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ series
XNWP3 xwp PH2 mwp2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ weak series pair
XNWP4 mwp2 z2p VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ series
XPWP5 WP xwp VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ line driver, ~150 fF
XNWP5 WP xwp VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ line driver, opens the NMOS switch fast
* WN = PH1 & z1n | PH2 & z2n, WN_B its complement (AOI22)
XPWNB1 uwn PH1 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ as WP_B
XPWNB2 uwn z1n VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as WP_B
XPWNB3 WN_B PH2 uwn VDDD sg13_lv_pmos w=12u l=0.13u ng=4 as=2.61p ad=1.74p ps=19.74u pd=13.16u  $ as WP_B
XPWNB4 WN_B z2n uwn VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ as WP_B
XNWNB1 WN_B PH1 nwnb1 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as WP_B
XNWNB2 nwnb1 z1n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as WP_B
XNWNB3 WN_B PH2 nwnb2 VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as WP_B
XNWNB4 nwnb2 z2n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2 as=0.87p ad=0.435p ps=7.16u pd=3.58u  $ as WP_B
XPWN1 vwn PH1 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as WP
XPWN2 vwn z1n VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as WP
XPWN3 xwn PH2 vwn VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as WP
XPWN4 xwn z2n vwn VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as WP
XNWN1 xwn PH1 mwn1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as WP
XNWN2 mwn1 z1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as WP
XNWN3 xwn PH2 mwn2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as WP
XNWN4 mwn2 z2n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ as WP
XPWN5 WN xwn VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ as WP
XNWN5 WN xwn VSS VSS sg13_lv_nmos w=6u l=0.13u ng=4 as=1.305p ad=0.87p ps=10.74u pd=7.16u  $ as WP

* ---- estimated wire loads ----
XCW1 yb VSS cparasitic c=3f  $ fans out to two NORs and an inverter
XCW2 y VSS cparasitic c=3f  $ fans out to two NORs
XCW3 en1b VSS cparasitic c=3f  $ fans out to two NORs
XCW4 en2b VSS cparasitic c=3f  $ fans out to two NORs
XCW5 z1p VSS cparasitic c=4f  $ runs to six line gates
XCW6 z1n VSS cparasitic c=4f  $ runs to six line gates
XCW7 z2p VSS cparasitic c=4f  $ runs to six line gates
XCW8 z2n VSS cparasitic c=4f  $ runs to six line gates
XCW9 l VSS cparasitic c=2f  $ local
XCW10 qr VSS cparasitic c=2f  $ local
.ends dacdrv
