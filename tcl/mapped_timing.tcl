# OpenSTA on a mapped netlist with propagated clocks on its port clk.
# Environment: LIBERTY_FILES (one per line), NETLIST, TOP, PERIOD, SLEW, IO_DELAY, LOAD, COUNT.
foreach name {LIBERTY_FILES NETLIST TOP PERIOD SLEW IO_DELAY LOAD COUNT} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}
foreach path [split [string trim $::env(LIBERTY_FILES)] "\n"] {
  read_liberty $path
}
read_verilog $::env(NETLIST)
link_design $::env(TOP)

# CONSTRAINTS
create_clock -name clk -period $::env(PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(SLEW) [all_inputs]
set_input_delay $::env(IO_DELAY) -clock clk [all_inputs -no_clocks]
set_output_delay $::env(IO_DELAY) -clock clk [all_outputs]
set_load $::env(LOAD) [all_outputs]

# REPORTS
puts "=== endpoints"
report_checks -path_delay max -group_path_count $::env(COUNT) -endpoint_path_count 1 -format end -digits 4
puts "=== end"
exit 0
