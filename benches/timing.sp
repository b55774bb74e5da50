timing: clkgen + comparator + dacdrv with their loads; non-overlap, early lead, stale-bit margin (R11, L5, L6)
* CLK 2 MHz from a kit inverter driver; the comparator input toggles sign each sample (+-2 mV
* around 0.6 V through 2 kohm and 2 pF, like OTA2's output), so every bit is fresh and Q moves
* each sample. Phase 1 while CLK is high: CLK rises near 30 ns, falls near 280 ns, period 500 ns.
* Gaps (decisions) near 30 + 250 k ns. Figures over gaps 2..7 (t = 0.53 to 1.78 us); gap 1's
* decision equals the reset state of Q, so Q first moves at gap 2.
.include cells/clkgen.spice
.include cells/comparator.spice
.include cells/dacdrv.spice
.param vdd=1.2 vddd=1.2
.param vd=2m

* ---- supplies ramp up in 20 ns from 0 (transient start, no operating point: the latches
* settle from the ramp and the flip-flop from RST_N) ----
* ---- supplies: one source each, 1 ohm, a 0 V ammeter per cell ----
VA vdda_s 0 pwl(0 0 20n {vdd})
RA vdda_s vdda 1
VD vddd_s 0 pwl(0 0 20n {vddd})
RD vddd_s vddd 1
VMCK vddd vddd_ck 0
VMCMP vddd vddd_cmp 0
VMDD vddd vddd_dd 0
VMCMA vdda vdda_cmp 0
VHALF half 0 {vddd/2}

* ---- clock and reset through kit inverters ----
VCK cks 0 pulse({vddd} 0 30n 0.5n 0.5n 249.5n 500n)
XDRV clk cks vddd 0 sg13g2_inv_4
CWCK clk 0 20f
VRS rsts 0 pwl(0 0 20n {vddd} 100n {vddd} 100.5n 0)
XDRR rst_n rsts vddd 0 sg13g2_inv_1

* ---- comparator input: +-vd/2 around 0.6 V, toggling at mid-phase ----
VIP sp 0 pulse({0.6+vd/2} {0.6-vd/2} 155n 1n 1n 249n 500n)
VIN sn 0 pulse({0.6-vd/2} {0.6+vd/2} 155n 1n 1n 249n 500n)
RIP sp inp 2k
RIN sn inn 2k
CIP inp 0 2p
CIN inn 0 2p

* ---- the blocks ----
XCK vddd_ck 0 clk ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b strobe dclk clkgen
XCMP vdda_cmp vddd_cmp 0 inp inn strobe dclk rst_n q comparator
XDD vddd_dd 0 q ph1 ph2 dclk dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b dacdrv

* ---- loads: kit NMOS gates, drain and source grounded (~9.8 fF/um2 of gate) ----
XLPH1 0 ph1 0 0 sg13_lv_nmos w=150u l=1u ng=30 as=23.2p ad=21.75p ps=169.3u pd=158.7u
XLPH2 0 ph2 0 0 sg13_lv_nmos w=150u l=1u ng=30 as=23.2p ad=21.75p ps=169.3u pd=158.7u
XLPH1B 0 ph1_b 0 0 sg13_lv_nmos w=100u l=1u ng=20 as=15.95p ad=14.5p ps=116.4u pd=105.8u
XLPH2B 0 ph2_b 0 0 sg13_lv_nmos w=100u l=1u ng=20 as=15.95p ad=14.5p ps=116.4u pd=105.8u
XLPH1E 0 ph1e 0 0 sg13_lv_nmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XLPH2E 0 ph2e 0 0 sg13_lv_nmos w=60u l=1u ng=12 as=10.15p ad=8.7p ps=74.06u pd=63.48u
XLPH1EB 0 ph1e_b 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
XLPH2EB 0 ph2e_b 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=4.35p ad=2.9p ps=31.74u pd=21.16u
* DCLK and Q inside sdm: a short wire each, then the pin buffers of top/sdm.spice (design review L6)
CWDCK dclk 0 10f
CWQ q 0 10f
XOBQ dout q vddd 0 sg13g2_buf_2
XOBD dclk_o dclk vddd 0 sg13g2_buf_2
* the pins loaded as the decimator loads them: DOUT into a kit flip-flop's D, sampled on DCLK's
* falling edge (an inverter on DCLK), and 20 fF of wire on each pin
XDINV dclk_n dclk_o vddd 0 sg13g2_inv_1
XDECFF dq dqn dclk_n dout rst_n vddd 0 sg13g2_dfrbp_1
CWDOUT dout 0 20f
CWDCLK dclk_o 0 20f
XLDP1 0 dp1 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDP1B 0 dp1_b 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDN1 0 dn1 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDN1B 0 dn1_b 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDP2 0 dp2 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDP2B 0 dp2_b 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDN2 0 dn2 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLDN2B 0 dn2_b 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLWP 0 wp 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLWPB 0 wp_b 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLWN 0 wn 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u
XLWNB 0 wn_b 0 0 sg13_lv_nmos w=15u l=1u ng=3 as=2.9p ad=2.9p ps=21.16u pd=21.16u

.save v(half) v(clk) v(ph1) v(ph2) v(ph1e) v(ph2e) v(ph1_b) v(ph2_b) v(strobe) v(dclk) v(q)
.save v(dp1) v(dn1) v(dp2) v(dn2) v(wp) v(wn) v(dp1_b) v(dn1_b) v(dp2_b) v(dn2_b) v(wp_b) v(wn_b)
.save v(xcmp.ql) i(VMCK) i(VMCMP) i(VMDD) i(VMCMA) v(inp) v(inn) v(dq)

.control
set num_threads=1
tran 0.1n 2.1u uic
* crossings are found on the saved vectors (no meas that can fail): linear interpolation
* between time points, first crossing after a given time, 1 s when there is none
let hv = mean(v(half))
let n = length(time)
let nm1 = n - 1
let nm2 = n - 2
let t0v = time[0,$&nm2]
let t1v = time[1,$&nm1]
let bad = 0
let nov = 1
let erl = 1
let mrg = 1
let sig = 1
let lag = -1
let tdc = 0
let glitch = 0
let decerr = 0
* gaps k = 2..7: gap k follows the fall of PH1 (k odd) or PH2 (k even), near 30n + 250n*k
let k = 2
while k < 8
  let tg = 30n + 250n*k - 60n
  let odd = k - 2*floor(k/2)
  if odd > 0
    set pa = ph1
    set pae = ph1e
    set pb = ph2
    set pbe = ph2e
  else
    set pa = ph2
    set pae = ph2e
    set pb = ph1
    set pbe = ph1e
  end
  * tf: first fall of $pa through VDDD/2 after tg (1 s if none)
  let sv = v($pa)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (0*a1*(1-a0) + 1*a0*(1-a1)) * (t1v gt tg)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tf = vecmin(tc*cand + 1 - cand)
  * tfe: first fall of $pae through VDDD/2 after tg (1 s if none)
  let sv = v($pae)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (0*a1*(1-a0) + 1*a0*(1-a1)) * (t1v gt tg)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tfe = vecmin(tc*cand + 1 - cand)
  * tr: first rise of $pb through VDDD/2 after tg (1 s if none)
  let sv = v($pb)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt tg)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tr = vecmin(tc*cand + 1 - cand)
  * ts: first rise of strobe through VDDD/2 after tg (1 s if none)
  let sv = v(strobe)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt tg)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let ts = vecmin(tc*cand + 1 - cand)
  * tsf: first fall of strobe through VDDD/2 after ts (1 s if none)
  let sv = v(strobe)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (0*a1*(1-a0) + 1*a0*(1-a1)) * (t1v gt ts)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tsf = vecmin(tc*cand + 1 - cand)
  * tdk: first rise of dclk through VDDD/2 after tg (1 s if none)
  let sv = v(dclk)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt tg)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tdk = vecmin(tc*cand + 1 - cand)
  * tq: first crossing of q through VDDD/2 after tdk (1 s if none)
  let sv = v(q)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (1*a1*(1-a0) + 1*a0*(1-a1)) * (t1v gt tdk)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tq = vecmin(tc*cand + 1 - cand)
  * tre: first rise of $pbe through VDDD/2 after tg (1 s if none)
  let sv = v($pbe)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (1*a1*(1-a0) + 0*a0*(1-a1)) * (t1v gt tg)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tre = vecmin(tc*cand + 1 - cand)
  * tdkf: first fall of dclk through VDDD/2 after tdk (1 s if none)
  let sv = v(dclk)
  let sb = sv gt hv
  let a0 = sb[0,$&nm2]
  let a1 = sb[1,$&nm1]
  let v0 = sv[0,$&nm2]
  let v1 = sv[1,$&nm1]
  let cand = (0*a1*(1-a0) + 1*a0*(1-a1)) * (t1v gt tdk)
  let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
  let tdkf = vecmin(tc*cand + 1 - cand)
  if tf > 0.9 | tfe > 0.9 | tr > 0.9 | ts > 0.9 | tsf > 0.9 | tdk > 0.9 | tq > 0.9
    let bad = bad + 1
  end
  let g = tr - tf
  if g < nov
    let nov = g
  end
  let e = tf - tfe
  if e < erl
    let erl = e
  end
  if ts < tf | ts > tr | tsf > tr + 200n
    let sig = 0
  end
  if tdk - tf > tdc
    let tdc = tdk - tf
  end
  * first closing edge of any DAC line after the ending phase fell (true lines rise, _B lines
  * fall): the stale-bit margin is that edge less the time Q is valid, so a line that closes before
  * Q moves reads negative (design review L5); and the opening edge of the ending phase's lines
  * after its fall (lag)
  let tmin = 1
  foreach ln dp1 dn1 dp2 dn2 wp wn
    let rr = 1
    let ff = 0
    * tl: first closing of $ln through VDDD/2 after the phase fell, tf (1 s if none): a line
    * that closes on the stale bit before Q moves is seen too (design review L5)
    let sv = v($ln)
    let sb = sv gt hv
    let a0 = sb[0,$&nm2]
    let a1 = sb[1,$&nm1]
    let v0 = sv[0,$&nm2]
    let v1 = sv[1,$&nm1]
    let cand = (rr*a1*(1-a0) + ff*a0*(1-a1)) * (t1v gt tf)
    let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
    let tl = vecmin(tc*cand + 1 - cand)
    * tlo: first opening of $ln after tl; before the next phase is 100 ns old it is a glitch
    let cand = (ff*a1*(1-a0) + rr*a0*(1-a1)) * (t1v gt tl)
    let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
    let tlo = vecmin(tc*cand + 1 - cand)
    if tl < 0.9 & tlo < tr + 100n
      let glitch = glitch + 1
      echo "gap $&k: $ln closes and opens again within the gap"
    end
    * tlf: first crossing of $ln through VDDD/2 after tg (1 s if none)
    let sv = v($ln)
    let sb = sv gt hv
    let a0 = sb[0,$&nm2]
    let a1 = sb[1,$&nm1]
    let v0 = sv[0,$&nm2]
    let v1 = sv[1,$&nm1]
    let cand = (ff*a1*(1-a0) + rr*a0*(1-a1)) * (t1v gt tg)
    let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
    let tlf = vecmin(tc*cand + 1 - cand)
    if tl < tmin
      let tmin = tl
    end
    if tlf < tf + 50n & tlf - tf > lag
      let lag = tlf - tf
    end
  end
  foreach ln dp1_b dn1_b dp2_b dn2_b wp_b wn_b
    let rr = 0
    let ff = 1
    * tl: first closing of $ln through VDDD/2 after the phase fell, tf (1 s if none): a line
    * that closes on the stale bit before Q moves is seen too (design review L5)
    let sv = v($ln)
    let sb = sv gt hv
    let a0 = sb[0,$&nm2]
    let a1 = sb[1,$&nm1]
    let v0 = sv[0,$&nm2]
    let v1 = sv[1,$&nm1]
    let cand = (rr*a1*(1-a0) + ff*a0*(1-a1)) * (t1v gt tf)
    let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
    let tl = vecmin(tc*cand + 1 - cand)
    * tlo: first opening of $ln after tl; before the next phase is 100 ns old it is a glitch
    let cand = (ff*a1*(1-a0) + rr*a0*(1-a1)) * (t1v gt tl)
    let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
    let tlo = vecmin(tc*cand + 1 - cand)
    if tl < 0.9 & tlo < tr + 100n
      let glitch = glitch + 1
      echo "gap $&k: $ln closes and opens again within the gap"
    end
    * tlf: first crossing of $ln through VDDD/2 after tg (1 s if none)
    let sv = v($ln)
    let sb = sv gt hv
    let a0 = sb[0,$&nm2]
    let a1 = sb[1,$&nm1]
    let v0 = sv[0,$&nm2]
    let v1 = sv[1,$&nm1]
    let cand = (ff*a1*(1-a0) + rr*a0*(1-a1)) * (t1v gt tg)
    let tc = t0v + (hv - v0)*(t1v - t0v)/(v1 - v0 + 1 - cand)
    let tlf = vecmin(tc*cand + 1 - cand)
    if tl < tmin
      let tmin = tl
    end
    if tlf < tf + 50n & tlf - tf > lag
      let lag = tlf - tf
    end
  end
  if tmin > 0.9
    let bad = bad + 1
  end
  if tmin - tq < mrg
    let mrg = tmin - tq
  end
  * the decimator's flip-flop (sampling DOUT on DCLK's fall) holds this gap's bit 20 ns later
  let tsm = tdkf + 20n
  meas tran dqv find v(dq) at=$&tsm
  meas tran qv find v(q) at=$&tsm
  if (dqv gt hv) ne (qv gt hv)
    let decerr = decerr + 1
  end
  let gns = g*1e9
  let dkns = (tdk - tf)*1e9
  let qns = (tq - tf)*1e9
  let lns = (tmin - tf)*1e9
  let sns = (ts - tf)*1e9
  let ens = (tre - tf)*1e9
  let swns = (tsf - ts)*1e9
  let dfns = (tdkf - tr)*1e9
  * diagnostics, times from the fall of the ending phase: the next early phase's rise, STROBE
  * rise and high time, DCLK rise, Q, first DAC line closing; DCLK fall from the next phase's rise
  echo "gap $&k: gap_ns=$&gns early_rise_ns=$&ens strobe_ns=$&sns strobe_high_ns=$&swns dclk_ns=$&dkns q_ns=$&qns line_ns=$&lns dclk_fall_in_phase_ns=$&dfns"
  let k = k + 1
