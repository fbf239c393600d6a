#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_lib_sessions.sh : Liberty equal for -j 1, -j 8 and a resumed run
# ----------------------------------------------------------------------------
set -uo pipefail

root=$(pwd)
peel=${PEEL_BIN:-$root/build/cmake/peel-arcs}
cell=sky130_fd_sc_hd__mux2i_2
corner=ss_n40C_1v60
for file in "$peel" "$root/arcs/$cell.json" "$root/ext/$cell.area"; do
  [[ -e $file ]] || { echo "FAIL: $file is missing (run make discover first)" >&2; exit 1; }
done

# The screen (3x3 grid, no refinement) of one cell keeps the run short. The
# commands run in a folder of links to the project, so that nothing lands in
# the project's own build/.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
project=$work/project
mkdir -p "$project"
for item in arcs decks ext signoff; do ln -s "$root/$item" "$project/$item"; done
status=0

lib() {
  local name=$1 jobs=$2
  (cd "$project" && "$peel" lib --cell $cell --corner $corner --screen -j "$jobs" \
      --cache-root "$work/$name/charz" --out "$work/$name/lib" --stats "$work/$name.json") \
      > "$work/$name.log" 2>&1
}

stat_of() {
  grep -o "\"$2\": *[0-9]*" "$work/$1.json" | grep -o '[0-9]*$'
}

# one worker and eight
lib one 1 || { echo "FAIL: lib -j 1 failed" >&2; tail -5 "$work/one.log" >&2; exit 1; }
lib eight 8 || { echo "FAIL: lib -j 8 failed" >&2; tail -5 "$work/eight.log" >&2; exit 1; }
if ! cmp -s "$work/one/lib/$cell.lib" "$work/eight/lib/$cell.lib"; then
  echo "FAIL: Liberty of -j 1 and -j 8 differ" >&2
  diff "$work/one/lib/$cell.lib" "$work/eight/lib/$cell.lib" | head -10 >&2
  status=1
fi
total=$(stat_of one points_simulated)
if [[ -z $total || $total -eq 0 ]]; then
  echo "FAIL: the -j 1 run simulated no point" >&2; status=1
fi

# a rerun on the same cache simulates nothing
lib one 2 || { echo "FAIL: rerun failed" >&2; exit 1; }
if [[ $(stat_of one points_simulated) -ne 0 || $(stat_of one model_loads) -ne 0 ]]; then
  echo "FAIL: a rerun on a full cache simulated points or loaded models" >&2; status=1
fi
if ! cmp -s "$work/one/lib/$cell.lib" "$work/eight/lib/$cell.lib"; then
  echo "FAIL: Liberty from the cache differs" >&2; status=1
fi

# killed once a third of the points are cached, then resumed
points=$work/killed/charz/$corner/$cell/points
(cd "$project" && exec "$peel" lib --cell $cell --corner $corner --screen -j 2 \
    --cache-root "$work/killed/charz" --out "$work/killed/lib") > "$work/killed-first.log" 2>&1 &
pid=$!
cached=0
for (( poll = 0; poll < 3000; ++poll )); do
  cached=$(find "$points" -name '*.json' 2> /dev/null | wc -l)
  (( cached * 3 >= total )) && break
  kill -0 $pid 2> /dev/null || break
  sleep 0.1
done
kill -9 $pid 2> /dev/null
wait $pid 2> /dev/null
if [[ -e $work/killed/lib/$cell.lib ]]; then
  echo "FAIL: the run finished before it was killed ($cached points cached)" >&2; status=1
fi
lib killed 2 || { echo "FAIL: the resumed run failed" >&2; tail -5 "$work/killed.log" >&2; exit 1; }
resumed=$(stat_of killed points_simulated)
reused=$(stat_of killed points_cached)
if [[ $resumed -eq 0 || $reused -eq 0 ]]; then
  echo "FAIL: the resumed run simulated $resumed and reused $reused points" >&2; status=1
fi
if ! cmp -s "$work/one/lib/$cell.lib" "$work/killed/lib/$cell.lib"; then
  echo "FAIL: Liberty after a killed and resumed run differs" >&2; status=1
fi

exit $status
