noise1: sampled thermal noise of one side of sc1's input branch in its sampling configuration (design-review R2)
* ESTIMATE: ngspice has no periodic noise analysis. This is a .noise run of the branch frozen in
* its sampling phase (switches on): the noise voltage across the 5 pF capacitor, integrated from
* 1 Hz to 100 GHz (the branch's bandwidth is ~1/(2 pi 2.3 kohm 5 pF) ~ 14 MHz), is the noise held
* on the capacitor when the switches open (bottom-plate sampling freezes it).
* Devices copy cells/sc1.spice: input TG N 8u/0.35 + P 4u/0.13, VCM NMOS 4u/0.13, C1 = 4 units of
* cap_cmim 28.8 um, the same wire loads, VCM fed through 100 ohm with its 20 pF decoupling.
* The noise of the transfer phase (VG and short switches, OTA) is not in this figure.
*
* snr_in_db: the differential, double-sampled input branch at -6 dBFS in 20 kHz, OSR 100:
*   signal = (0.25 V)^2 / 2 = 31.25 mV^2 (differential);
*   noise  = (vn_P^2 + vn_N^2) / OSR = 2 vn^2 / 100 (each sample at fs = 4 MHz carries the sampled
*            noise of both sides; white over 0..fs/2, 1/OSR of it falls in the band);
*   snr_in_db = 10 log10(31.25e-3 / (2 vn^2 / 100)).
* Checks that the kit's devices make noise: noise_ratio = vn_uv / ktc_uv (~1 only if the switches
* are noisy too: with noiseless switches it would be ~sqrt(1k / 2.3k) ~ 0.66), and rsil_ratio, an
* rsil of ~1 kohm on the same capacitor (must be ~1: a poly resistor's noise shows).

.param vdd=1.2 vddd=1.2
VDDA vdda_s 0 {vdd}
RDDA vdda_s vdda 1
VDDD vddd_s 0 {vddd}
RDDD vddd_s vddd 1

* input at mid-scale through the bench's 1 kohm source impedance (a noisy ngspice resistor)
VIN vin_s 0 dc 0.3 ac 0
RIN vin_s inp 1k
* input TG, on (as cells/sc1.spice XNINAP/XPINAP)
XNIN lp vddd inp 0 sg13_lv_nmos w=8u l=0.35u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u
XPIN lp 0 inp vdda sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
* C1 = 5 pF, top plate on the VCM side
XC1 rp lp cap_cmim w=28.8u l=28.8u
XC2 rp lp cap_cmim w=28.8u l=28.8u
XC3 rp lp cap_cmim w=28.8u l=28.8u
XC4 rp lp cap_cmim w=28.8u l=28.8u
XCWL lp 0 cparasitic c=30f
XCWR rp 0 cparasitic c=20f
* VCM switch, on (as XMVCMAP)
XMVCM rp vddd vcm 0 sg13_lv_nmos w=4u l=0.13u ng=2 as=1.16p ad=0.58p ps=9.16u pd=4.58u
* VCM: 0.3 V through 100 ohm, with sc1's 20 pF decoupling
VVCM vcm_s 0 0.3
RVCM vcm_s vcm 100
XCD1 vcm 0 cap_cmim w=57.7u l=57.7u
XCD2 vcm 0 cap_cmim w=57.7u l=57.7u
XCD3 vcm 0 cap_cmim w=57.7u l=57.7u
XCD4 vcm 0 cap_cmim w=57.7u l=57.7u

* check: an rsil of ~1 kohm (w=1u, l=142u at 7 ohm/sq) on the same 4-unit capacitor
VR vr_s 0 dc 0.3 ac 0
XR1 vr_s rn 0 rsil w=1u l=142u
XCR1 rn 0 cap_cmim w=28.8u l=28.8u
XCR2 rn 0 cap_cmim w=28.8u l=28.8u
XCR3 rn 0 cap_cmim w=28.8u l=28.8u
XCR4 rn 0 cap_cmim w=28.8u l=28.8u

* the capacitor's value at this corner, measured: 4 units driven by 1 V AC
VCM4 cm4 0 dc 0 ac 1
XCM1 cm4 0 cap_cmim w=28.8u l=28.8u
XCM2 cm4 0 cap_cmim w=28.8u l=28.8u
XCM3 cm4 0 cap_cmim w=28.8u l=28.8u
XCM4 cm4 0 cap_cmim w=28.8u l=28.8u

* the bench's temperature in kelvin
BTK tk 0 v=temper+273.15

* no .save: ngspice then saves no noise data (the deck is small)

.control
set num_threads=1
op
let tk = v(tk)
ac lin 1 1e6 1e6
let c1 = mag(i(VCM4)) / (2 * pi * 1e6)
noise v(rp,lp) VIN dec 20 1 1e11
setplot noise2
let vn = onoise_total
noise v(rn) VR dec 20 1 1e11
setplot noise4
let vnr = onoise_total
let kb = 1.380649e-23
let vn_uv = noise2.vn * 1e6
let ktc_uv = sqrt(kb * op1.tk / ac1.c1) * 1e6
let noise_ratio = vn_uv / ktc_uv
let rsil_ratio = vnr * 1e6 / ktc_uv
let snr_in_db = 10 * log10(31.25e-3 / (2 * (vn_uv * 1e-6)^2 / 100))
let c1_pf = ac1.c1 * 1e12
let temp_c = op1.tk - 273.15
print c1_pf temp_c
print vn_uv ktc_uv noise_ratio rsil_ratio snr_in_db
.endc
.end
