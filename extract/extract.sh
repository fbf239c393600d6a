#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# extract.sh : extract one kit cell and match it by netgen
# ----------------------------------------------------------------------------
# usage: extract/extract.sh KIT CELL   (run from the project root)
set -euo pipefail

kit=${1:?kit}
cell=${2:?cell}
root=$(pwd)
kit_dir=${PDK_ROOT:?PDK_ROOT is not set}/$kit
library=sky130_fd_sc_hd

# inputs
if [[ ! -d $kit_dir ]]; then
    echo "extract: kit '$kit' is not installed under $PDK_ROOT" >&2
    exit 2
fi
gds=$kit_dir/libs.ref/$library/gds/$library.gds
cdl=$kit_dir/libs.ref/$library/cdl/$library.cdl
magicrc=$kit_dir/libs.tech/magic/$kit.magicrc
setup=$kit_dir/libs.tech/netgen/${kit}_setup.tcl
for file in "$gds" "$cdl" "$magicrc" "$setup"; do
    [[ -f $file ]] || { echo "extract: missing kit file $file" >&2; exit 2; }
done
if ! grep -qi "^\.subckt $cell " "$cdl"; then
    echo "extract: cell '$cell' is not in the $kit CDL" >&2
    exit 2
fi

run=$root/build/extract/$cell
lvs_dir=$root/build/lvs
netlist=$root/ext/$cell.spice
area=$root/ext/$cell.area
mkdir -p "$run" "$lvs_dir" "$root/ext"
rm -f "$run"/*

# The netlist and area are written in the run folder and moved into ext/
# only after netgen's unique match.
# A failed extraction removes ext/CELL.spice and ext/CELL.area, committed
# ones too, so that no later step reads a netlist the kit no longer matches.
remove_stale() {
    local status=$?
    if (( status != 0 )) && [[ -e $netlist || -e $area ]]; then
        rm -f "$netlist" "$area"
        echo "extract: ext/$cell.spice and ext/$cell.area removed" >&2
    fi
}
trap remove_stale EXIT

# magic
PEEL_GDS=$gds PEEL_CELL=$cell PEEL_OUT=$run \
PEEL_LVS=$run/$cell.lvs.spice PEEL_RC=$run/$cell.rc.spice PEEL_AREA=$run/$cell.area \
    magic -dnull -noconsole -rcfile "$magicrc" "$root/extract/extract.tcl" \
    > "$run/magic.log" 2>&1 || true
if ! grep -q "extract: done $cell" "$run/magic.log"; then
    echo "extract: Magic failed on $cell, see $run/magic.log" >&2
    exit 1
fi

# capacitor lines are put in a fixed order: Magic's order varies run to run
awk -f "$root/extract/order_caps.awk" "$run/$cell.rc.spice" > "$run/$cell.spice"
cp "$run/$cell.lvs.spice" "$lvs_dir/$cell.spice"

# netgen against the mapped CDL
if ! awk -v cell="$cell" -f "$root/extract/cdl_subckt.awk" "$cdl" > "$lvs_dir/$cell.cdl.spice"; then
    echo "extract: could not copy $cell from the CDL" >&2
    exit 1
fi
PEEL_CELL=$cell PEEL_LAYOUT=$lvs_dir/$cell.spice PEEL_SCHEMATIC=$lvs_dir/$cell.cdl.spice \
PEEL_SETUP=$setup PEEL_REPORT=$lvs_dir/$cell.report \
    netgen -batch source "$root/extract/lvs.tcl" > "$lvs_dir/$cell.log" 2>&1 || true
if ! grep -q "Circuits match uniquely" "$lvs_dir/$cell.log"; then
    echo "extract: netgen finds no unique match for $cell, see build/lvs/$cell.log" >&2
    exit 1
fi
mv -f "$run/$cell.area" "$area"
mv -f "$run/$cell.spice" "$netlist"
echo "extract: $cell matched, ext/$cell.spice written"
