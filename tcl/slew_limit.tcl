# OpenSTA's max slew check on a one-cell design: each input port gets the transition given for it, and
# the clock is propagated so that its port's transition reaches the cell's clock pin. Every pin whose slew
# is above its max_transition (or the library's default_max_transition) is printed as a violator.
# Environment: LIBERTY_FILE, DESIGN (Verilog of module one_cell), CLOCK (the clock's port) and SLEWS
# (port and transition pairs, in the library's time unit).
foreach name {LIBERTY_FILE DESIGN CLOCK SLEWS} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(DESIGN)
link_design one_cell

create_clock -name clk -period 1000 [get_ports $::env(CLOCK)]
set_propagated_clock [get_clocks clk]
foreach {port slew} $::env(SLEWS) {
  set_input_transition $slew [get_ports $port]
}
puts "=== max slew violators"
report_check_types -max_slew -violators -digits 4
puts "=== end"
exit 0
