#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_extract_no_match.sh : a failed netgen match leaves no netlist in ext/
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
cell=sky130_fd_sc_hd__mux2i_2
if [[ ! -x $root/extract/extract.sh || ! -f $root/ext/$cell.spice ]]; then
  echo "FAIL: run from the project root, extract/extract.sh and ext/$cell.spice are needed" >&2
  exit 1
fi
for tool in magic netgen; do
  command -v $tool > /dev/null || { echo "FAIL: $tool is not on PATH" >&2; exit 1; }
done

# A copy of the extraction files whose CDL copy drops the first device, so
# that the schematic has one device less than the layout; the kit is not
# touched and the project's extract/ is not changed.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/extract" "$work/extract"
sed -i 's/^    print line$/    if (line ~ \/^X\/ \&\& !dropped++) next\n    print line/' \
  "$work/extract/cdl_subckt.awk"
if cmp -s "$root/extract/cdl_subckt.awk" "$work/extract/cdl_subckt.awk"; then
  echo "FAIL: the damage to the copy of cdl_subckt.awk did not apply" >&2
  exit 1
fi
mkdir -p "$work/ext"
status=0

# run NAME: the copy's extract.sh must fail at the netgen match and leave
# neither ext/CELL.spice nor ext/CELL.area
run() {
  local name=$1
  if (cd "$work" && extract/extract.sh sky130A $cell) > "$work/$name.out" 2> "$work/$name.err"; then
    echo "FAIL: $name: extract.sh passed with a damaged schematic" >&2
    status=1
    return
  fi
  if ! grep -q "netgen finds no unique match for $cell" "$work/$name.err"; then
    echo "FAIL: $name: the message is not netgen's failed match" >&2
    cat "$work/$name.err" >&2
    status=1
  fi
  if ! grep -q "Netlists do not match\|failed pin matching" "$work/build/lvs/$cell.log"; then
    echo "FAIL: $name: netgen's log does not report a mismatch" >&2
    status=1
  fi
  for file in "ext/$cell.spice" "ext/$cell.area"; do
    if [[ -e $work/$file ]]; then
      echo "FAIL: $name: $file is left after the failed match" >&2
      status=1
    fi
  done
}

# no earlier netlist: none is written
run fresh

# an earlier netlist is removed, so no later step reads it as matched
cp "$root/ext/$cell.spice" "$root/ext/$cell.area" "$work/ext/"
run stale
if ! grep -q "ext/$cell.spice and ext/$cell.area removed" "$work/stale.err"; then
  echo "FAIL: stale: the message does not say the earlier netlist was removed" >&2
  status=1
fi

exit $status
