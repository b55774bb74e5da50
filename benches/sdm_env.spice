* Shared environment of the whole-modulator benches (architecture section 5), .included by them.
* Supplies ramp from 0 in 50 ns and reach the modulator through 1 ohm, with 1 nF of board
* decoupling at each pin; the benches run `tran ... uic` from that ramp, so every latch starts
* from the supply and the flip-flop from RST_N (an operating point would leave latches
* metastable). Then the input through 1 kohm per side at 0.3 V common mode, {vin} in full
* scale (U = vin * 0.5 V differential); REFP, REFN, VCM through 100 ohm; CLK (2 MHz, first rising
* edge ~100 ns) from a kit inverter with its own edges; RST_N released at 150 ns through a kit buffer;
* DOUT and DCLK each loaded by a kit buffer, as the decimator's inputs would load them.
* The node vinfs holds {vin} for the dc bench's reading (model/bitstream_mean.py).
* The modulator's cells and levels.
.include cells/ota1.spice
.include cells/ota2.spice
.include cells/sc1.spice
.include cells/sc2.spice
.include cells/comparator.spice
.include cells/clkgen.spice
.include cells/dacdrv.spice
.include cells/bias.spice
.include top/int1.spice
.include top/int2.spice
.include top/sdm.spice
Vdda vdda_s 0 pwl(0 0 50n {vdd})
Rdda vdda_s vdda 1
Cdda vdda 0 1n
Vddd vddd_s 0 pwl(0 0 50n {vddd})
Rddd vddd_s vddd 1
Cddd vddd 0 1n
Vinp inp_s 0 {0.3 + 0.25 * vin}
Rinp inp_s inp 1k
Vinn inn_s 0 {0.3 - 0.25 * vin}
Rinn inn_s inn 1k
Vvin vinfs 0 {vin}
Vrefp refp_s 0 0.55
Rrefp refp_s refp 100
Vrefn refn_s 0 0.05
Rrefn refn_s refn 100
Vvcm vcm_s 0 0.3
Rvcm vcm_s vcm 100
Vclk clk_s 0 pulse({vddd} 0 100n 0.3n 0.3n 249.7n 500n)
xclkdrv clk clk_s vddd 0 sg13g2_inv_4
* A numerical aid, not part of the circuit: four 1 uV pulse sources, each into 1 Mohm and tied to
* nothing else, put a time point every 1 ns for 16 ns after each CLK edge (the edges come every
* 250 ns from 100 ns). Without them a step grew to 1-2 ns on a slow ramp just after an edge and
* then met the cascade of edges that follows, and runs stopped with 'timestep too small' (design
* review L2, notes/failures.md). 8 ns ran all 15 runs of the first landing through; 16 ns covers
* the cascade to the DAC lines' closing at the slow corner too (the settling bench's stop at 9 ns).
Vbp1 bp1 0 pulse(0 1u 100.5n 1n 1n 1n 250n)
Rbp1 bp1 0 1Meg
Vbp2 bp2 0 pulse(0 1u 104.5n 1n 1n 1n 250n)
Rbp2 bp2 0 1Meg
Vbp3 bp3 0 pulse(0 1u 108.5n 1n 1n 1n 250n)
Rbp3 bp3 0 1Meg
Vbp4 bp4 0 pulse(0 1u 112.5n 1n 1n 1n 250n)
Rbp4 bp4 0 1Meg
Vrst rst_s 0 pwl(0 0 150n 0 150.3n {vddd})
xrstdrv rst_n rst_s vddd 0 sg13g2_buf_2
xdut vdda vddd 0 inp inn refp refn vcm clk rst_n dout dclk sdm
xdoutld dout_ld dout vddd 0 sg13g2_buf_1
xdclkld dclk_ld dclk vddd 0 sg13g2_buf_1
