#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_extract_latches.sh : cells with the special latch devices match
# ----------------------------------------------------------------------------
# dlxtp_1 and mux4_2 hold special_nfet_01v8, dlrtp_1 special_pfet_01v8_hvt.
# Their netlists are not in ext/; dlxtp_1 and mux4_2 are compared with the
# copies in tests/cases/extract/.
set -euo pipefail

root=$(pwd)
cases=$root/tests/cases/extract
if [[ ! -x $root/extract/extract.sh || ! -d $cases ]]; then
  echo "FAIL: run from the project root, extract/extract.sh and tests/cases/extract/ are needed" >&2
  exit 1
fi
for tool in magic netgen; do
  command -v $tool > /dev/null || { echo "FAIL: $tool is not on PATH" >&2; exit 1; }
done

# the script writes ext/ and build/ under the folder it runs in
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp -r "$root/extract" "$work/extract"
status=0

# check CELL DEVICE: extraction matches and the netlist holds DEVICE
check() {
  local cell=sky130_fd_sc_hd__$1 device=sky130_fd_pr__$2
  if ! (cd "$work" && extract/extract.sh sky130A $cell) > "$work/$1.out" 2> "$work/$1.err"; then
    echo "FAIL: extract.sh sky130A $cell failed" >&2
    cat "$work/$1.err" >&2
    status=1
    return
  fi
  if ! grep -q "Circuits match uniquely" "$work/build/lvs/$cell.log"; then
    echo "FAIL: $cell: netgen's log has no unique match" >&2
    status=1
  fi
  if [[ ! -s $work/ext/$cell.area ]]; then
    echo "FAIL: $cell: no ext/$cell.area" >&2
    status=1
  fi
  if ! grep -q "^X.* $device " "$work/ext/$cell.spice"; then
    echo "FAIL: $cell: the netlist has no $device" >&2
    status=1
  fi
  if [[ -f $cases/$cell.spice ]] && ! cmp "$work/ext/$cell.spice" "$cases/$cell.spice"; then
    echo "FAIL: $cell: the netlist differs from tests/cases/extract/$cell.spice" >&2
    status=1
  fi
}

check dlxtp_1 special_nfet_01v8
check mux4_2  special_nfet_01v8
check dlrtp_1 special_pfet_01v8_hvt
for cell in dlxtp_1 mux4_2; do
  if [[ ! -f $cases/sky130_fd_sc_hd__$cell.spice ]]; then
    echo "FAIL: tests/cases/extract/sky130_fd_sc_hd__$cell.spice is missing" >&2
    status=1
  fi
done

exit $status
