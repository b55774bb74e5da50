plates1: plate difference and plate loads of sc1's floating DAC branches (design review L1, M2)
* Row i1_plate_diff / plate_diff (plates1.dcp_ff <= 1 fF). A floating DAC capacitor is free of path
* mismatch only if its two plates carry equal capacitance to the rest of the circuit: each plate
* visits the summing node in alternate phases, so a difference acts as a conventional double-sampled
* DAC branch (L1). Each plate's whole load also empties into the summing node with the DAC charge: a
* gain error and, at +-1% mismatch, folded noise (M2, budget <= 15 fF a plate).
*
* 1. Plate difference, from small-signal currents, with the branch's path switches open but for
* one reference switch and one summing-node switch: four copies of sc1, each with its own REFP
* source (DC 0.55 V, AC 1 V at 10 kHz, where the switches' R_on C terms are ~1e-4 of a cycle):
*   xpa: DP1 and PH1 on: plate a (dap) on REFP, plate b (dbp) on VGP (AC ground);
*   xpb: DP2 and PH2 on: plate b on REFP, plate a on VGP;
*   xna, xnb: the same for the N side (dan on REFP through DN1, dbn through DN2).
* Each REFP current is jw times the driven plate's capacitance to AC ground plus terms that are
* the same in both copies of a pair (Cd1 itself, the decoupling, the switches on REFP), so the
* difference of a pair's currents over jw is C(plate a) - C(plate b).
* Printed: dcp_p_ff and dcp_n_ff (signed, plate a minus plate b) and dcp_ff, the larger magnitude.
*
* 2. Each plate's load: its capacitance to every node but its partner plate, with all four of its
* switches open as they are while it is not driven, so the switches' drain junctions, overlaps and
* off-state charges count (from the device models) and no switch's channel does. The plate floats
* and its partner is driven through Cd1. With every node at AC ground but the port that drives
* the partner (REFN), the floating plate's node equation is
*   (Yd + Yload) v = Yd vp + Yport,   Yd = jw Cd,   the port at 1 V,
* where vp is the partner's AC voltage and Yload (the load: a capacitance, and the off switches'
* leakage, which is not small at fast/125 C) includes Yport, the plate's own admittance to REFN.
* Two copies for each plate, each with its own REFN source (DC 0.05 V, AC 1 V):
*   1: the partner on REFN through its REFN switch;
*   0: the partner on its summing node (AC ground) through its VG switch, REFN driven alike;
* vp and v are read in both (complex, not assumed); subtracting the two equations removes Yport:
*   Yload = Yd ((vp1 - vp0) / (v1 - v0) - 1),  C_load = Im(Yload) / w = Cd (Re(r) - 1),
* with r = (vp1 - vp0) / (v1 - v0); the leakage goes to the real part of Yload.
* Copies: xap1 (dap floats, DN2: dbp on REFN), xbp1 (dbp floats, DN1: dap on REFN),
* xan1 (dan floats, DP2: dbn on REFN), xbn1 (dbn floats, DP1: dan on REFN), and the two copies 0
* x0a (PH1: dbp on VGP, dbn on VGN; dap and dan float) and x0b (PH2: the other plates float).
* Cd is taken as two MIM units of sc1's size (38.6 um: keep xcu's size with cells/sc1.spice),
* measured on a lone unit (xcu) at the same corner; a plate-to-plate coupling of the drawn wiring
* (~6 fF, ~0.1% of Cd) is thereby read as Cd's, which moves C_load by under 0.1 fF. A floating
* plate sits at the DC its switches' leakage gives it (printed, vfl_*_v: ~0.18-0.2 V, inside its
* 0.05-0.55 V swing).
* Printed: cpl_dap_ff, cpl_dbp_ff, cpl_dan_ff, cpl_dbn_ff and plate_load_ff, their maximum.
*
* The input branch's switches (early phases and PMOS halves) are on in every copy alike, so no
* input node floats. sc1 is drawn, so its schematic carries no plate loads any more (they went for
* LVS): on it, part 1 reads ~0 and part 2 the switches' share alone; the rows that count are on the
* extracted sc1 (signoff/sc1.toml, signoff/sdm.toml). A failed analysis or a measure out of its
* range prints no passing figure: the deck stops with exit code 1.
.param vdd=1.2 vddd=1.2 fac=10k
.include cells/sc1.spice
VDDA vdda 0 {vdd}
Von on 0 {vddd}
Voff off 0 0
VINP inp 0 0.3
VINN inn 0 0.3
VREFN refn 0 0.05
VREFP refp 0 0.55
VVCM vcm 0 0.3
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
Vcu cu 0 dc 0 ac 1
* ports: VDDA VSS INP INN REFP REFN VCM VGP VGN OUTP OUTN PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E
* PH2E_B DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B
* 1. plate difference
xpa vdda 0 inp inn rpa refn vcm vgp vgn outp outn on off on off off off on off
+ on off off on off on off on sc1
xpb vdda 0 inp inn rpb refn vcm vgp vgn outp outn off off on off on off on off
+ off on off on on off off on sc1
xna vdda 0 inp inn rna refn vcm vgp vgn outp outn on off on off off off on off
+ off on on off off on off on sc1
xnb vdda 0 inp inn rnb refn vcm vgp vgn outp outn off off on off on off on off
+ off on off on off on on off sc1
* 2. plate loads (gates: PH1 PH1_B PH1E PH1E_B PH2 PH2_B PH2E PH2E_B,
* then DP1 DP1_B DN1 DN1_B DP2 DP2_B DN2 DN2_B)
xap1 vdda 0 inp inn refp nap1 vcm vgp vgn outp outn off off on off off off on off
+ off on off on off on on off sc1
xbp1 vdda 0 inp inn refp nbp1 vcm vgp vgn outp outn off off on off off off on off
+ off on on off off on off on sc1
xan1 vdda 0 inp inn refp nan1 vcm vgp vgn outp outn off off on off off off on off
+ off on off on on off off on sc1
xbn1 vdda 0 inp inn refp nbn1 vcm vgp vgn outp outn off off on off off off on off
+ on off off on off on off on sc1
x0a vdda 0 inp inn refp n0a vcm vgp vgn outp outn on off on off off off on off
+ off on off on off on off on sc1
x0b vdda 0 inp inn refp n0b vcm vgp vgn outp outn off off on off on off on off
+ off on off on off on off on sc1
* a lone MIM unit of Cd1's size, for Cd = 2 units at this corner
xcu cu 0 cap_cmim w=38.6u l=38.6u
.ac lin 1 {fac} {fac}
.control
set num_threads=1
op
let vfl_dap_v = v(xap1.dap)
let vfl_dbp_v = v(xbp1.dbp)
let vfl_dan_v = v(xan1.dan)
let vfl_dbn_v = v(xbn1.dbn)
print vfl_dap_v vfl_dbp_v vfl_dan_v vfl_dbn_v
run
let w = 2 * pi * frequency
let dcp_p_ff = real((imag(i(vrpa)) - imag(i(vrpb))) / w * -1e15)
let dcp_n_ff = real((imag(i(vrna)) - imag(i(vrnb))) / w * -1e15)
let cpa_pf = real(imag(i(vrpa)) / w * -1e12)
let dcp_ff = max(abs(dcp_p_ff), abs(dcp_n_ff))
let cd_pf = real(2 * imag(i(vcu)) / w * -1e12)
let rdap = real((v(xap1.dbp) - v(x0a.dbp)) / (v(xap1.dap) - v(x0a.dap)))
let rdbp = real((v(xbp1.dap) - v(x0b.dap)) / (v(xbp1.dbp) - v(x0b.dbp)))
let rdan = real((v(xan1.dbn) - v(x0a.dbn)) / (v(xan1.dan) - v(x0a.dan)))
let rdbn = real((v(xbn1.dan) - v(x0b.dan)) / (v(xbn1.dbn) - v(x0b.dbn)))
let rmin = min(min(rdap, rdbp), min(rdan, rdbn))
let rmax = max(max(rdap, rdbp), max(rdan, rdbn))
if cd_pf < 1 | cd_pf > 10 | rmin <= 1 | rmax > 1.5
  echo "plates1: a measure is out of its range (Cd or a floating plate's ratio): no figures"
  quit 1
end
let cpl_dap_ff = cd_pf * 1e3 * (rdap - 1)
let cpl_dbp_ff = cd_pf * 1e3 * (rdbp - 1)
let cpl_dan_ff = cd_pf * 1e3 * (rdan - 1)
let cpl_dbn_ff = cd_pf * 1e3 * (rdbn - 1)
let plate_load_ff = max(max(cpl_dap_ff, cpl_dbp_ff), max(cpl_dan_ff, cpl_dbn_ff))
print dcp_p_ff dcp_n_ff cpa_pf
print dcp_ff
print cd_pf
print cpl_dap_ff cpl_dbp_ff cpl_dan_ff cpl_dbn_ff
print plate_load_ff
.endc
.end
