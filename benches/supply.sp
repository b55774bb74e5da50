sdm supply bench: analog supply current of the whole modulator while converting
* Row supply_current (tt alone): the mean VDDA current over ten whole clock periods (5 us), after
* 10 us of conversion from initial conditions, at a DC input of +0.25 FS. Printed in mA; the VDDD
* current (clocks, drivers, flip-flop; not in the row) is printed too.
.param vdd=1.2 vddd=1.2 vin=0.25
.include benches/sdm_env.spice
.save i(vdda) i(vddd) v(dout)
.tran 2n 15.1u uic
.control
set num_threads=1
run
meas tran ia avg i(vdda) from=10.1u to=15.1u
meas tran id avg i(vddd) from=10.1u to=15.1u
let ia_ma = -ia * 1e3
let id_ma = -id * 1e3
print ia_ma id_ma
.endc
.end
