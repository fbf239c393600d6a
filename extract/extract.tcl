# ----------------------------------------------------------------------------
# extract.tcl : Magic extraction of one kit cell
# ----------------------------------------------------------------------------
# env: PEEL_GDS  PEEL_CELL  PEEL_OUT (run folder)  PEEL_LVS  PEEL_RC  PEEL_AREA

set cell $env(PEEL_CELL)
gds readonly true
gds read $env(PEEL_GDS)
if {[lsearch [cellname list allcells] $cell] < 0} {
    puts stderr "extract: cell $cell is not in $env(PEEL_GDS)"
    quit -noprompt
}
load $cell
select top cell
cd $env(PEEL_OUT)

# connectivity netlist for netgen
extract all
ext2spice lvs
ext2spice -o $env(PEEL_LVS)

# full-RC netlist, every net resistive
ext2spice default
extresist all
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o $env(PEEL_RC)

# area from the placement boundary
set bbox [property FIXED_BBOX]
if {$bbox eq ""} { set bbox [box values] }
set scale [cif scale out]
set width  [expr {([lindex $bbox 2] - [lindex $bbox 0]) * $scale}]
set height [expr {([lindex $bbox 3] - [lindex $bbox 1]) * $scale}]
set handle [open $env(PEEL_AREA) w]
puts $handle [format "%.6f %.6f %.6f" $width $height [expr {$width * $height}]]
close $handle
puts "extract: done $cell"
quit -noprompt
