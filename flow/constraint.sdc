# sinc3 decimator (rtl/sinc3.sv): constraints for the stock OpenROAD flow and for the per-corner
# OpenSTA runs of flow/run.sh (design review R8). Times in ns, loads in pF (the kit's Liberty units).
# Liberty numbers: $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/, slow = sg13g2_stdcell_slow_1p08V_125C.lib,
# fast = sg13g2_stdcell_fast_1p32V_m40C.lib, bilinear in the 7x7 tables (input transition x load).

current_design sinc3

# DCLK: 4 MHz from the modulator's clkgen, through its pin buffer (top/sdm.spice, xbd).
create_clock -name DCLK -period 250 [get_ports dclk]
# After the tree is built (the flow's POST_CTS_TCL and flow/run.sh's STA set ::clock_tree_built 1
# before sourcing this file), the clock's latency is the tree's; before, ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks DCLK]
}

# 5% derate, early and late, on cells and nets (clock and data), seen by the flow's repair and reports.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports driven by a kit sg13g2_buf_2 (top/sdm.spice: xbq on DOUT, xbd on DCLK): their edge rate is the
# buffer's output transition. max: slow, X rise, 0.1601 ns in, 0.0234 pF; min: fast, X rise, 0.0136 ns in, 0.001 pF.
set_input_transition -max 0.094 [get_ports {dclk dout rst_n}]
set_input_transition -min 0.010 [get_ports {dclk dout rst_n}]

# DOUT: launched by the comparator's sg13g2_dfrbp_1 on DCLK's RISING edge, through a sg13g2_buf_2 (xbq),
# captured here on DCLK's falling edge (half a period later). Delay = clock-to-Q + buffer:
#  -max, slow corner: dfrbp_1 CLK(rise)->Q rise (cell_rise), CLK transition 0.174 ns, Q load 0.0234 pF
#        (buf_2 input, dacdrv and wire; a table point above them): 0.4636 ns, Q transition 0.1601 ns;
#        + buf_2 A->X rise (cell_rise), 0.1601 ns in, X load 0.0234 pF (the pin's 20 fF of wire of
#        design review L6 and this block's input): 0.2097 ns. Sum 0.6733 ns, rounded up.
#  -min, fast corner: dfrbp_1 CLK(rise)->Q fall (cell_fall), CLK transition 0.0186 ns, load 0.001 pF
#        (the table's lightest, below any real load: a lower bound): 0.1187 ns, Q transition 0.0111 ns;
#        + buf_2 A->X fall (cell_fall), 0.0111 ns in, 0.001 pF: 0.0401 ns. Sum 0.1588 ns, rounded down.
set_input_delay -clock DCLK -max 0.674 [get_ports dout]
set_input_delay -clock DCLK -min 0.158 [get_ports dout]

# rst_n: asynchronous clear of every register. Constrained as if released like DOUT (a kit flip-flop on
# DCLK's rise and a kit buffer, same numbers), so that recovery and removal at the falling edge are timed
# and the reset tree is sized; a reset released at any other time needs a synchroniser, which is the RTL's.
set_input_delay -clock DCLK -max 0.674 [get_ports rst_n]
set_input_delay -clock DCLK -min 0.158 [get_ports rst_n]

# data, valid: captured downstream by a register on DCLK's falling edge, one period after launch: -max
# gives 100 ns of the 250 to the wire, logic and setup beyond the pin; -min 0: that register's hold, its
# clock from the same DCLK net, is ~0.
# Load: 20 fF of wire (as the pins of design review L6) and a flip-flop's D input.
set_output_delay -clock DCLK -clock_fall -max 100 [get_ports {data[*] valid}]
set_output_delay -clock DCLK -clock_fall -min 0 [get_ports {data[*] valid}]
set_load 0.022 [get_ports {data[*] valid}]
