# OpenSTA on buf_drives_hybrid.v: the slew at each hybrid input and the max_slew check.
# Environment: LIBERTY, VERILOG, INPUT_SLEW_NS (at the buffers' inputs), NET_PF (wire load added to
# each buffer-to-pin net).
read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design buf_drives_hybrid
set_input_transition $::env(INPUT_SLEW_NS) [all_inputs]
set_load $::env(NET_PF) [get_nets {a1 b1 cin1}]
foreach pin {A B CIN} {
  report_slews -digits 6 [get_pins adder/$pin]
}
report_check_types -max_slew -violators -digits 6
puts STA_DONE
