#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_read_libs.sh : OpenSTA reads every written library cleanly
# ----------------------------------------------------------------------------
set -euo pipefail

if ! command -v sta >/dev/null 2>&1; then
  echo "FAIL: sta (OpenSTA) is not on PATH" >&2
  exit 1
fi

# written libraries, else the candidates
shopt -s nullglob
libs=(lib/*/*.lib)
source_folder=lib
if (( ${#libs[@]} == 0 )); then
  libs=(build/cand/*/*.lib)
  source_folder=build/cand
fi
if (( ${#libs[@]} == 0 )); then
  echo "FAIL: no Liberty file under lib/ or build/cand/" >&2
  exit 1
fi

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
log="$work/sta.log"

status=0
PEEL_LIBS="${libs[*]}" sta -no_init -exit sta/read_libs.tcl > "$log" 2>&1 || status=$?
if (( status != 0 )); then
  cat "$log" >&2
  echo "FAIL: sta exited with $status" >&2
  exit 1
fi

if grep -E "Warning|Error" "$log" >&2; then
  echo "FAIL: OpenSTA reported the lines above" >&2
  exit 1
fi

# every file must have been read
for lib in "${libs[@]}"; do
  if ! grep -qF "READ $lib cells " "$log"; then
    cat "$log" >&2
    echo "FAIL: $lib was not read" >&2
    exit 1
  fi
done
if ! grep -qx "READ_COUNT ${#libs[@]}" "$log"; then
  cat "$log" >&2
  echo "FAIL: OpenSTA did not finish reading ${#libs[@]} libraries" >&2
  exit 1
fi
echo "PASS: OpenSTA read ${#libs[@]} libraries from $source_folder without warnings"
