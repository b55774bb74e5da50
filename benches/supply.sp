sdm supply bench: analog supply current of the whole modulator while converting
* Row supply_current (tt alone): the mean VDDA current over five whole clock periods (2.5 us),
* after 5 us of conversion from the supply ramp (bias and VOCM settle within ~3 us), at a DC input
* of +0.25 FS. Printed in mA; the VDDD
* current (clocks, drivers, flip-flop; not in the row) is printed too.
.param vdd=1.2 vddd=1.2 vin=0.25
.include benches/sdm_env.spice
.save i(vdda) i(vddd) v(dout)
.tran 2n 7.6u uic
.control
set num_threads=1
run
meas tran ia avg i(vdda) from=5.1u to=7.6u
meas tran id avg i(vddd) from=5.1u to=7.6u
let ia_ma = -ia * 1e3
let id_ma = -id * 1e3
print ia_ma id_ma
.endc
.end
