noise1: thermal-noise estimate of the first integrator: input branch, DAC branch, OTA (design review L7)
* AN ESTIMATE, NOT A SIMULATION OF THE SAMPLED NOISE: ngspice has no periodic noise analysis. The
* integrator (sc1, ota1, the real bias block, sc2 as its load) is frozen in each phase as in the
* loop benches (benches/loop_phase.spice: every clock and DAC line at DC, the bit at 1) and .noise
* integrates each source's noise over 1 kHz..10 GHz; thermal only (MOS channel thermal noise,
* `idid` and `ididedge`, and resistors; flicker is left out: review L7's target is thermal SNR).
* The DC point: 10 Mohm bench paths (output to summing node, summing node to ground; both outputs
* and a bench source to CMFB), trimmed as in benches/loop_probe.spice so that the outputs sit at
* VOCM with no differential; these paths' own noise is not counted (they are not in the circuit).
*
* What is frozen, per phase (charge bookkeeping of the summing-node island, which holds its
* charge in a held phase): when the phase ends, the transferring input capacitor C1 and the DAC
* capacitor Cd1 leave the island with the charges C1 v1 and Cd1 s (v1, s: the voltage across each,
* summing-side plate less the other), so Cf1 keeps -(C1 v1 + Cd1 s); Cd1 comes back flipped in the
* next phase and takes -Cd1 s once more (its noise returns through (1 + z^-1), as its signal). In
* band the charge is C1 v1 + 2 Cd1 s, that is C1 (v1 + s) with Cd1 = C1/2 (one unit capacitor: the
* ratio holds at every cap corner): referred to the input, v1 + s, P side less N side. The
* sampling path adds the noise frozen across its own C1 (bottom-plate sampling), which enters as
* the input does. Both are read by noiseless behavioural sources on the plates (through the
* switches, so the switches' RC sets the bandwidth of what is frozen).
* Shares (differential, referred to the input, per sample at fs = 4 MHz), in each held phase:
*   input branch = the sampling path's C1 (its switches, VCM's 100 ohm and the bench's 1 kohm
*     sources, every source of that read-out) + the transfer path's C1 switches and VCM in v1 + s;
*   DAC = the floating DAC's switches and the REFP/REFN bench resistors, in v1 + s;
*   OTA = every MOS of ota1 (its CMFB switches included), in v1 + s.
* SNR at -6 dBFS: signal (0.25 V)^2/2 = 31.25 mV^2 differential, noise = share / OSR, OSR = 100
* (white over 0..fs/2, 1/OSR of it in the 20 kHz band): snr_X_db = 10 log10(31.25e-3 OSR / var_X);
* snr_thermal_db from the sum of the three. Each is printed per held phase; *_worst: the noisier.
* Not counted: the bias block (its noise reaches the outputs as common mode), sc2's switches (the
* load), and any correlation between the phases beyond Cd1's return.
* Run it on the schematic (signoff sim signoff/sdm.toml noise1 --corner fast --schematic): the
* split names sc1's and ota1's devices, which an extracted netlist renumbers.
* Checks that the kit's devices make noise: ktc_ratio = the sampling path's noise / sqrt(2 kT/C1)
* (~1: switches and the 1 kohm source noisy), rsil_ratio for an rsil of ~1 kohm on C1 (~1: a poly
* resistor's noise shows).
.param vdd=1.2 vddd=1.2 ph=1 vfix=0 vdfx=0 split=1
.include cells/ota1.spice
.include cells/sc1.spice
.include cells/sc2.spice
.include cells/bias.spice
.include benches/loop_phase.spice
Vinp inp_s 0 dc 0.3 ac 0
Rinp inp_s inp 1k
Vinn inn_s 0 dc 0.3 ac 0
Rinn inn_s inn 1k
xbias vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
* the second OTA's current input, as the bias block sees it: a kit PMOS diode from VDDA
XMibp2 ibp2 ibp2 vdda vdda sg13_lv_pmos w=8u l=1u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xsc vdda 0 inp inn refp refn vcm vgp vgn outp outn ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b sc1
* VGP drives the OTA's INN, VGN its INP (top/int1.spice); CMFB joined to CMCTL as in int1
xota vdda 0 vgn vgp outp outn ibp1 vocm ph1 ph1_b ph2 ph2_b cmfb cmfb ph1 ph1_b ph2 ph2_b ota1
xload vdda 0 outp outn refp refn vcm vocm vg2 vg2 o2 o2 ph1 ph1_b ph1e ph1e_b ph2 ph2_b ph2e ph2e_b
+ dp1 dp1_b dn1 dn1_b dp2 dp2_b dn2 dn2_b wp wp_b wn wn_b sc2
Vvg2 vg2 0 0.3
Vo2 o2 0 0.6
* DC paths (10 Mohm in series with 1 MH: DC only) and trims (as benches/loop_probe.spice)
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
* read-outs (noiseless behavioural sources), P side less N side: the sampling path's C1, and
* v1 + s of the transfer path's C1 and Cd1. Path A samples in phase 1 and transfers in phase 2,
* path B the other way round; Cd1's plate b is on the summing node in phase 1, plate a in phase 2.
Bq nq 0 v = {ph} * ((v(xsc.rbp) - v(xsc.lbp) + v(xsc.dbp) - v(xsc.dap)) - (v(xsc.rbn) - v(xsc.lbn) + v(xsc.dbn) - v(xsc.dan)))
+ + (1 - {ph}) * ((v(xsc.rap) - v(xsc.lap) + v(xsc.dap) - v(xsc.dbp)) - (v(xsc.ran) - v(xsc.lan) + v(xsc.dan) - v(xsc.dbn)))
Bsmp nsmp 0 v = {ph} * ((v(xsc.rap) - v(xsc.lap)) - (v(xsc.ran) - v(xsc.lan)))
+ + (1 - {ph}) * ((v(xsc.rbp) - v(xsc.lbp)) - (v(xsc.rbn) - v(xsc.lbn)))

* check: an rsil of ~1 kohm (w=1u, l=142u at 7 ohm/sq) on 4 units of C1 (5 pF)
VR vr_s 0 dc 0.3 ac 0
XR1 vr_s rn 0 rsil w=1u l=142u
XCR1 rn 0 cap_cmim w=28.8u l=28.8u
XCR2 rn 0 cap_cmim w=28.8u l=28.8u
XCR3 rn 0 cap_cmim w=28.8u l=28.8u
XCR4 rn 0 cap_cmim w=28.8u l=28.8u
* C1's value at this corner, measured: 4 units driven by 1 V AC
VCM4 cm4 0 dc 0 ac 1
XCM1 cm4 0 cap_cmim w=28.8u l=28.8u
XCM2 cm4 0 cap_cmim w=28.8u l=28.8u
XCM3 cm4 0 cap_cmim w=28.8u l=28.8u
XCM4 cm4 0 cap_cmim w=28.8u l=28.8u
* the bench's temperature in kelvin
BTK tk 0 v=temper+273.15
* split = 1: the shares by device name (schematic); split = 0: the total alone (below)
Bsplit nsplit 0 v={split}

.control
set num_threads=1
let kb = 1.380649e-23
let osr = 100
let sig = 31.25e-3
let phase = 1
op
let tk = v(tk)
let dosplit = v(nsplit)
set splitv = $&dosplit
set tkv = $&tk
ac lin 1 1e6 1e6
let c1 = mag(i(VCM4)) / (2 * pi * 1e6)
set c1v = $&c1
noise v(rn) VR dec 10 1e3 1e11
let vnr = onoise_total
set vnrv = $&vnr
let ktc1 = sqrt(kb * $tkv / $c1v)
let rsil_ratio = $vnrv / ktc1
let c1_pf = $c1v * 1e12
let temp_c = $tkv - 273.15
print c1_pf temp_c rsil_ratio
set win = 0
set wdac = 0
set wota = 0
set wtot = 0
set wall = 0
set vfixv = 0
set vdfxv = 0
let phase = 1
while phase >= 0
  alterparam ph = $&phase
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
  let out_cm_err_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vocm))
  let out_dm_mv = 1000 * (v(outp) - v(outn))
  echo "phase held: $&phase (1: phase 1, 0: phase 2)"
  print out_cm_err_mv out_dm_mv
