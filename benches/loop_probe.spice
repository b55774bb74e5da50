* Loop probes and the control of the loop benches (loop1.sp, loop2.sp), .included by them.
* Each deck names the same nodes: the summing nodes vgp/vgn (y side, from the switched
* capacitors), the OTA inputs ginn/ginp (x side: VGP drives the OTA's INN), the CMFB output cmfb
* (y) and the gate it controls cmctl (x), and the OTA outputs outp/outn.
*
* Method (Middlebrook's double injection, as used by Tian): at each break a voltage source in
* series (x = y + vz) and a current source into y. Run 1 injects the voltage, run 2 the current.
*   Tv = -v(y)/v(x),  Ti = i_y/i_x  (i_x, i_y: currents out of the junction into each side),
*   T  = (Tv Ti - 1) / (Tv + Ti + 2),  PM = 180 + phase(T) at |T| = 1.
* Differential: +-0.5 on the two sides, differences taken P minus N. Common mode: one break.
* DC: in a held phase the summing nodes and CMFB touch only capacitors, so 10 Mohm bench paths set
* the operating point (review R7): each output to its summing node and the summing node to ground
* (inputs at half the output common mode, ~0.3 V); both outputs and a bench source vfix to cmfb, with
* vfix found from two operating points so that the output common mode sits at VOCM (10 Mohm rather
* than 1 Gohm: the off switches' leakage at 125 C would move the nodes through 1 Gohm). Above a few
* kHz these paths are open against the summing nodes' ~30 pF and CMFB's ~1 pF. The phase held is
* set by the parameter ph (1: phase 1, 0: phase 2).
Vzp ginn vgp dc 0 ac {vdm}
Vzn ginp vgn dc 0 ac {-vdm}
Izp 0 vgp dc 0 ac {idm}
Izn 0 vgn dc 0 ac {-idm}
Vzc cmctl cmfb dc 0 ac {vcmi}
Izc 0 cmfb dc 0 ac {icmi}
Rdcp outp vgp 10Meg
Rdcpg vgp 0 10Meg
Rdcn outn vgn 10Meg
Rdcng vgn 0 10Meg
Rcmp outp cmfb 10Meg
Rcmn outn cmfb 10Meg
Vfix vfix 0 {vfix}
Rcmf vfix cmfb 10Meg
.control
set num_threads=1
let phase = 1
while phase >= 0
  alterparam ph = $&phase
  alterparam vdm = 0
  alterparam idm = 0
  alterparam vcmi = 0
  alterparam icmi = 0
  alterparam vfix = 0
  reset
  op
  let vfx = 3 * v(cmfb) - 2 * v(vocm)
  set vfixv = $&vfx
  alterparam vfix = $&vfx
  reset
  op
  let vfx = $vfixv + 2 * ((v(outp) + v(outn)) / 2 - v(vocm))
  alterparam vfix = $&vfx
  reset
  op
  let out_cm_v = (v(outp) + v(outn)) / 2
  let out_dm_v = v(outp) - v(outn)
  let vocm_v = v(vocm)
  let in_cm_v = (v(ginp) + v(ginn)) / 2
  print out_cm_v out_dm_v vocm_v in_cm_v
  alterparam vdm = 0.5
  reset
  ac dec 20 1k 1G
  set p1 = $curplot
  alterparam vdm = 0
  alterparam idm = 0.5
  reset
  ac dec 20 1k 1G
  set p2 = $curplot
  alterparam idm = 0
  alterparam vcmi = 1
  reset
  ac dec 20 1k 1G
  set p3 = $curplot
  alterparam vcmi = 0
  alterparam icmi = 1
  reset
  ac dec 20 1k 1G
  let tv = -({$p1}.vgp - {$p1}.vgn) / ({$p1}.ginn - {$p1}.ginp)
  let ix = -({$p2}.vzp#branch - {$p2}.vzn#branch)
  let ti = (1 - ix) / ix
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac fc_dm when tmag=1 fall=1
  meas ac ph_dm find tph at=fc_dm
  let pm_dm_deg = 180 + ph_dm
  let fc_dm_mhz = fc_dm / 1e6
  meas ac a0_dm_db find vdb(t) at=1e3
  let tvc = -{$p3}.cmfb / {$p3}.cmctl
  let ixc = -vzc#branch
  let tic = (1 - ixc) / ixc
  let tc = (tvc * tic - 1) / (tvc + tic + 2)
  let tcmag = mag(tc)
  let tcph = 180 / pi * cph(tc)
  meas ac fc_cm when tcmag=1 fall=1
  meas ac ph_cm find tcph at=fc_cm
  let pm_cm_deg = 180 + ph_cm
  let fc_cm_mhz = fc_cm / 1e6
  echo "phase held: $&phase (1: phase 1, 0: phase 2)"
  print pm_dm_deg fc_dm_mhz a0_dm_db pm_cm_deg fc_cm_mhz
  let phase = phase - 1
end
.endc
