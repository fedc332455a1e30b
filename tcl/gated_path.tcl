# OpenSTA on the flop to clock gate to flop path of decks/gated_path.v.
# Environment: LIBERTY_FILES (one per line), DESIGN, PERIOD, CLOCK_SLEW, DATA_SLEW, WIRE_EN, WIRE_GCLK and
# LOAD_DOUT in the library's units; SDF_OUT to write the SDF, SDF_IN to read one.
foreach name {LIBERTY_FILES DESIGN PERIOD CLOCK_SLEW DATA_SLEW WIRE_EN WIRE_GCLK LOAD_DOUT} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
foreach path [split [string trim $::env(LIBERTY_FILES)] "\n"] {
  read_liberty $path
}
read_verilog $::env(DESIGN)
link_design gated_path

# CLOCK
create_clock -name clk -period $::env(PERIOD) -waveform [list 0 [expr {$::env(PERIOD) / 2.0}]] [get_ports clk]
# The clock is propagated through the gate, so its slew at the cells comes from the port's transition.
set_propagated_clock [all_clocks]
set_input_transition $::env(CLOCK_SLEW) [get_ports clk]

# INPUTS, LOADS AND OUTPUT
set_case_analysis 0 [get_ports se]
set_input_delay 0 -clock clk [get_ports {din dcap}]
set_input_transition $::env(DATA_SLEW) [get_ports {din dcap}]
set_load $::env(WIRE_EN) [get_nets en]
set_load $::env(WIRE_GCLK) [get_nets gclk]
set_load $::env(LOAD_DOUT) [get_ports dout]
set_output_delay 0 -clock clk [get_ports dout]

if {[info exists ::env(SDF_IN)]} {
  read_sdf $::env(SDF_IN)
}

# REPORTS
foreach edge {rise fall} {
  puts "=== path $edge"
  report_checks -path_delay max -${edge}_to [get_ports dout] -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
  puts "=== gating $edge"
  report_checks -path_delay max -${edge}_to [get_pins gate/ENA] -format full_clock_expanded \
    -fields {slew cap input_pins} -digits 4
}

if {[info exists ::env(SDF_OUT)]} {
  write_sdf -no_timestamp -digits 6 $::env(SDF_OUT)
}
exit 0
