plates2: plate difference of sc2's floating bilinear branches wb (design review L1)
* Row i2_plate_diff (plates2.dcp_ff <= 2 fF). Method as benches/plates1.sp: four copies of sc2,
* each with its own REFP source (DC 0.55 V, AC 1 V at 10 kHz); in each, one plate of Cwb is on
* REFP and the other on the summing node (AC ground), every other path switch open:
*   xpa: DP1 and PH1 on (wap on REFP, wbp on VGP); xpb: DP2 and PH2 on (wbp on REFP, wap on VGP);
*   xna, xnb: the same for the N side (wan through DN1, wbn through DN2).
* wd's switches (WP, WN) stay open in all four, so they add the same to each current; the input
* branch's switches (early phases and PMOS halves) are on in all four alike, so no node floats.
* Printed: dcp_p_ff and dcp_n_ff (signed, plate a minus plate b) and dcp_ff, the larger magnitude.
* Each Cwb plate's load to ground (design review M2, <= 15 fF a plate), as part 2 of
* benches/plates1.sp: the plate floats with its four switches open, its partner is driven from its own
* REFN source (copy 1) or held on its summing node (copy 0), and C_load = Cwb (Re(r) - 1) with
* r = (vp1 - vp0) / (v1 - v0); Cwb from a lone 9.1 um unit (xcu, keep its size with cells/sc2.spice).
* Printed: cpl_wap_ff, cpl_wbp_ff, cpl_wan_ff, cpl_wbn_ff and plate_load_ff, their maximum.
.param vdd=1.2 vddd=1.2 fac=10k
.include cells/sc2.spice
VDDA vdda 0 {vdd}
Von on 0 {vddd}
Voff off 0 0
VX1P x1p 0 0.6
VX1N x1n 0 0.6
VREFN refn 0 0.05
VVCM vcm 0 0.3
VVOCM vocm 0 0.6
VVGP vgp 0 0.3
VVGN vgn 0 0.3
VOUTP outp 0 0.6
VOUTN outn 0 0.6
Vrpa rpa 0 dc 0.55 ac 1
Vrpb rpb 0 dc 0.55 ac 1
Vrna rna 0 dc 0.55 ac 1
Vrnb rnb 0 dc 0.55 ac 1
Vnap1 nap1 0 dc 0.05 ac 1
Vnbp1 nbp1 0 dc 0.05 ac 1
Vnan1 nan1 0 dc 0.05 ac 1
Vnbn1 nbn1 0 dc 0.05 ac 1
Vn0a n0a 0 dc 0.05 ac 1
Vn0b n0b 0 dc 0.05 ac 1
VREFP refp 0 0.55
Vcu cu 0 dc 0 ac 1
* ports: VDDA VSS X1P X1N REFP REFN VCM VOCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B
* PH2E PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B WP WP_B WN WN_B
xpa vdda 0 x1p x1n rpa refn vcm vocm vgp vgn outp outn on off on off off off on off
+ on off off on off on off on off on off on sc2
xpb vdda 0 x1p x1n rpb refn vcm vocm vgp vgn outp outn off off on off on off on off
+ off on off on on off off on off on off on sc2
xna vdda 0 x1p x1n rna refn vcm vocm vgp vgn outp outn on off on off off off on off
+ off on on off off on off on off on off on sc2
xnb vdda 0 x1p x1n rnb refn vcm vocm vgp vgn outp outn off off on off on off on off
+ off on off on off on on off off on off on sc2
* plate loads (gates as benches/plates1.sp, wd's switches open: WP off, WP_B on, WN off, WN_B on)
xap1 vdda 0 x1p x1n refp nap1 vcm vocm vgp vgn outp outn off off on off off off on off
+ off on off on off on on off off on off on sc2
xbp1 vdda 0 x1p x1n refp nbp1 vcm vocm vgp vgn outp outn off off on off off off on off
+ off on on off off on off on off on off on sc2
xan1 vdda 0 x1p x1n refp nan1 vcm vocm vgp vgn outp outn off off on off off off on off
+ off on off on on off off on off on off on sc2
xbn1 vdda 0 x1p x1n refp nbn1 vcm vocm vgp vgn outp outn off off on off off off on off
+ on off off on off on off on off on off on sc2
x0a vdda 0 x1p x1n refp n0a vcm vocm vgp vgn outp outn on off on off off off on off
+ off on off on off on off on off on off on sc2
x0b vdda 0 x1p x1n refp n0b vcm vocm vgp vgn outp outn off off on off on off on off
+ off on off on off on off on off on off on sc2
* a lone Cwb half-unit, for Cwb = 2 units at this corner
xcu cu 0 cap_cmim w=9.1u l=9.1u
.ac lin 1 {fac} {fac}
.control
set num_threads=1
run
let w = 2 * pi * frequency
let dcp_p_ff = real((imag(i(vrpa)) - imag(i(vrpb))) / w * -1e15)
let dcp_n_ff = real((imag(i(vrna)) - imag(i(vrnb))) / w * -1e15)
let cpa_pf = real(imag(i(vrpa)) / w * -1e12)
print dcp_p_ff dcp_n_ff cpa_pf
let dcp_ff = max(abs(dcp_p_ff), abs(dcp_n_ff))
print dcp_ff
let cd_pf = real(2 * imag(i(vcu)) / w * -1e12)
let rwap = real((v(xap1.wbp) - v(x0a.wbp)) / (v(xap1.wap) - v(x0a.wap)))
let rwbp = real((v(xbp1.wap) - v(x0b.wap)) / (v(xbp1.wbp) - v(x0b.wbp)))
let rwan = real((v(xan1.wbn) - v(x0a.wbn)) / (v(xan1.wan) - v(x0a.wan)))
let rwbn = real((v(xbn1.wan) - v(x0b.wan)) / (v(xbn1.wbn) - v(x0b.wbn)))
let rmin = min(min(rwap, rwbp), min(rwan, rwbn))
let rmax = max(max(rwap, rwbp), max(rwan, rwbn))
if cd_pf < 0.1 | cd_pf > 1 | rmin <= 1 | rmax > 1.5
  echo "plates2: a measure is out of its range (Cwb or a floating plate's ratio): no figures"
  quit 1
end
let cpl_wap_ff = cd_pf * 1e3 * (rwap - 1)
let cpl_wbp_ff = cd_pf * 1e3 * (rwbp - 1)
let cpl_wan_ff = cd_pf * 1e3 * (rwan - 1)
let cpl_wbn_ff = cd_pf * 1e3 * (rwbn - 1)
let plate_load_ff = max(max(cpl_wap_ff, cpl_wbp_ff), max(cpl_wan_ff, cpl_wbn_ff))
print cd_pf
print cpl_wap_ff cpl_wbp_ff cpl_wan_ff cpl_wbn_ff
print plate_load_ff
.endc
.end
