comparator_offset: the comparator's input-referred offset by a successive-approximation search (design review M3)
* The comparator (StrongARM, SR latch, kit flip-flop) alone; STROBE and DCLK each from a kit
* inverter driven by a pulse source (edges like clkgen's), one decision every 50 ns: STROBE high
* for 5 ns from t_k = 120 + 50 k ns (the modulator's gap is ~4 ns), DCLK 2.5 ns later (clkgen's D1
* stage) for 5 ns; RST_N low until 100 ns. The input: vin = V(INP) - V(INN), around {vdd}/2 (the
* OTAs' output common mode VOCM ~ VDDA/2), each side through 2 kohm and 2 pF like OTA2's output,
* from a bench source that follows the search:
*   vin(0) = 0; after decision k, vin(k+1) = vin(k) - (2 Q(k) - 1) d0 / 2^k, d0 = 32 mV,
* so vin closes in on the threshold vth (Q = 1 above it) from anywhere within +-64 mV, and after
* K = 12 decisions it lies within d0 / 2^11 = 16 uV of it. The search's state is an ideal 1 pF
* bench capacitor charged by a behavioural current from 5 to 15 ns after each STROBE (Q has moved
* 2.5 ns plus a clock-to-Q before; the input then settles for 35 ns, ~9 time constants of 2 kohm
* and 2 pF, before the next STROBE). A bench element, not between the IP's blocks.
* Figure: cmp_vos_v = -vth, the offset that the comparator adds to its input (it decides on
* vin + cmp_vos_v), the model's vos_cmp_v. cmp_steps_ok = 1 if Q moved at least once over the
* 12 decisions and the search ended inside +-60 mV; otherwise (a comparator that never decides, or
* an offset beyond the search's range) 0, and cmp_vos_v is printed as 1 V: a failing value.
* Mismatch: a command bench composes this deck with the kit's `_mismatch` library sections and
* `.option seed=N` (model/blocks.py); alone it is the nominal circuit.
.include cells/comparator.spice
.param vdd=1.2 vddd=1.2 d0=32m tk=50n t0=120n

* ---- supplies ramp up in 20 ns from 0 (transient start: the latches settle from the ramp) ----
VA vdda_s 0 pwl(0 0 20n {vdd})
RA vdda_s vdda 1
VD vddd_s 0 pwl(0 0 20n {vddd})
RD vddd_s vddd 1
VHALF half 0 {vddd / 2}

* ---- STROBE, DCLK and RST_N through kit inverters (the sources give the complements) ----
VSTB stbs 0 pulse({vddd} 0 {t0} 0.3n 0.3n 5n {tk})
XSTB strobe stbs vddd 0 sg13g2_inv_1
VDCK dcks 0 pulse({vddd} 0 {t0 + 2.5n} 0.3n 0.3n 5n {tk})
XDCK dclk dcks vddd 0 sg13g2_inv_1
VRS rsts 0 pwl(0 {vddd} 100n {vddd} 100.3n 0)
XRS rst_n rsts vddd 0 sg13g2_inv_1

* ---- the search: vin on an ideal 1 pF bench capacitor; step k is d0 / 2^k, taken from 5 to
* 15 ns after STROBE k, downwards if Q = 1; 0 before the first decision ----
VWIN win 0 pulse(0 1 {t0 + 5n} 0.1n 0.1n 10n {tk})
BACC 0 acc i = v(win) * (time > {t0}) * (1 - 2 * u(v(q) - {vddd} / 2)) * {d0} * pow(0.5, floor((time - {t0}) / {tk})) * 1p / 10n
CACC acc 0 1p
RACC acc 0 1T
BIP sp 0 v = {vdd} / 2 + v(acc) / 2
BIN sn 0 v = {vdd} / 2 - v(acc) / 2
RIP sp inp 2k
RIN sn inn 2k
CIP inp 0 2p
CIN inn 0 2p

XCMP vdda vddd 0 inp inn strobe dclk rst_n q comparator
* dacdrv's load on Q (an inverter) and a pin buffer's, as in the modulator
XLQ1 lqb q vddd 0 sg13g2_inv_1
XLQ2 lqo q vddd 0 sg13g2_buf_2

.save v(acc) v(q) v(half)
.control
set num_threads=1
* a 0.1 ns step: on the extracted comparator 0.2 ns stopped at fast/-40 C, seed 3, with 'timestep
* too small' (clean-clone CI run I); 0.1 ns ran all 16 seeds there and the 83 decks of that run's
* other points; 0.5 ns had stopped at slow/-40 C on the schematic (notes/failures.md)
tran 0.1n 730n uic
let hv = mean(v(half))
* vin after the last of the 12 steps (taken 15 ns after STROBE 11)
meas tran vth find v(acc) at=720n
* Q read 10 ns after each STROBE (after DCLK and clock-to-Q): count rises and falls
let ups = 0
let downs = 0
let k = 1
while k < 12
  let ta = 130n + (k - 1) * 50n
  let tb = ta + 50n
  meas tran qa find v(q) at=$&ta
  meas tran qb find v(q) at=$&tb
  if qa < hv & qb > hv
    let ups = ups + 1
  end
  if qa > hv & qb < hv
    let downs = downs + 1
  end
  let k = k + 1
end
let cmp_steps_ok = 0
if ups + downs > 0 & abs(vth) < 60m
  let cmp_steps_ok = 1
end
let cmp_vos_v = -vth
if cmp_steps_ok < 1
  let cmp_vos_v = 1
end
print cmp_vos_v cmp_steps_ok
.endc
.end