end
* averages over whole clock periods 0.53 to 2.03 us (three periods)
meas tran ick avg i(VMCK) from=530n to=2030n
meas tran icmp avg i(VMCMP) from=530n to=2030n
meas tran idd avg i(VMDD) from=530n to=2030n
meas tran icma avg i(VMCMA) from=530n to=2030n
if bad > 0
  echo "timing: $&bad gap(s) with a missing edge"
  let nonoverlap_ns = -1
  let early_ns = -1
  let margin_ns = -1
  let strobe_in_gap = 0
else
  let nonoverlap_ns = nov*1e9
  let early_ns = erl*1e9
  let margin_ns = mrg*1e9
  let strobe_in_gap = sig
end
if glitch > 0
  let margin_ns = -1
end
let dac_glitches = glitch
let decim_sample_errors = decerr
let dclk_after_fall_ns = tdc*1e9
let line_fall_lag_ns = lag*1e9
let i_vddd_clkgen_ua = ick*1e6
let i_vddd_comparator_ua = icmp*1e6
let i_vddd_dacdrv_ua = idd*1e6
let i_vdda_comparator_ua = icma*1e6
print nonoverlap_ns early_ns margin_ns strobe_in_gap dac_glitches decim_sample_errors
print dclk_after_fall_ns line_fall_lag_ns
print i_vddd_clkgen_ua i_vddd_comparator_ua i_vddd_dacdrv_ua i_vdda_comparator_ua
.endc
.end
