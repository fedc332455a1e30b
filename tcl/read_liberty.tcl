if {![info exists ::env(LIBERTY_FILES)] || [string trim $::env(LIBERTY_FILES)] eq ""} {
  puts "Error: LIBERTY_FILES names no Liberty file"
  exit 1
}

foreach path [split [string trim $::env(LIBERTY_FILES)] "\n"] {
  if {[catch {read_liberty $path} message]} {
    regsub {^Error:\s*} $message {} message
    puts "Error: $message"
    exit 1
  }
}
exit 0
