# ----------------------------------------------------------------------------
# timed_path.tcl : delay of one fixed path, both input edges
# ----------------------------------------------------------------------------
# Settings come from PEEL_PATH_* variables, which peel-arcs path sets.

foreach name {LIBS DESIGN TOP INPUT OUTPUT CASES STAGES SIDES SLEW LOAD DCALC} {
  if {![info exists ::env(PEEL_PATH_$name)]} {
    puts "Error: PEEL_PATH_$name is not set"
    exit 1
  }
}

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
foreach lib $::env(PEEL_PATH_LIBS) {
  read_liberty $lib
}
read_verilog $::env(PEEL_PATH_DESIGN)
link_design $::env(PEEL_PATH_TOP)

# side inputs held
foreach {port level} $::env(PEEL_PATH_CASES) {
  set_case_analysis $level [get_ports $port]
}

# In a mapped design the cases reach the side pins through other gates, so
# each side pin is checked to settle at the level the path gives it.
foreach {instance pin level} $::env(PEEL_PATH_SIDES) {
  set value [sta::pin_sim_logic_value [get_pins $instance/$pin]]
  if {$value ne $level} {
    puts "Error: $instance/$pin settles at $value under the cases, the path holds it at $level"
    exit 1
  }
}

# ----------------------------------------------------------------------------
# Arcs whose when holds
# ----------------------------------------------------------------------------
# Case analysis alone leaves arcs that it disables in the slew merge (OpenSTA
# 3.1 takes the worst output slew over every arc into the pin), so every arc
# into the stage output other than the one whose when holds is disabled too.
proc condition_holds {instance condition} {
  global side_level
  set text $condition
  foreach name [lsort -unique [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $condition]] {
    if {![info exists side_level($instance,$name)]} {
      puts "Error: $instance: condition $condition names $name, which is not a side input"
      exit 1
    }
    regsub -all "\\m${name}\\M" $text $side_level($instance,$name) text
  }
  set text [string map {* && + || & && | || ^ ^} $text]
  return [expr $text]
}

foreach {instance pin level} $::env(PEEL_PATH_SIDES) {
  set side_level($instance,$pin) $level
}
foreach {instance from to} $::env(PEEL_PATH_STAGES) {
  set enabled {}
  set from_pin [get_pins $instance/$from]
  set to_pin   [get_pins $instance/$to]

  # arcs from the held side inputs still feed the slew merge
  foreach key [array names side_level $instance,*] {
    set side [lindex [split $key ,] 1]
    foreach edge [get_timing_edges -from [get_pins $instance/$side] -to $to_pin] {
      set_disable_timing $edge
    }
  }

  # a single-input stage (inv_1, buf_1) has one arc and no when
  foreach edge [get_timing_edges -from $from_pin -to $to_pin] {
    set name [get_property $edge full_name]
    if {![regexp {combinational\s+(\S.*)$} $name -> condition]} {
      if {[llength [array names side_level $instance,*]] == 0} {
        lappend enabled always
        continue
      }
      puts "Error: $name: arc without a when condition"
      exit 1
    }
    if {[condition_holds $instance $condition]} {
      lappend enabled $condition
    } else {
      set_disable_timing $edge
    }
  }
  if {[llength $enabled] != 1} {
    puts "Error: $instance $from -> $to: [llength $enabled] arcs hold under the side levels"
    exit 1
  }
  set held($instance) [lindex $enabled 0]
  puts "STAGE $instance $from $to when [lindex $enabled 0]"
}

# input ramp and output load
set input  [get_ports $::env(PEEL_PATH_INPUT)]
set output [get_ports $::env(PEEL_PATH_OUTPUT)]
set_input_transition $::env(PEEL_PATH_SLEW) $input
set_load $::env(PEEL_PATH_LOAD) $output

# ----------------------------------------------------------------------------
# Arrival at the output
# ----------------------------------------------------------------------------
proc output_arrival {edge delay_type} {
  global input output
  set ends [find_timing_paths -${edge}_from $input -to $output \
              -unconstrained -path_delay $delay_type]
  if {[llength $ends] != 1} {
    puts "Error: $edge $delay_type: [llength $ends] paths from input to output"
    exit 1
  }
  foreach point [get_property [lindex $ends 0] points] {
    if {[get_full_name [get_property $point pin]] == [get_full_name $output]} {
      return [get_property $point arrival]
    }
  }
  puts "Error: $edge $delay_type: path does not reach the output"
  exit 1
}

# Min arrivals load each net with the low end of its receiving pin's
# capacitance range, max arrivals with the high end.
foreach edge {rise fall} {
  puts "PATH $edge [output_arrival $edge max]"
  puts "PATH_MIN $edge [output_arrival $edge min]"
  puts "BEGIN_REPORT $edge"
  report_checks -unconstrained -${edge}_from $input -to $output \
    -path_delay max -fields {slew cap} -digits 6
  puts "END_REPORT $edge"
  puts "BEGIN_REPORT_MIN $edge"
  report_checks -unconstrained -${edge}_from $input -to $output \
    -path_delay min -fields {slew cap} -digits 6
  puts "END_REPORT_MIN $edge"
}

# ----------------------------------------------------------------------------
# Stage check
# ----------------------------------------------------------------------------
# report_dcalc reports every timing edge between the two pins, disabled or
# not, and prints no when, so the edges are listed first in the order it
# walks them, each marked held or disabled.
foreach {instance from to net} $::env(PEEL_PATH_DCALC) {
  puts "BEGIN_DCALC $instance $from $to"
  foreach from_vertex [[get_pins $instance/$from] vertices] {
    foreach to_vertex [[get_pins $instance/$to] vertices] {
      set iter [$from_vertex out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if {[$edge to] != $to_vertex} {
          continue
        }
        set name [get_property $edge full_name]
        if {![regexp {combinational\s+(\S.*)$} $name -> condition]} {
          puts "Error: $name: arc without a when condition"
          exit 1
        }
        puts "DCALC_EDGE [expr {$condition eq $held($instance) ? "held" : "disabled"}] $condition"
      }
      $iter finish
    }
  }
  report_dcalc -from $instance/$from -to $instance/$to -max -digits 6
  puts "END_DCALC"

  puts "BEGIN_NET $net"
  report_net -digits 6 $net
  puts "END_NET"
}
