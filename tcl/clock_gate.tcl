# OpenSTA on a one-cell design of a clock gate: the constrained pin is a clock gating-check end-point, and
# its setup and hold are the library's at the slews set here.
# Environment: LIBERTY_FILE, DESIGN (Verilog of module one_cell), PIN (the constrained pin of the cell, on
# the port of its name in lower case), PIN_SLEW and CLK_SLEW in the library's time unit, and LEVELS (port
# and level pairs held by case analysis, may be empty).
foreach name {LIBERTY_FILE DESIGN PIN PIN_SLEW CLK_SLEW LEVELS} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(DESIGN)
link_design one_cell

set port [string tolower $::env(PIN)]
create_clock -name clk -period 1000 [get_ports clk]
set_input_delay 0 -clock clk [get_ports $port]
set_input_transition $::env(PIN_SLEW) [get_ports $port]
# The clock is ideal, so its slew at flop/CLK is the clock's transition, not the port's.
set_clock_transition $::env(CLK_SLEW) [get_clocks clk]
# A check whose `when` is false under these levels is not timed.
foreach {other level} $::env(LEVELS) {
  set_case_analysis $level [get_ports $other]
}

foreach {kind edge} {max rise max fall min rise min fall} {
  puts "=== $kind $edge"
  report_checks -path_delay $kind -${edge}_to [get_pins flop/$::env(PIN)] -digits 4
}
puts "=== end"
exit 0
