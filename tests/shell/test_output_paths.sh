#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_output_paths.sh : unwritable outputs fail before any simulation
# ----------------------------------------------------------------------------
set -uo pipefail

root=$(pwd)
peel=${PEEL_BIN:-$root/build/cmake/peel-arcs}
cell=sky130_fd_sc_hd__mux2i_2
corner=ss_n40C_1v60
for file in "$peel" "$root/arcs/$cell.json" "$root/lib/$corner/$cell.lib"; do
  [[ -e $file ]] || { echo "FAIL: $file is missing (run make discover first)" >&2; exit 1; }
done

# The commands run in a folder of links to the project, so that their run
# folders land in a scratch build/. ngspice and sta are stand-ins that leave a
# mark and fail, so any call that reaches a simulator shows.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
project=$work/project
mkdir -p "$project" "$work/bin"
for item in arcs decks ext lib signoff sta tests; do ln -s "$root/$item" "$project/$item"; done
for tool in ngspice sta; do
  printf '#!/bin/sh\necho "%s" >> "%s/simulated"\nexit 1\n' "$tool" "$work" > "$work/bin/$tool"
  chmod +x "$work/bin/$tool"
done
printf 'not a folder\n' > "$work/plain"
bad_file=$work/plain/out.txt
bad_folder=$work/plain/lib
status=0

run() {
  (cd "$project" && PATH="$work/bin:$PATH" "$peel" "$@") > "$work/out" 2>&1
}

expect_refused() {
  local name=$1
  shift
  rm -f "$work/simulated"
  if run "$@"; then
    echo "FAIL: $name: passed with an unwritable output" >&2; status=1
  elif ! grep -q "cannot be written" "$work/out"; then
    echo "FAIL: $name: the message does not say the output cannot be written" >&2
    cat "$work/out" >&2; status=1
  fi
  if [[ -e $work/simulated ]]; then
    echo "FAIL: $name: a simulator ran before the output was refused" >&2; status=1
  fi
}

# stand-ins reached when the outputs are good
rm -f "$work/simulated"
run verify arcs/$cell.json --corner $corner --report "$work/verify.txt" -j 1
if [[ ! -e $work/simulated ]]; then
  echo "FAIL: verify with a good report never reached ngspice, so the checks below prove nothing" >&2
  status=1
fi

expect_refused verify   verify arcs/$cell.json --corner $corner --report "$bad_file" -j 1
expect_refused lib      lib --cell $cell --corner $corner --out "$bad_folder" -j 1
expect_refused unseen   unseen lib/$corner/$cell.lib --corner $corner --report "$bad_file" -j 1
expect_refused path     path --corner $corner --path tests/cases/paths/path3.json --reports "$bad_folder"
expect_refused discover discover ext/$cell.spice -o "$bad_file"
expect_refused merge    merge -o "$bad_file" lib/$corner/$cell.lib
expect_refused compare  compare --kit "${PDK_ROOT:-/none}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib" \
                        --lib lib/$corner/$cell.lib --corner $corner --report "$bad_file" --json "$work/compare.json"
if [[ -e $work/compare.json ]]; then
  echo "FAIL: compare wrote its JSON although the report path is unwritable" >&2; status=1
fi
expect_refused publish  publish --corner $corner --compare "$work/none.json" --screen "$work/none.json" \
                        --screen-report r.txt --candidates build/cand \
                        --cache build/charz --lib "$bad_folder" --rows "$work/rows" --report r.txt

exit $status
