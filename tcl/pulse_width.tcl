# OpenSTA's minimum pulse width check on a one-cell design: the pulsed pin's port is a propagated clock with
# one high or low pulse of the given width per period, so the pin sees the port's transition.
# Environment: LIBERTY_FILE, DESIGN (Verilog of module one_cell), PIN (the pulsed pin of the cell, on the port
# of its name in lower case), SLEW, SENSE (high or low), WIDTH and PERIOD in the library's time unit, and
# PASSES_TO (outputs the clock passes through to, may be empty).
foreach name {LIBERTY_FILE DESIGN PIN SLEW SENSE WIDTH PERIOD PASSES_TO} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
read_liberty $::env(LIBERTY_FILE)
read_verilog $::env(DESIGN)
link_design one_cell

set port [string tolower $::env(PIN)]
set period $::env(PERIOD)
if {$::env(SENSE) eq "high"} {
  set waveform [list 0 $::env(WIDTH)]
} else {
  set waveform [list 0 [expr {$period - $::env(WIDTH)}]]
}
create_clock -name clk -period $period -waveform $waveform [get_ports $port]
set_propagated_clock [get_clocks clk]
set_input_transition $::env(SLEW) [get_ports $port]
# OpenSTA checks pulse widths only where a clock ends, and a clock gate passes its clock on to GCLK, so that
# arc is disabled here.
foreach output $::env(PASSES_TO) {
  set_disable_timing -from $::env(PIN) -to $output [get_cells flop]
}

puts "=== least slack"
report_check_types -min_pulse_width -digits 4
puts "=== violators"
report_check_types -min_pulse_width -violators -digits 4
puts "=== end"
exit 0
