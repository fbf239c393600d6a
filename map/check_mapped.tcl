# ----------------------------------------------------------------------------
# check_mapped.tcl : OpenSTA reads and times one mapped netlist
# ----------------------------------------------------------------------------
# Settings come from PEEL_MAP_* variables, which peel-arcs map sets.

foreach name {LIBRARY NETLIST TOP} {
  if {![info exists ::env(PEEL_MAP_$name)]} {
    puts "Error: PEEL_MAP_$name is not set"
    exit 1
  }
}

read_liberty $::env(PEEL_MAP_LIBRARY)
read_verilog $::env(PEEL_MAP_NETLIST)
link_design $::env(PEEL_MAP_TOP)

# every instance linked, every arc timed
report_checks -unconstrained -digits 6
check_setup -loops
puts "MAPPED_INSTANCES [llength [get_cells *]]"
