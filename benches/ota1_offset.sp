ota1_offset: input-referred offset of ota1 at 0.3 V input common mode, CMFB clocked (design-review R6)
* ota1 with its real bias block. Equal bench resistors (ideal: a kit resistor's mismatch would be
* counted as the OTA's offset) from each output to the opposite input and from each input to VSS:
* inputs at ~Vout_cm/2 = 0.3 V, noise gain 2, so Vos = (Vout_p - Vout_n)/2. Equal capacitors across
* both resistors keep the feedback factor flat (0.5) so the loop is as stable as in the integrator;
* 2 pF per output stands for the next stage. CMFB joined to CMCTL and clocked by non-overlapping
* PH1/PH2 (2 MHz) from kit inverters fed by pulse sources. DC read as the mean of the last 2 us
* of a 16 us transient (four whole clock periods).
* The chopper (ota1's ports CHA, CHA_B, CHB, CHB_B, each from a kit inverter):
*  chop = 0 (the default, row ota1_offset): held in state A (CHA high, CHB low) while the CMFB is
*    clocked, so vos_mv is the OTA's own offset before any trim, as the specification defines it;
*  chop = 1: clocked as in the integrator (CHA = PH1, CHB = PH2); the offset then alternates in
*    sign every phase, the bench's 2 us feedback time constant averages it, and vos_mv is the
*    chopper's residual offset (charge injection and clock feedthrough of its switches against
*    their mismatch): a figure for the model and the datasheet, judged by no row.
.param vdd=1.2 vddd=1.2 chop=0
.include cells/bias.spice
.include cells/ota1.spice
.include sg13g2_stdcell.spice

VDD vsup 0 {vdd}
RDD vsup vdda 1
VDDD vsupd 0 {vddd}
RDDD vsupd vddd 1

* clock phases: PH1 high ~5..245 ns, PH2 high ~255..495 ns of each 500 ns period
VC1 c1 0 pulse({vddd} 0 5n 0.5n 0.5n 240n 500n)
VC2 c2 0 pulse({vddd} 0 255n 0.5n 0.5n 240n 500n)
XD1 ph1 c1 vddd 0 sg13g2_inv_4
XD2 ph1b ph1 vddd 0 sg13g2_inv_4
XD3 ph2 c2 vddd 0 sg13g2_inv_4
XD4 ph2b ph2 vddd 0 sg13g2_inv_4
* the chopper's controls: the phases' pulses (chop = 1) or fixed levels for state A (chop = 0),
* into kit inverters like the phases'
Bca cas 0 v = {chop} * v(c1)
Bcb cbs 0 v = {chop} * v(c2) + (1 - {chop}) * {vddd}
XD5 cha cas vddd 0 sg13g2_inv_4
XD6 chab cha vddd 0 sg13g2_inv_4
XD7 chb cbs vddd 0 sg13g2_inv_4
XD8 chbb chb vddd 0 sg13g2_inv_4

XB vdda 0 ibp1 ibp2 vcasn vcasp vocm bias
* ota2's bias input is loaded by a diode as in the modulator (a PMOS like ota2's IBP diode)
XMI2 ibp2 ibp2 vdda vdda sg13_lv_pmos w=8u l=2u ng=1 as=2.32p ad=2.32p ps=16.58u pd=16.58u

X1 vdda 0 inp inn outp outn ibp1 vocm ph1 ph1b ph2 ph2b cmfb cmfb cha chab chb chbb ota1
RFP outn inp 200k
RFN outp inn 200k
RGP inp 0 200k
RGN inn 0 200k
XCFP outn inp cap_cmim w=80u l=80u
XCFN outp inn cap_cmim w=80u l=80u
XCGP inp 0 cap_cmim w=80u l=80u
XCGN inn 0 cap_cmim w=80u l=80u
XCLP outp 0 cap_cmim w=36.5u l=36.5u
XCLN outn 0 cap_cmim w=36.5u l=36.5u

.save v(outp) v(outn) v(inp) v(inn) v(cmfb)
.control
set num_threads=1
tran 1n 16u
let vod = v(outp) - v(outn)
let vic = (v(inp) + v(inn))/2
let voc = (v(outp) + v(outn))/2
meas tran vod_avg avg vod from=14u to=16u
meas tran vic_avg avg vic from=14u to=16u
meas tran voc_avg avg voc from=14u to=16u
meas tran cmfb_avg avg v(cmfb) from=14u to=16u
let vos_mv = vod_avg/2*1000
let vin_cm = vic_avg
print vos_mv vin_cm
echo "vout_cm_v = $&voc_avg"
echo "cmfb_v = $&cmfb_avg"
.endc
.end
