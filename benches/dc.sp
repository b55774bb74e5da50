sdm dc bench: the whole modulator on transistors converting a DC input of {vin} full scale
* Rows: convert_tt (five inputs at tt) and dc_quarter (+0.25 FS at every corner), figure dc.err_fs.
* 288 decisions (72 us) from the supply ramp of benches/sdm_env.spice: 32 of run-in (power-up of
* the bias and VOCM, the CMFB loops and the integrators' common mode), then the last 256 are
* averaged with triangular weights by model/bitstream_mean.py (signoff's post step), which prints
* mean_fs and err_fs = |mean - vin|. The bias block's own power-up is judged by the startup bench.
* Also printed: x1_peak_v (largest |X1| differential, review R1) and vg2_cm_v (the second
* integrator's summing-node common mode at the end of the run, review R10).
* Time step: ngspice's default trtol throughout. Design review M6's faster step (trtol 50 with a
* 10 ns maximum step after the power-up) stopped 2 of the 15 runs in CI (notes/failures.md).
.param vdd=1.2 vddd=1.2 vin=0.25
.include benches/sdm_env.spice
.save v(dout) v(dclk) v(vinfs) v(xdut.x1p) v(xdut.x1n) v(xdut.xi2.vgp) v(xdut.xi2.vgn)
.tran 2n 72.2u uic
.control
set num_threads=1
run
let x1d = v(xdut.x1p) - v(xdut.x1n)
let vg2 = (v(xdut.xi2.vgp) + v(xdut.xi2.vgn)) / 2
let x1abs = abs(x1d)
meas tran x1_peak_v max x1abs from=8u to=72.2u
meas tran vg2_cm_v find vg2 at=72u
linearize v(dout) v(dclk) v(vinfs)
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout) v(dclk) v(vinfs)
.endc
.end
