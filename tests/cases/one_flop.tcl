# OpenSTA on one_flop.v: the setup and hold checks at the flop's D, D rising and falling, at every
# pair of a data transition (set_input_transition on d, reaching D through no wire) and a clock
# transition (the ideal clock's set_clock_transition).  Each pair's reports follow a line
# "POINT <data transition> <clock transition>".
# Environment: LIBERTY, VERILOG, DATA_SLEWS_NS, CLOCK_SLEWS_NS (lists, ns).
read_liberty $::env(LIBERTY)
read_verilog $::env(VERILOG)
link_design one_flop
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
set_output_delay 0 -clock clk [get_ports q]
foreach data_slew $::env(DATA_SLEWS_NS) {
  foreach clock_slew $::env(CLOCK_SLEWS_NS) {
    set_input_transition $data_slew [get_ports d]
    set_clock_transition $clock_slew [get_clocks clk]
    puts "POINT $data_slew $clock_slew"
    foreach edge {rise fall} {
      foreach delay {max min} {
        report_checks -path_delay $delay -${edge}_to [get_pins flop/D] -digits 5
      }
    }
  }
}
puts STA_DONE
