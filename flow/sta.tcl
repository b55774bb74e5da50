# OpenSTA on the flow's final netlist and SPEF at one corner (run by flow/run.sh, once per corner).
# Env: STA_LIB (the corner's Liberty), STA_NETLIST, STA_SPEF, STA_SDC, STA_REPORT (a file to write).
# Prints "result KIND SLACK" lines (ns): setup and hold (every path group, recovery and removal
# included), dout_setup and dout_hold (the DOUT input path, design review R8). check_setup prints a
# Warning line for any port or endpoint left unconstrained, which run.sh treats as a failure; a
# load error or a kind with no path at all exits 1.
proc fail { msg } {
  puts stderr "sta.tcl: $msg"
  exit 1
}
if { [catch {
  read_liberty $::env(STA_LIB)
  read_verilog $::env(STA_NETLIST)
  link_design sinc3
  read_spef $::env(STA_SPEF)
  set ::clock_tree_built 1
  source $::env(STA_SDC)
} msg] } {
  fail "could not load the design: $msg"
}

check_setup -verbose

# Least slack over the worst path of every path group
proc worst { kind args } {
  set least ""
  foreach path [find_timing_paths -path_delay $kind -group_path_count 1 {*}$args] {
    set s [get_property $path slack]
    if { $least == "" || $s < $least } {
      set least $s
    }
  }
  if { $least == "" } {
    fail "no $kind path $args"
  }
  return [format "%.4f" $least]
}
puts "result setup [worst max]"
puts "result hold [worst min]"
puts "result dout_setup [worst max -from [get_ports dout]]"
puts "result dout_hold [worst min -from [get_ports dout]]"

set f $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap input} -digits 4 > $f
report_checks -path_delay min -group_path_count 3 -fields {slew cap input} -digits 4 >> $f
report_checks -from [get_ports dout] -path_delay min_max -fields {slew cap input} -digits 4 >> $f
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $f
exit 0
