# OpenSTA on the flop to latch to flop path of decks/borrow_path.v.
# Environment: LIBERTY_FILES (one per line), DESIGN, PERIOD, LATCH_OPEN, LATCH_CLOSE, CLOCK_SLEW, DIN_SLEW,
# WIRE_Q1N, WIRE_LQ and LOAD_DOUT in the library's units; SDF_OUT to write the SDF, SDF_IN to read one.
foreach name {LIBERTY_FILES DESIGN PERIOD LATCH_OPEN LATCH_CLOSE CLOCK_SLEW DIN_SLEW WIRE_Q1N WIRE_LQ LOAD_DOUT} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
foreach path [split [string trim $::env(LIBERTY_FILES)] "\n"] {
  read_liberty $path
}
read_verilog $::env(DESIGN)
link_design borrow_path

# CLOCKS
create_clock -name clk -period $::env(PERIOD) -waveform [list 0 [expr {$::env(PERIOD) / 2.0}]] [get_ports clk]
create_clock -name lclk -period $::env(PERIOD) -waveform [list $::env(LATCH_OPEN) $::env(LATCH_CLOSE)] \
  [get_ports lclk]
# The clocks are ideal, so their slew at the cells is the clock transition.
set_clock_transition $::env(CLOCK_SLEW) [all_clocks]

# INPUTS AND LOADS
set_input_delay 0 -clock clk [get_ports din]
set_input_transition $::env(DIN_SLEW) [get_ports din]
set_load $::env(WIRE_Q1N) [get_nets q1n]
set_load $::env(WIRE_LQ) [get_nets lq]
set_load $::env(LOAD_DOUT) [get_ports dout]

if {[info exists ::env(SDF_IN)]} {
  read_sdf $::env(SDF_IN)
}

# REPORTS
foreach edge {rise fall} {
  puts "=== path $edge"
  report_checks -path_delay max -${edge}_to [get_pins capture/D] -fields {slew cap input_pins} -digits 4
  puts "=== borrow $edge"
  report_checks -path_delay max -${edge}_to [get_pins borrow/D] -fields {slew cap input_pins} -digits 4
}

if {[info exists ::env(SDF_OUT)]} {
  write_sdf -no_timestamp -digits 6 $::env(SDF_OUT)
}
exit 0
