# Yosys (yosys -c) mapping of a design onto the merged library and the kit's combinational cells.
# Environment: DESIGN, TOP (empty keeps every module), DROP (modules to delete), GATE (1 runs clockgate),
# MERGED, KIT_LIBERTY (one path a line, SIMPLE first), OUTPUT (folder for the statistics and netlist).
foreach name {DESIGN TOP DROP GATE MERGED KIT_LIBERTY OUTPUT} {
  if {![info exists ::env($name)]} {
    puts "ERROR: $name is not set"
    exit 1
  }
}
set output $::env(OUTPUT)

# SYNTHESIS
yosys read_verilog $::env(DESIGN)
foreach module $::env(DROP) {
  yosys delete $module
}
# Without a top, synth keeps every module; -flatten would pick one as the top and drop the others.
if {$::env(TOP) eq ""} {
  yosys synth
} else {
  yosys synth -flatten -top $::env(TOP)
}
yosys tee -q -o $output/synth.json stat -json

# SEQUENTIAL CELLS
if {$::env(GATE)} {
  yosys clockgate -liberty $::env(MERGED)
}
yosys tee -q -o $output/gated.json stat -json
yosys dfflibmap -liberty $::env(MERGED)

# COMBINATIONAL CELLS
set abc_options {}
foreach path [split [string trim $::env(KIT_LIBERTY)] "\n"] {
  lappend abc_options -liberty $path
}
yosys abc {*}$abc_options
yosys opt_clean -purge
yosys tee -q -o $output/mapped.json stat -json
yosys write_verilog -noattr -noexpr $output/mapped.v
