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
* the operating point (review R7): each output to its summing node and the summing node to a bench
* source +-vdfx (inputs at half the output common mode, ~0.3 V); both outputs and a bench source
* vfix to cmfb (10 Mohm rather than 1 Gohm: the off switches' leakage at 125 C would move the
* nodes through 1 Gohm). vfix and vdfx are trimmed so that the output common mode sits at VOCM and
* the output differential at zero: an operating point a step, starting from the previous phase's
* values, repeated (at most 7) until |CM error| + |DM| < 0.5 mV ("trim steps" is echoed). A step
* whose operating point fails (gmin and source stepping failed now and then at slow/-40 C, and
* ngspice's fallback transient operating point does not reach DC through these paths) costs one
* step; a point that stays wrong is caught by the check below. Why vdfx: the off switches'
* leakage into the summing nodes is not equal on the two sides with the bit held (the DAC plates
* sit at REFP on one side and REFN on the other), and through 10 Mohm a few nA read as tens of mV
* of output differential (-35 mV at fast/125 C before this trim; -3.6 mV with 1 Mohm paths, so it
* scales with the bench resistor: the bench's doing). In the modulator the summing nodes have no
* DC path and that leakage moves a phase's charge by a negligible amount, so the bench cancels it
* at DC. Each path is 10 Mohm in series with an ideal 1 MH (bench elements): the same path at DC,
* open (> 6 Gohm) from the sweep's 1 kHz up, so that neither the loop gain at 1 kHz (A0) nor the
* margins see the bench's resistors (10 Mohm alone would load the outputs and, against the second
* integrator's ~3.5 pF summing nodes, still conduct at 1 kHz: A0 read 14 dB low on ota2 at tt).
* The phase held is set by the parameter ph (1: phase 1, 0: phase 2).
*
* Operating-point check (design review L4): the margins are printed only when the output common
* mode is within 5 mV of VOCM, the output differential within 5 mV and A0 (the differential loop
* gain at 1 kHz, a0_dm_db) >= 60 dB; otherwise pm_dm_deg and pm_cm_deg read 0 and an echo line
* names the condition that failed (pm_dm_meas_deg, pm_cm_meas_deg: the margins as measured, for
* the record, judged by no row). Printed each phase: out_cm_v, vocm_v, out_cm_err_mv, out_dm_mv,
* in_cm_v, the trims (vfix_v, vdfx_mv), a0_dm_db, the margins and crossovers.
Vzp ginn vgp dc 0 ac {vdm}
Vzn ginp vgn dc 0 ac {-vdm}
Izp 0 vgp dc 0 ac {idm}
Izn 0 vgn dc 0 ac {-idm}
Vzc cmctl cmfb dc 0 ac {vcmi}
Izc 0 cmfb dc 0 ac {icmi}
Rdcp outp dcp1 10Meg
Ldcp dcp1 vgp 1Meg
Rdcpg vgp dcp2 10Meg
Ldcpg dcp2 vdfp 1Meg
Rdcn outn dcn1 10Meg
Ldcn dcn1 vgn 1Meg
Rdcng vgn dcn2 10Meg
Ldcng dcn2 vdfn 1Meg
Vdfp vdfp 0 {vdfx}
Vdfn vdfn 0 {-vdfx}
Rcmp outp dcc1 10Meg
Lcmp dcc1 cmfb 1Meg
Rcmn outn dcc2 10Meg
Lcmn dcc2 cmfb 1Meg
Vfix vfix 0 {vfix}
Rcmf vfix dcc3 10Meg
Lcmf dcc3 cmfb 1Meg
.control
set num_threads=1
set vfixv = 0
set vdfxv = 0
let phase = 1
while phase >= 0
  alterparam ph = $&phase
  alterparam vdm = 0
  alterparam idm = 0
  alterparam vcmi = 0
  alterparam icmi = 0
  alterparam vfix = $vfixv
  alterparam vdfx = $vdfxv
  reset
  op
  let vfx = 3 * v(cmfb) - 2 * v(vocm)
  let vdx = $vdfxv + (v(outp) - v(outn)) / 2
  set vfixv = $&vfx
  set vdfxv = $&vdx
  alterparam vfix = $&vfx
  alterparam vdfx = $&vdx
  reset
  op
  set ntr = 1
  repeat 6
    let trerr = abs((v(outp) + v(outn)) / 2 - v(vocm)) + abs(v(outp) - v(outn))
    if trerr < 0.5e-3
      break
    end
    let vfx = $vfixv + 2 * ((v(outp) + v(outn)) / 2 - v(vocm))
    let vdx = $vdfxv + (v(outp) - v(outn)) / 2
    set vfixv = $&vfx
    set vdfxv = $&vdx
    alterparam vfix = $&vfx
    alterparam vdfx = $&vdx
    reset
    op
    let ntrv = $ntr + 1
    set ntr = $&ntrv
  end
  echo "trim steps: $ntr"
  let out_cm_v = (v(outp) + v(outn)) / 2
  let vocm_v = v(vocm)
  let out_cm_err_mv = 1000 * (out_cm_v - vocm_v)
  let out_dm_mv = 1000 * (v(outp) - v(outn))
  let in_cm_v = (v(ginp) + v(ginn)) / 2
  let vfix_v = $vfixv
  let vdfx_mv = 1000 * $vdfxv
  set cmerr = $&out_cm_err_mv
  set dmerr = $&out_dm_mv
  print out_cm_v vocm_v out_cm_err_mv out_dm_mv in_cm_v vfix_v vdfx_mv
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
  let opok = 1
  if abs($cmerr) > 5
    echo "operating point wrong: output common mode $cmerr mV from VOCM (limit 5 mV): margins not printed"
    let opok = 0
  end
  if abs($dmerr) > 5
    echo "operating point wrong: output differential $dmerr mV (limit 5 mV): margins not printed"
    let opok = 0
  end
  if a0_dm_db < 60
    echo "operating point wrong: A0 $&a0_dm_db dB below 60 dB: margins not printed"
    let opok = 0
  end
  let pm_dm_meas_deg = pm_dm_deg
  let pm_cm_meas_deg = pm_cm_deg
  if opok < 0.5
    let pm_dm_deg = 0
    let pm_cm_deg = 0
  end
  print pm_dm_deg fc_dm_mhz a0_dm_db pm_cm_deg fc_cm_mhz
  print pm_dm_meas_deg pm_cm_meas_deg
  let phase = phase - 1
end
.endc
