ota_ac: ota1 and ota2 in their integrators' transfer-phase feedback, loop gain, gain, UGF, PM, current
* Differential loop broken at the OTA inputs by series test sources (summing node 32 pF >> gate
* 0.3 pF, so voltage injection there is accurate). Common-mode loop closed: CMFB joined to CMCTL,
* PH1 held high (CMFB pair A across Cc, pair B on VOCM/VBN). DC: 1 Gohm bench paths, output to
* opposite input and input to a bench source (inputs at ~0.3 V), and a 10 Mohm path on CMFB
* (stiffer than the off switches' leakage) to the switched-capacitor CMFB's steady state
* (CMFB = VBN + Vout_cm - VOCM), which no .op can see.
* Output swing: the input-side bench sources at +-vod/2 set OUTP - OUTN = vod (the summing nodes
* are equal, so Vout_dm = V(RG P end) - V(RG N end)). Run once balanced (vod = 0) and once at
* full swing, vod = 0.4 V (X1 and X2 reach +-0.4 V differential, architecture R1); the circuit is
* symmetric, so -0.4 V reads the same. Figures: otaN_a0_db balanced, otaN_a0_fs_db at 0.4 V
* (design target for ota1: >= 70 dB at slow/125 C, architecture section 4), both the OTA's own
* gain at 10 Hz; the rest at balance. Temperature: the corner's, or the run's `--at temp=`.
.param vdd=1.2 vddd=1.2 vod=0
.include cells/bias.spice
.include cells/ota1.spice
.include cells/ota2.spice

VDD vsup 0 {vdd}
RDD vsup vdda 1
VDDD vsupd 0 {vddd}
RDDD vsupd vddd 1
VIB vdda vdda_b 0
VI1 vdda vdda_1 0
VI2 vdda vdda_2 0
VCMS vcms 0 0.3
RCM vcms vcm 100

* phases held: PH1 high
VP1 ph1 0 {vddd}
VP1B ph1b 0 0
VP2 ph2 0 0
VP2B ph2b 0 {vddd}

XB vdda_b 0 ibp1 ibp2 vcasn vcasp vocm bias

* ---------------- ota1: Cf1 = 45 pF, 13.5 pF input side (C1 + Cd1), 2 pF extra load --------------
X1 vdda_1 0 g1p g1n o1p o1n ibp1 vocm ph1 ph1b ph2 ph2b cm1 cm1 ph1 ph1b ph2 ph2b ota1
VT1P g1p s1p dc 0 ac 0.5
VT1N g1n s1n dc 0 ac 0.5 180
XCF1P s1p o1n cap_cmim w=173u l=173u
XCF1N s1n o1p cap_cmim w=173u l=173u
XCI1P s1p vcm cap_cmim w=94.9u l=94.9u
XCI1N s1n vcm cap_cmim w=94.9u l=94.9u
XCL1P o1p 0 cap_cmim w=36.5u l=36.5u
XCL1N o1n 0 cap_cmim w=36.5u l=36.5u
RF1P o1n s1p 1G
RF1N o1p s1n 1G
RG1P s1p vgo1p 1G
RG1N s1n vgo1n 1G
VGO1P vgo1p 0 {vod/2}
VGO1N vgo1n 0 {-vod/2}
BCM1 d1 0 v = 0.5*(v(o1p)+v(o1n)) - v(vocm) + v(x1.vbn)
RCM1 d1 cm1 10Meg

* ---------------- ota2: Cf2 = 2 pF, 1.4 pF input side, StrongARM ~50 fF load --------------
X2 vdda_2 0 g2p g2n o2p o2n ibp2 vcasn vcasp vocm ph1 ph1b ph2 ph2b cm2 cm2 ota2
VT2P g2p s2p dc 0 ac 0.5
VT2N g2n s2n dc 0 ac 0.5 180
XCF2P s2p o2n cap_cmim w=36.5u l=36.5u
XCF2N s2n o2p cap_cmim w=36.5u l=36.5u
XCI2P s2p vcm cap_cmim w=30.5u l=30.5u
XCI2N s2n vcm cap_cmim w=30.5u l=30.5u
XCL2P o2p 0 cap_cmim w=5.8u l=5.8u
XCL2N o2n 0 cap_cmim w=5.8u l=5.8u
RF2P o2n s2p 1G
RF2N o2p s2n 1G
RG2P s2p vgo2p 1G
RG2N s2n vgo2n 1G
VGO2P vgo2p 0 {vod/2}
VGO2N vgo2n 0 {-vod/2}
BCM2 d2 0 v = 0.5*(v(o2p)+v(o2n)) - v(vocm) + v(x2.vbn)
RCM2 d2 cm2 10Meg

.save all
.control
set num_threads=1
op
let ota1_i_ua = i(VI1)*1e6
let ota2_i_ua = i(VI2)*1e6
let bias_i_ua = i(VIB)*1e6
print ota1_i_ua ota2_i_ua bias_i_ua
print v(o1p) v(o1n) v(s1p) v(cm1) v(x1.vbn) v(x1.f1) v(x1.tail) v(x1.p1) v(ibp1)
print v(o2p) v(o2n) v(s2p) v(cm2) v(x2.vbn) v(x2.f1) v(x2.tail) v(x2.p1) v(ibp2)
print v(vcasn) v(vcasp) v(vocm)
ac dec 20 1 1e9
let t1 = -(v(s1p)-v(s1n))/(v(g1p)-v(g1n))
let a1 = (v(o1p)-v(o1n))/(v(g1p)-v(g1n))
let t1db = db(t1)
let a1db = db(a1)
let t1ph = 180/pi*cph(t1)
let t2 = -(v(s2p)-v(s2n))/(v(g2p)-v(g2n))
let a2 = (v(o2p)-v(o2n))/(v(g2p)-v(g2n))
let t2db = db(t2)
let a2db = db(a2)
let t2ph = 180/pi*cph(t2)
meas ac ota1_a0_db find a1db at=10
meas ac ota1_ugf_hz when a1db=0 fall=1
meas ac ota1_fc_hz when t1db=0 fall=1
meas ac ota1_ph find t1ph when t1db=0 fall=1
meas ac ota2_a0_db find a2db at=10
meas ac ota2_ugf_hz when a2db=0 fall=1
meas ac ota2_fc_hz when t2db=0 fall=1
meas ac ota2_ph find t2ph when t2db=0 fall=1
let ota1_ugf_mhz = ota1_ugf_hz/1e6
let ota1_fc_mhz = ota1_fc_hz/1e6
let ota1_pm_deg = 180 + ota1_ph
let ota2_ugf_mhz = ota2_ugf_hz/1e6
let ota2_fc_mhz = ota2_fc_hz/1e6
let ota2_pm_deg = 180 + ota2_ph
print ota1_a0_db ota1_ugf_mhz ota1_fc_mhz ota1_pm_deg
print ota2_a0_db ota2_ugf_mhz ota2_fc_mhz ota2_pm_deg
* full swing: OUTP - OUTN = 0.4 V
alterparam vod = 0.4
reset
op
let ota1_vod_v = v(o1p) - v(o1n)
let ota2_vod_v = v(o2p) - v(o2n)
let ota1_vocm_err_mv = 1000 * ((v(o1p) + v(o1n)) / 2 - v(vocm))
let ota2_vocm_err_mv = 1000 * ((v(o2p) + v(o2n)) / 2 - v(vocm))
print ota1_vod_v ota1_vocm_err_mv ota2_vod_v ota2_vocm_err_mv
ac dec 20 1 1e9
let a1 = (v(o1p)-v(o1n))/(v(g1p)-v(g1n))
let a2 = (v(o2p)-v(o2n))/(v(g2p)-v(g2n))
let a1db = db(a1)
let a2db = db(a2)
meas ac ota1_a0_fs_db find a1db at=10
meas ac ota2_a0_fs_db find a2db at=10
print ota1_a0_fs_db ota2_a0_fs_db
.endc
.end
