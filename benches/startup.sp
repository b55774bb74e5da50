startup: bias block start-up with its real loads (ota1, ota2), 1 us and 1 ms supply ramps (design-review R5)
* Two copies of bias + ota1 + ota2, one on a supply ramped 0 -> {vdd} in 1 us, one in 1 ms, in one
* transient. Each OTA's CMFB is joined to CMCTL and loads its outputs; the phases come from kit
* inverters on the ramped supply (PH1 held high, PH2 low). t_on = time after the supply reaches
* its level until the IBP1 current (the bias block's output into ota1) last crosses 90% of its
* settled value (40 us after the level), floored at 0. No t_on_us is printed if it never does or
* if the settled current is below 1 uA (bias off).
.param vdd=1.2 vddd=1.2
.include cells/bias.spice
.include cells/ota1.spice
.include cells/ota2.spice
.include sg13g2_stdcell.spice

* ---------------- copy A: 1 us ramp ----------------
VSA sa 0 pwl(0 0 1u {vdd})
RSA sa va 1
VMA va vba 0
XBA vba 0 ia1 ia2 vcna vcpa vocma bias
VMA1 oa1 ia1 0
VMA2 oa2 ia2 0
XIA1 pa1 0 va 0 sg13g2_inv_4
XIA2 pa1b pa1 va 0 sg13g2_inv_4
XIA3 pa2b 0 va 0 sg13g2_inv_4
XIA4 pa2 pa2b va 0 sg13g2_inv_4
XA1 va 0 ga1p ga1n a1p a1n oa1 vocma pa1 pa1b pa2 pa2b ca1 ca1 pa1 pa1b pa2 pa2b ota1
XA2 va 0 ga2p ga2n a2p a2n oa2 vcna vcpa vocma pa1 pa1b pa2 pa2b ca2 ca2 ota2
* OTA inputs held at the summing-node level through the integrators' 1 Gohm-like DC paths
RA1P a1n ga1p 1Meg
RA1N a1p ga1n 1Meg
RA1GP ga1p 0 1Meg
RA1GN ga1n 0 1Meg
RA2P a2n ga2p 1Meg
RA2N a2p ga2n 1Meg
RA2GP ga2p 0 1Meg
RA2GN ga2n 0 1Meg

* ---------------- copy B: 1 ms ramp ----------------
VSB sb 0 pwl(0 0 1m {vdd})
RSB sb vb 1
VMB vb vbb 0
XBB vbb 0 ib1 ib2 vcnb vcpb vocmb bias
VMB1 ob1 ib1 0
VMB2 ob2 ib2 0
XIB1 pb1 0 vb 0 sg13g2_inv_4
XIB2 pb1b pb1 vb 0 sg13g2_inv_4
XIB3 pb2b 0 vb 0 sg13g2_inv_4
XIB4 pb2 pb2b vb 0 sg13g2_inv_4
XB1 vb 0 gb1p gb1n b1p b1n ob1 vocmb pb1 pb1b pb2 pb2b cb1 cb1 pb1 pb1b pb2 pb2b ota1
XB2 vb 0 gb2p gb2n b2p b2n ob2 vcnb vcpb vocmb pb1 pb1b pb2 pb2b cb2 cb2 ota2
RB1P b1n gb1p 1Meg
RB1N b1p gb1n 1Meg
RB1GP gb1p 0 1Meg
RB1GN gb1n 0 1Meg
RB2P b2n gb2p 1Meg
RB2N b2p gb2n 1Meg
RB2GP gb2p 0 1Meg
RB2GN gb2n 0 1Meg

.save i(VMA) i(VMA1) i(VMA2) i(VMB) i(VMB1) i(VMB2)
.control
set num_threads=1
tran 20n 1.04m
let ia = i(VMA1)*1e6
let ib = i(VMB1)*1e6
meas tran ia_set avg ia from=38u to=41u
meas tran ib_set avg ib from=1.037m to=1.04m
meas tran ibp2_set avg i(VMA2) from=38u to=41u
meas tran ibias_set avg i(VMA) from=38u to=41u
let ta = -1
let tb = -1
let lva = 0.9*ia_set
let lvb = 0.9*ib_set
meas tran ta when ia=lva cross=last
meas tran tb when ib=lvb cross=last
let ibp1_ua = ia_set
let ibp2_ua = ibp2_set*1e6
let bias_ua = ibias_set*1e6
print ibp1_ua ibp2_ua bias_ua
if ta > 0
  if tb > 0
  if ia_set > 1
  if ib_set > 1
    let t_on_1us_us = ta*1e6 - 1
    if t_on_1us_us < 0
      let t_on_1us_us = 0
    end
    let t_on_1ms_us = tb*1e6 - 1000
    if t_on_1ms_us < 0
      let t_on_1ms_us = 0
    end
    let t_on_us = t_on_1us_us
    if t_on_1ms_us > t_on_us
      let t_on_us = t_on_1ms_us
    end
    print t_on_us t_on_1us_us t_on_1ms_us
  end
  end
  end
end
.endc
.end
