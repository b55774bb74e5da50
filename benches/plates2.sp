plates2: plate difference of sc2's floating bilinear branches wb (design review L1)
* Row i2_plate_diff (plates2.dcp_ff <= 2 fF). Method as benches/plates1.sp: four copies of sc2,
* each with its own REFP source (DC 0.55 V, AC 1 V at 10 kHz); in each, one plate of Cwb is on
* REFP and the other on the summing node (AC ground), every other path switch open:
*   xpa: DP1 and PH1 on (wap on REFP, wbp on VGP); xpb: DP2 and PH2 on (wbp on REFP, wap on VGP);
*   xna, xnb: the same for the N side (wan through DN1, wbn through DN2).
* wd's switches (WP, WN) stay open in all four, so they add the same to each current; the input
* branch's switches (early phases and PMOS halves) are on in all four alike, so no node floats.
* Printed: dcp_p_ff and dcp_n_ff (signed, plate a minus plate b) and dcp_ff, the larger magnitude.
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
.endc
.end
