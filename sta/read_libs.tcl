# ----------------------------------------------------------------------------
# read_libs.tcl : read every written Liberty library
# ----------------------------------------------------------------------------
# Libraries come from PEEL_LIBS (blank separated) or from the arguments.

set libs {}
if {[info exists ::env(PEEL_LIBS)]} {
  set libs [concat $libs $::env(PEEL_LIBS)]
}
if {[info exists ::argv]} {
  set libs [concat $libs $::argv]
}
if {[llength $libs] == 0} {
  puts "Error: no Liberty library named (set PEEL_LIBS)"
  exit 1
}

# ----------------------------------------------------------------------------
# Read
# ----------------------------------------------------------------------------
set read_count 0
set cell_count 0
foreach lib $libs {
  if {![file readable $lib]} {
    puts "Error: cannot read $lib"
    exit 1
  }
  if {[catch {read_liberty $lib} message]} {
    puts "Error: $lib: $message"
    exit 1
  }

  # a library that adds no cell was not read
  set total [llength [get_lib_cells -quiet */*]]
  if {$total <= $cell_count} {
    puts "Error: $lib added no cell"
    exit 1
  }
  puts "READ $lib cells [expr {$total - $cell_count}]"
  set cell_count $total
  incr read_count
}

puts "READ_COUNT $read_count"
