* clkgen: two-phase non-overlapping clock generator for sdm (VDDD domain).
* PH1 high while CLK is high, PH2 while CLK is low, never both high. Cross-coupled NOR pair
* fed back from the heavily loaded late outputs PH1/PH2 themselves, so the gap includes their
* real edges. Each phase: NOR -> 4 long-channel delay stages (sets the rising gap) -> early
* taps PHxE/PHxE_B -> 4 long-channel delay stages (sets the early-phase lead) -> late PHx/PHx_B.
* Long-channel (l=1u) stages are slower when hot, which offsets the fast corner's speed: the
* gap reads 4.07 ns (tt), 4.22 (slow), 4.37 (fast), 6.02 (slow, 125 C) in benches/timing.sp.
* STROBE = gap detector NOR(PH1,PH2) stretched by a one-shot (weak long PMOS charging a MIM
* cap) so it rises at each gap and falls ~90-100 ns into the next phase.
* DCLK = STROBE through a kit delay-cell line (after the comparator's decision); it rises in
* each gap and falls after STROBE falls, well inside the phase.
.subckt clkgen VDDD VSS CLK PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B STROBE DCLK

* ---- clock input ----
XI0 ckb CLK VDDD VSS sg13g2_inv_1  $ one small input load for the external driver
XI1 ckd ckb VDDD VSS sg13g2_inv_1  $ true copy of CLK, one stage later, balances ckb for duty

* ---- phase 1 (active while CLK high) ----
XNOR1 n1 ckb PH2 VDDD VSS sg13g2_nor2_1  $ PH1 may start only once PH2 (late, loaded) is low
XN1a p1a n1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 1 of 4 (long L, ~0.45 ns each)
XP1a p1a n1 VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ 2x NMOS width balances rise/fall
XN1b p1b p1a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 2 of 4
XP1b p1b p1a VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN1g p1c p1b VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 3 of 4
XP1g p1c p1b VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN1h p1 p1c VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 4 of 4: ~1.8 ns before the early phase rises
XP1h p1 p1c VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XI1a a1 p1 VDDD VSS sg13g2_inv_1  $ squares the slow long-L edge
XI1b b1 a1 VDDD VSS sg13g2_inv_2  $ drives the early buffers and the lead delay line
XI1e c1 b1 VDDD VSS sg13g2_inv_2  $ predriver of PH1E (inv_8 input)
XI1f PH1E c1 VDDD VSS sg13g2_inv_8  $ 0.6 pF of early switch gates: ~0.2 ns edge
XI1g PH1E_B b1 VDDD VSS sg13g2_inv_4  $ 0.2 pF of early PMOS gates; one stage ahead of PH1E
XN1c l1a b1 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 1 of 4 (~0.45 ns each)
XP1c l1a b1 VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN1d l1b l1a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 2
XP1d l1b l1a VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN1e l1c l1b VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 3
XP1e l1c l1b VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN1f l1d l1c VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 4
XP1f l1d l1c VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XI1h g1a l1d VDDD VSS sg13g2_inv_1  $ squares the slow long-L edge
XI1i g1b g1a VDDD VSS sg13g2_inv_4  $ drives the two inv_16 output stages (~40 fF)
XI1j PH1_B g1b VDDD VSS sg13g2_inv_16  $ 1 pF of PMOS switch gates: ~0.3 ns edge; one stage ahead of PH1
XI1k g1c g1b VDDD VSS sg13g2_inv_4  $ predriver of PH1
XI1l PH1 g1c VDDD VSS sg13g2_inv_16  $ 1.5 pF of switch gates: ~0.4 ns edge

* ---- phase 2 (active while CLK low), mirror of phase 1 ----
XNOR2 n2 ckd PH1 VDDD VSS sg13g2_nor2_1  $ PH2 may start only once PH1 (late, loaded) is low
XN2a p2a n2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 1 of 4
XP2a p2a n2 VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN2b p2b p2a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 2 of 4
XP2b p2b p2a VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN2g p2c p2b VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 3 of 4
XP2g p2c p2b VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN2h p2 p2c VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ gap delay stage 4 of 4: ~1.8 ns before the early phase rises
XP2h p2 p2c VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XI2a a2 p2 VDDD VSS sg13g2_inv_1  $ squares the slow long-L edge
XI2b b2 a2 VDDD VSS sg13g2_inv_2  $ drives the early buffers and the lead delay line
XI2e c2 b2 VDDD VSS sg13g2_inv_2  $ predriver of PH2E
XI2f PH2E c2 VDDD VSS sg13g2_inv_8  $ 0.6 pF of early switch gates
XI2g PH2E_B b2 VDDD VSS sg13g2_inv_4  $ 0.2 pF of early PMOS gates
XN2c l2a b2 VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 1 of 4
XP2c l2a b2 VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN2d l2b l2a VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 2
XP2d l2b l2a VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN2e l2c l2b VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 3
XP2e l2c l2b VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XN2f l2d l2c VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ lead delay stage 4
XP2f l2d l2c VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances rise/fall
XI2h g2a l2d VDDD VSS sg13g2_inv_1  $ squares the slow long-L edge
XI2i g2b g2a VDDD VSS sg13g2_inv_4  $ drives the two inv_16 output stages
XI2j PH2_B g2b VDDD VSS sg13g2_inv_16  $ 1 pF of PMOS switch gates
XI2k g2c g2b VDDD VSS sg13g2_inv_4  $ predriver of PH2
XI2l PH2 g2c VDDD VSS sg13g2_inv_16  $ 1.5 pF of switch gates

* ---- STROBE: gap detector stretched by a one-shot ----
XNORG gap PH1 PH2 VDDD VSS sg13g2_nor2_1  $ high only while both late phases are low (the gaps)
XNR r gap VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ discharges the timing cap within the gap (<0.2 ns)
XPR r gap VDDD VDDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u  $ weak (~0.5 uA) recharge: tens of ns one-shot
XCR r VSS cap_cmim w=8u l=8u  $ 96 fF timing cap of the one-shot
XNK k r VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ long-L sense inverter: little crowbar on the slow ramp
XPK k r VDDD VDDD sg13_lv_pmos w=0.6u l=1u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u  $ balances the sense threshold near VDDD/2
XNORS sb gap k VDDD VSS sg13g2_nor2_1  $ STROBE = gap OR one-shot: fast rise straight from the gap
XIS STROBE sb VDDD VSS sg13g2_inv_4  $ drives the StrongARM tail and reset gates and the DCLK line

* ---- DCLK: STROBE delayed past the comparator decision ----
XD1 d1 STROBE VDDD VSS sg13g2_dlygate4sd3_1  $ ~0.35 ns each; short-L cells slow down at slow like the comparator
XD2 d2 d1 VDDD VSS sg13g2_dlygate4sd3_1  $ delay cell 2
XD3 d3 d2 VDDD VSS sg13g2_dlygate4sd3_1  $ delay cell 3
XD4 d4 d3 VDDD VSS sg13g2_dlygate4sd3_1  $ delay cell 4: ~1.5 ns in all at slow, ~0.5 ns past a 1 mV decision there
XBD DCLK d4 VDDD VSS sg13g2_buf_4  $ two flip-flop clocks and a ~50 fF pin

* ---- estimated wire loads ----
XCW1 ckb VSS cparasitic c=2f  $ short local net
XCW2 ckd VSS cparasitic c=2f  $ short local net
XCW3 n1 VSS cparasitic c=2f  $ short local net
XCW4 n2 VSS cparasitic c=2f  $ short local net
XCW5 b1 VSS cparasitic c=3f  $ fans out to three stages
XCW6 b2 VSS cparasitic c=3f  $ fans out to three stages
XCW7 g1b VSS cparasitic c=5f  $ runs to two large drivers
XCW8 g2b VSS cparasitic c=5f  $ runs to two large drivers
XCW9 gap VSS cparasitic c=3f  $ local net
XCW10 r VSS cparasitic c=2f  $ timing node, short
XCW11 d4 VSS cparasitic c=2f  $ short local net
XCW12 STROBE VSS cparasitic c=10f  $ runs to the comparator
XCW13 DCLK VSS cparasitic c=10f  $ runs to the comparator and dacdrv
.ends clkgen
