# OpenSTA on the full-adder bench netlist (fa_bench.v): the delay calculation of every arc the
# bench measures, for ucellaudit/signoff/fa_bench.py to compare with the simulation.
# Environment: LIBERTY (Tcl list of files), VERILOG, INPUT_SLEW_NS (the ideal ramps' 20-80 % time),
# ARCS (Tcl list of from-pin to-pin pairs, e.g. "hadder/A hadder/SUM").
foreach liberty $::env(LIBERTY) { read_liberty $liberty }
read_verilog $::env(VERILOG)
link_design fa_bench
set_input_transition $::env(INPUT_SLEW_NS) [all_inputs]
foreach {from to} $::env(ARCS) {
  puts "ARC $from $to"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -digits 5
}
puts STA_DONE
