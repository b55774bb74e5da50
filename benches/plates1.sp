plates1: plate difference of sc1's floating DAC branches (design review L1)
* Row i1_plate_diff (plates1.dcp_ff <= 1 fF). A floating DAC capacitor is free of path mismatch
* only if its two plates carry equal capacitance to the rest of the circuit: each plate visits the
* summing node in alternate phases, so a difference acts as a conventional double-sampled DAC
* branch (L1). Measured from small-signal currents, with the branch's path switches open but for
* one reference switch and one summing-node switch: four copies of sc1, each with its own REFP
* source (DC 0.55 V, AC 1 V at 10 kHz, where the switches' R_on C terms are ~1e-4 of a cycle):
*   xpa: DP1 and PH1 on: plate a (dap) on REFP, plate b (dbp) on VGP (AC ground);
*   xpb: DP2 and PH2 on: plate b on REFP, plate a on VGP;
*   xna, xnb: the same for the N side (dan on REFP through DN1, dbn through DN2).
* The input branch's switches (early phases and PMOS halves) are on in all four copies alike, so no
* node floats and the input branch adds the same to each current.
* Each REFP current is jw times the driven plate's capacitance to AC ground plus terms that are
* the same in both copies of a pair (Cd1 itself, the decoupling, the off switches on REFP), so the
* difference of a pair's currents over jw is C(plate a) - C(plate b). sc1 is drawn, so its
* schematic carries no plate loads any more (they went for LVS) and reads ~0 here; the row that
* counts is on the extracted sc1 (signoff/sc1.toml).
* Printed: dcp_p_ff and dcp_n_ff (signed, plate a minus plate b) and dcp_ff, the larger magnitude.
.param vdd=1.2 vddd=1.2 fac=10k
.include cells/sc1.spice
VDDA vdda 0 {vdd}
Von on 0 {vddd}
Voff off 0 0
VINP inp 0 0.3
VINN inn 0 0.3
VREFN refn 0 0.05
VVCM vcm 0 0.3
VVGP vgp 0 0.3
VVGN vgn 0 0.3
VOUTP outp 0 0.6
VOUTN outn 0 0.6
Vrpa rpa 0 dc 0.55 ac 1
Vrpb rpb 0 dc 0.55 ac 1
Vrna rna 0 dc 0.55 ac 1
Vrnb rnb 0 dc 0.55 ac 1
* ports: VDDA VSS INP INN REFP REFN VCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E
* PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B
xpa vdda 0 inp inn rpa refn vcm vgp vgn outp outn on off on off off off on off
+ on off off on off on off on sc1
xpb vdda 0 inp inn rpb refn vcm vgp vgn outp outn off off on off on off on off
+ off on off on on off off on sc1
xna vdda 0 inp inn rna refn vcm vgp vgn outp outn on off on off off off on off
+ off on on off off on off on sc1
xnb vdda 0 inp inn rnb refn vcm vgp vgn outp outn off off on off on off on off
+ off on off on off on on off sc1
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
