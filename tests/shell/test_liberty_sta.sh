#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_liberty_sta.sh : OpenSTA reads a merged written library cleanly
# ----------------------------------------------------------------------------
set -euo pipefail

if [[ -z "${PEEL_BIN:-}" || ! -x "${PEEL_BIN}" ]]; then
  echo "FAIL: PEEL_BIN is not set to a built peel-arcs" >&2
  exit 1
fi
if ! command -v sta >/dev/null 2>&1; then
  echo "FAIL: sta (OpenSTA) is not on PATH" >&2
  exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cells=(tests/cases/liberty/peel_arcs__tt_025C_1v80__t_*.lib)

# merge twice, the text must not change
"$PEEL_BIN" merge -o "$work/merged.lib" "${cells[@]}"
"$PEEL_BIN" merge -o "$work/again.lib" "${cells[@]}"
if ! cmp -s "$work/merged.lib" "$work/again.lib"; then
  echo "FAIL: two merges of the same libraries differ" >&2
  exit 1
fi

cat > "$work/read.tcl" <<TCL
read_liberty $work/merged.lib
puts "lib cells: [llength [get_lib_cells */*]]"
TCL
sta -no_init -exit "$work/read.tcl" > "$work/sta.log" 2>&1 || {
  cat "$work/sta.log" >&2
  echo "FAIL: sta exited with an error" >&2
  exit 1
}

if grep -E "Warning|Error" "$work/sta.log" >&2; then
  echo "FAIL: OpenSTA reported the lines above" >&2
  exit 1
fi
if ! grep -q "lib cells: ${#cells[@]}\$" "$work/sta.log"; then
  cat "$work/sta.log" >&2
  echo "FAIL: OpenSTA did not load ${#cells[@]} cells" >&2
  exit 1
fi
echo "PASS: OpenSTA read ${#cells[@]} merged cells without warnings"
