* comparator: StrongARM latch + NOR SR latch (behind isolating inverters) on VDDA, kit flip-flop on VDDD.
* Q = 1 when INP > INN at the STROBE rise; the flip-flop takes the SR latch output on DCLK's
* rise (after the decision) and is cleared by RST_N (active low). The StrongARM resets (all
* internal nodes precharged to VDDA) while STROBE is low and draws no static current once it has
* regenerated, so VDDA current is only the charge of a few small nodes per decision.
* Drawn (layout/comparator.py): the wire loads come from the extraction (build/pex/comparator.spice),
* so no estimated wire loads are listed here; the schematic alone carries none.
* NMOS input pair: inputs sit at VOCM ~0.6 V, and with the tail switch pulling the common
* source near VSS the pair sees the full 0.6 V. l=0.5u is where the kit's lv NMOS gives the most
* current per width at Vgs = 0.6 V (reverse short-channel effect; measured at slow/-40 C:
* 22 uA/um at l=0.5u vs 7.5 uA/um at l=0.13u), so the decision at slow/-40 C stays fast.
.subckt comparator VDDA VDDD VSS INP INN STROBE DCLK RST_N Q

* ---- StrongARM ----
XM7 tail STROBE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ tail switch: low Ron keeps the common source near VSS
XM1 xp INP tail VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ input pair: l=0.5u for current at 0.6 V (see header); shared inner drain
XM2 xn INN tail VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u  $ matched to XM1
XM3 outm outp xp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ NMOS latch: minimum L for regeneration speed
XM4 outp outm xn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u  $ matched to XM3
XM5 outm outp VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ PMOS latch: ~1.5x NMOS width for mobility
XM6 outp outm VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u  $ matched to XM5
XM8 outm STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ output reset: ~100 ns available, small keeps node cap low
XM9 outp STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ output reset, matched
XM10 xp STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ resets the pair drain too: no memory of the last decision
XM11 xn STROBE VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ matched to XM10

* ---- SR latch (VDDA): outm falls when INP > INN, which sets ql ----
* Inverters isolate the StrongARM outputs: both see the same load whatever the latch holds (a
* NAND latch on the outputs loads them by state and gave several mV of hysteresis).
XIM sm outm VDDA VSS sg13g2_inv_1  $ set pulse; same small load on each StrongARM output
XIP rm outp VDDA VSS sg13g2_inv_1  $ reset pulse, matched
XSR1 ql rm qlb VDDA VSS sg13g2_nor2_1  $ NOR latch: ql = 1 after a set pulse
XSR2 qlb sm ql VDDA VSS sg13g2_nor2_1  $ matched
XDUM qlbd qlb VDDA VSS sg13g2_inv_1  $ dummy load on qlb matching the flip-flop's D input on ql

* ---- flip-flop (VDDD) ----
XFF Q qn DCLK ql RST_N VDDD VSS sg13g2_dfrbp_1  $ kit flip-flop, cleared by RST_N; Q = DOUT

.ends comparator
