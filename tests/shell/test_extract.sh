#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_extract.sh : extraction errors and a byte-equal rerun
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
cell=sky130_fd_sc_hd__mux2i_2
if [[ ! -x $root/extract/extract.sh || ! -f $root/ext/$cell.spice ]]; then
  echo "FAIL: run from the project root, extract/extract.sh and ext/$cell.spice are needed" >&2
  exit 1
fi

# The script writes ext/ and build/ under the folder it runs in, so it runs
# in a copy of the project to leave the committed netlist alone.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/extract" "$work/extract"
mkdir -p "$work/ext"
status=0

expect_failure() {
  local name=$1 word=$2
  shift 2
  if (cd "$work" && extract/extract.sh "$@") > "$work/$name.out" 2> "$work/$name.err"; then
    echo "FAIL: $name: extract.sh $* passed" >&2
    status=1
  elif ! grep -q -- "$word" "$work/$name.err"; then
    echo "FAIL: $name: the message does not name $word" >&2
    cat "$work/$name.err" >&2
    status=1
  fi
}

# wrong kit, unknown cell
expect_failure kit nokit nokit $cell
expect_failure cell sky130_fd_sc_hd__nocell_1 sky130A sky130_fd_sc_hd__nocell_1
if [[ -e $work/ext/sky130_fd_sc_hd__nocell_1.spice ]]; then
  echo "FAIL: a netlist was written for an unknown cell" >&2
  status=1
fi

# good cell, written netlist equal to the committed one
if ! (cd "$work" && extract/extract.sh sky130A $cell) > "$work/good.out" 2> "$work/good.err"; then
  echo "FAIL: extract.sh sky130A $cell failed" >&2
  cat "$work/good.err" >&2
  status=1
elif ! cmp "$work/ext/$cell.spice" "$root/ext/$cell.spice"; then
  echo "FAIL: ext/$cell.spice differs from the committed netlist" >&2
  status=1
fi

exit $status
