comparator: StrongARM + SR latch + flip-flop driven by the real clkgen; decision time, polarity, VDDA current
* CLK 2 MHz from a kit inverter driver (phase 1 while CLK is high: CLK rises near 30 ns, falls near
* 280 ns, period 500 ns); decisions in the gaps near 280, 530, 780, 1030, 1280 ns. The input is
* +-0.5 mV per side around 0.6 V (1 mV differential) through 2 kohm and 2 pF like OTA2's output,
* changing sign at each mid-phase: -1 mV at 280 ns, +1 mV at 530 ns, -1 mV at 780 ns, ...
* t_dec_ns: STROBE rise (VDDD/2) to the SR latch output crossing VDDA/2, the slower of the
* +1 mV (530 ns) and -1 mV (780 ns) decisions. q_ok = 1 if Q is 0, 1, 0, 1 after the decisions
* at 280, 530, 780, 1030 ns. i_vdda_ua: mean VDDA current over 270..1270 ns (two whole periods).
.include cells/clkgen.spice
.include cells/comparator.spice
.param vdd=1.2 vddd=1.2
.param vd=1m

* ---- supplies ramp up in 20 ns from 0 (transient start, no operating point: the latches
* settle from the ramp and the flip-flop from RST_N) ----
* ---- supplies through 1 ohm ----
VA vdda_s 0 pwl(0 0 20n {vdd})
RA vdda_s vdda 1
VD vddd_s 0 pwl(0 0 20n {vddd})
RD vddd_s vddd 1
VHALF half 0 {vddd/2}
VHALFA halfa 0 {vdd/2}

* ---- clock and reset through kit inverters ----
VCK cks 0 pulse({vddd} 0 30n 0.5n 0.5n 249.5n 500n)
XDRV clk cks vddd 0 sg13g2_inv_4
CWCK clk 0 20f
VRS rsts 0 pwl(0 0 20n {vddd} 100n {vddd} 100.5n 0)
XDRR rst_n rsts vddd 0 sg13g2_inv_1

* ---- input: +-vd/2 a side around 0.6 V, +-vd (1 mV) differential (design review L8) ----
VIP sp 0 pulse({0.6+vd/2} {0.6-vd/2} 155n 1n 1n 249n 500n)
VIN sn 0 pulse({0.6-vd/2} {0.6+vd/2} 155n 1n 1n 249n 500n)
RIP sp inp 2k
RIN sn inn 2k
CIP inp 0 2p
CIN inn 0 2p

* ---- the blocks ----
XCK vddd 0 clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe dclk clkgen
XCMP vdda vddd 0 inp inn strobe dclk rst_n q comparator

* ---- loads: switch gates on the phases (kit NMOS, drain and source grounded, ~9.8 fF/um2) ----
XLPH1 0 ph1 0 0 sg13_lv_nmos w=150u l=1u ng=30 as=23.2p ad=21.75p ps=169.3u pd=158.7u
XLPH2 0 ph2 0 0 sg13_lv_nmos w=150u l=1u ng=30 as=23.2p ad=21.75p ps=169.3u pd=158.7u
XLPH1B 0 ph1_b 0 0 sg13_lv_nmos w=100u l=1u ng=20 as=15.95p ad=14.5p ps=116.4u pd=105.8u
XLPH2B 0 ph2_b 0 0 sg13_lv_nmos w=100u l=1u ng=20 as=15.95p ad=14.5p ps=116.4u pd=105.8u
XLPH1E 0 ph1e 0 0 sg13_lv_nmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XLPH2E 0 ph2e 0 0 sg13_lv_nmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XLPH1EB 0 ph1e_b 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XLPH2EB 0 ph2e_b 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
* dacdrv's inputs: its replica flip-flop on DCLK, an inverter on Q; ~50 fF pins on each
XLFF lq lqn dclk vddd vddd vddd 0 sg13g2_dfrbp_1
XLIQ lyb q vddd 0 sg13g2_inv_1
XLDCK 0 dclk 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
XLQ 0 q 0 0 sg13_lv_nmos w=5u l=1u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

.save v(half) v(halfa) v(strobe) v(dclk) v(q) v(xcmp.ql) i(VA)

.control
set num_threads=1
tran 0.1n 1.3u uic
* crossings are found on the saved vectors (no meas that can fail): linear interpolation
* between time points, first crossing after a given time, 1 s when there is none
let hv = mean(v(half))
let hva = mean(v(halfa))
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let t0v = time[0,$&nm2]
let t1v = time[1,$&nm1]
let tg2 = 470n
let tg3 = 720n
* ts2: first rise of strobe through VDDD/2 after tg2 (1 s if none)
let sv = v(strobe)
let sb = sv gt hv
let a0 = sb[0,$&nm2]
let a1 = sb[1,$&nm1]
let v0 = sv[0,$&nm2]
let v1 = sv[1,$&nm1]
let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt tg2)
let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
let ts2 = vecmin(tc*cand + 1 - cand)
* tl2: first rise of xcmp.ql through VDDA/2 after ts2 (1 s if none)
let sv = v(xcmp.ql)
let sb = sv gt hva
let a0 = sb[0,$&nm2]
let a1 = sb[1,$&nm1]
let v0 = sv[0,$&nm2]
let v1 = sv[1,$&nm1]
let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt ts2)
let tc = t0v + (hva - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
let tl2 = vecmin(tc*cand + 1 - cand)
* ts3: first rise of strobe through VDDD/2 after tg3 (1 s if none)
let sv = v(strobe)
let sb = sv gt hv
let a0 = sb[0,$&nm2]
let a1 = sb[1,$&nm1]
let v0 = sv[0,$&nm2]
let v1 = sv[1,$&nm1]
let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt tg3)
let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
let ts3 = vecmin(tc*cand + 1 - cand)
* tl3: first fall of xcmp.ql through VDDA/2 after ts3 (1 s if none)
let sv = v(xcmp.ql)
let sb = sv gt hva
let a0 = sb[0,$&nm2]
let a1 = sb[1,$&nm1]
let v0 = sv[0,$&nm2]
let v1 = sv[1,$&nm1]
let cand = (0*a1*(1-a0) + 1*a0*(1-a1)) * (t1v gt ts3)
let tc = t0v + (hva - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
let tl3 = vecmin(tc*cand + 1 - cand)
* Q after each decision, sampled 100 ns after the gap (DCLK has risen, Q settled)
meas tran qa find v(q) at=380n
meas tran qb find v(q) at=630n
meas tran qc find v(q) at=880n
meas tran qd find v(q) at=1130n
meas tran ia avg i(VA) from=270n to=1270n
let q_ok = 0
if qa < hv & qb > hv & qc < hv & qd > hv
  let q_ok = 1
end
let d2 = tl2 - ts2
let d3 = tl3 - ts3
let t_dec_ns = d2*1e9
if d3 > d2
  let t_dec_ns = d3*1e9
end
if ts2 > 0.9 | ts3 > 0.9 | tl2 > 0.9 | tl3 > 0.9
  echo "comparator: a decision edge is missing"
  let t_dec_ns = 1000
  let q_ok = 0
end
let t_dec_pos_ns = d2*1e9
let t_dec_neg_ns = d3*1e9
let i_vdda_ua = -ia*1e6
print t_dec_ns q_ok i_vdda_ua
print t_dec_pos_ns t_dec_neg_ns
.endc
.end
