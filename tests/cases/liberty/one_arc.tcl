read_liberty $::env(LIBERTY_FILES)
read_verilog [file join [file dirname [info script]] one_flop.v]
link_design one_flop

# one report per slew and load
foreach {slew load} $::env(TABLE_POINTS) {
  set_input_transition $slew [get_ports clk]
  set_load $load [get_ports qn]
  report_dcalc -from [get_pins flop/CLK] -to [get_pins flop/QN] -digits 6
}
exit 0