* sampling: the sampling path's C1, every source (no DC current there: no flicker)
  noise v(nsmp) Vinp dec 10 1e3 1e10
  let v_smp = onoise_total^2
  set vsmpv = $&v_smp
* transfer: input branch, DAC and OTA on v1 + s, per device (channel thermal; resistors
* whole); the device names are sc1's input-branch and DAC switches (a name missing from the cell
* voids the run)
  noise v(nq) Vinp dec 10 1e3 1e10 1
* the total, named by no device of a cell, so that it runs on an extracted netlist too: every
* source of the read-out less the bench's own DC paths (10 Mohm), plus the sampling path; it
* counts the bias block and the load sc2 as well, which the shares leave out (the model's noise)
  let v_all = onoise_total^2 - "onoise_total_rdcp"^2 - "onoise_total_rdcpg"^2 - "onoise_total_rdcn"^2
  let v_all = v_all - "onoise_total_rdcng"^2 - "onoise_total_rcmp"^2 - "onoise_total_rcmn"^2 - "onoise_total_rcmf"^2
  let n_all = v_all + $vsmpv
  let all_uv = sqrt(n_all) * 1e6
  let snr_all_db = 10 * log10(sig * osr / n_all)
  print all_uv snr_all_db
  if n_all > $wall
    set wall = $&n_all
  end
  if $splitv > 0.5
  let v_tr = "onoise_total_rvcm"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvgap.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvgap.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvgbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvgbp.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvgan.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvgan.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvgbn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvgbn.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmsha.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmsha.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmshb.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmshb.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvcmap.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvcmap.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvcmbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvcmbp.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvcman.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvcman.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xmvcmbn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmvcmbn.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xninap.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xninap.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xninbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xninbp.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xninan.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xninan.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xninbn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xninbn.nsg13_lv_nmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xpinap.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpinap.nsg13_lv_pmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xpinbp.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpinbp.nsg13_lv_pmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xpinan.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpinan.nsg13_lv_pmos_ididedge"^2
  let v_tr = v_tr + "onoise_total_n.xsc.xpinbn.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpinbn.nsg13_lv_pmos_ididedge"^2
  let v_dac = "onoise_total_rrefp"^2 + "onoise_total_rrefn"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xndrpap.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xndrpap.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdrnap.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdrnap.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdvgap.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdvgap.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xndrpbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xndrpbp.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdrnbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdrnbp.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdvgbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdvgbp.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xndrpan.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xndrpan.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdrnan.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdrnan.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdvgan.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdvgan.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xndrpbn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xndrpbn.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdrnbn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdrnbn.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xmdvgbn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xsc.xmdvgbn.nsg13_lv_nmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xpdrpap.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpdrpap.nsg13_lv_pmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xpdrpbp.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpdrpbp.nsg13_lv_pmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xpdrpan.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpdrpan.nsg13_lv_pmos_ididedge"^2
  let v_dac = v_dac + "onoise_total_n.xsc.xpdrpbn.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xsc.xpdrpbn.nsg13_lv_pmos_ididedge"^2
  set vtrv = $&v_tr
  set vdacv = $&v_dac
* OTA: every MOS of ota1 (its CMFB switches included)
  let v_ota = 0
  let v_ota = v_ota + "onoise_total_n.xota.xmb0.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmb0.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmb0c.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmb0c.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmt.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmt.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xm1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xm1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xm2.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xm2.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcia1.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcia1.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcia2.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcia2.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcib1.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcib1.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcib2.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcib2.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmn1a.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmn1a.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmn1b.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmn1b.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmn2a.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmn2a.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmn2b.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmn2b.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcfa1.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcfa1.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcfa2.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcfa2.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcfb1.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcfb1.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcfb2.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcfb2.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmc1.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmc1.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmc2.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmc2.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmp1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmp1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmp2.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmp2.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcpa1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcpa1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcpa2.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcpa2.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcpb1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcpb1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcpb2.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcpb2.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmpc1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmpc1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmpc2.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmpc2.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmb1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmb1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmb1c.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmb1c.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmb2c.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmb2c.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmb2.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmb2.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmat1.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmat1.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xma11.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xma11.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xma12.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xma12.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmal11.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmal11.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmal12.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmal12.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmat2.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmat2.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xma21.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xma21.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xma22.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xma22.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmal21.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmal21.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmal22.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmal22.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcga1n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcga1n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcga1p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcga1p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcga2n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcga2n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcga2p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcga2p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcgb1n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcgb1n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcgb1p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcgb1p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcgb2n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xcgb2n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xcgb2p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xcgb2p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmbn.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmbn.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmdn.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmdn.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmbp.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xmbp.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xmdp.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xmdp.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa11n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa11n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa11p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa11p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa12n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa12n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa12p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa12p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa13n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa13n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa13p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa13p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa14n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa14n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa14p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa14p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa21n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa21n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa21p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa21p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa22n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa22n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa22p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa22p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa23n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa23n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa23p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa23p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa24n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsa24n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsa24p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsa24p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb11n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb11n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb11p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb11p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb12n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb12n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb12p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb12p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb13n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb13n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb13p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb13p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb14n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb14n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb14p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb14p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb21n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb21n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb21p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb21p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb22n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb22n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb22p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb22p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb23n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb23n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb23p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb23p.nsg13_lv_pmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb24n.nsg13_lv_nmos_idid"^2 + "onoise_total_n.xota.xsb24n.nsg13_lv_nmos_ididedge"^2
  let v_ota = v_ota + "onoise_total_n.xota.xsb24p.nsg13_lv_pmos_idid"^2 + "onoise_total_n.xota.xsb24p.nsg13_lv_pmos_ididedge"^2
  set votav = $&v_ota
* shares referred to the input, differential, per sample (V^2)
  let n_in = $vsmpv + $vtrv
  let n_dac = $vdacv
  let n_ota = $votav
  let n_tot = n_in + n_dac + n_ota
  let snr_in_db = 10 * log10(sig * osr / n_in)
  let snr_dac_db = 10 * log10(sig * osr / n_dac)
  let snr_ota_db = 10 * log10(sig * osr / n_ota)
  let snr_thermal_db = 10 * log10(sig * osr / n_tot)
  let smp_uv = sqrt($vsmpv) * 1e6
  let ktc_ratio = sqrt($vsmpv) / sqrt(2 * kb * $tkv / $c1v)
  let tr_uv = sqrt($vtrv) * 1e6
  let dac_uv = sqrt(n_dac) * 1e6
  let ota_uv = sqrt(n_ota) * 1e6
  print smp_uv ktc_ratio tr_uv dac_uv ota_uv
  print snr_in_db snr_dac_db snr_ota_db snr_thermal_db
  if n_tot > $wtot
    set win = $&n_in
    set wdac = $&n_dac
    set wota = $&n_ota
    set wtot = $&n_tot
  end
  end
  let phase = phase - 1
end
let all_worst_uv = sqrt($wall) * 1e6
let snr_all_worst_db = 10 * log10(sig * osr / $wall)
print all_worst_uv snr_all_worst_db
if $splitv > 0.5
let snr_in_worst_db = 10 * log10(sig * osr / $win)
let snr_dac_worst_db = 10 * log10(sig * osr / $wdac)
let snr_ota_worst_db = 10 * log10(sig * osr / $wota)
let snr_thermal_worst_db = 10 * log10(sig * osr / $wtot)
echo "noisier phase (estimate, thermal only):"
print snr_in_worst_db snr_dac_worst_db snr_ota_worst_db snr_thermal_worst_db
end
.endc
.end
