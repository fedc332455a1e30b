# OpenSTA on a one-flop design: the flop's data pin D is a checked endpoint, and the setup and hold it is
# checked with are the library's, at the slews set here.
# Environment: LIBERTY_FILE, DESIGN (Verilog of module one_flop), D_SLEW and CLK_SLEW in the library's
# time unit.
foreach name {LIBERTY_FILE DESIGN D_SLEW CLK_SLEW} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(DESIGN)
link_design one_flop

create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [get_ports d]
set_input_transition $::env(D_SLEW) [get_ports d]
# The clock is ideal, so its slew at flop/CLK is the clock's transition, not the port's.
set_clock_transition $::env(CLK_SLEW) [get_clocks clk]

foreach {kind edge} {max rise max fall min rise min fall} {
  puts "=== $kind $edge"
  report_checks -path_delay $kind -${edge}_to [get_pins flop/D] -digits 4
}
exit 0
