#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_make_extract.sh : make extract and discover honour CELLS, checkout
# times cause no extraction
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
one=sky130_fd_sc_hd__mux2i_2
if [[ ! -f $root/Makefile || ! -x $root/extract/extract.sh || ! -f $root/ext/$one.spice ]]; then
  echo "FAIL: run from the project root, Makefile, extract/ and ext/ are needed" >&2
  exit 1
fi
for tool in make magic netgen; do
  command -v $tool > /dev/null || { echo "FAIL: $tool is not on PATH" >&2; exit 1; }
done

# A copy of the project's flow files; an outer make's flags and CELLS are
# not passed on.
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/tests/cases"
cp -r "$root/extract" "$work/extract"
cp -rp "$root/ext" "$work/ext"
cp -r "$root/tests/cases/paths" "$work/tests/cases/paths"
cp -r "$root/tests/cases/designs" "$work/tests/cases/designs"
cp "$root/Makefile" "$work/Makefile"
run_make() {
  (cd "$work" && env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u CELLS make "$@")
}
status=0

# scripts newer than the netlists, as after a checkout: discovery extracts nothing
touch "$work"/extract/*
run_make -n discover > "$work/discover.out" 2> "$work/discover.err" || {
  echo "FAIL: make -n discover failed" >&2; cat "$work/discover.err" >&2; exit 1; }
if grep -q "extract.sh" "$work/discover.out"; then
  echo "FAIL: make discover extracts committed netlists that are older than the scripts" >&2
  status=1
fi
if [[ $(grep -c " discover ext/" "$work/discover.out") -ne 10 ]]; then
  echo "FAIL: make discover does not discover the ten cells" >&2
  status=1
fi

# the default extraction covers the six cells and the four basis cells, CELLS
# narrows it
if [[ $(run_make -n extract | grep -c "extract/extract.sh") -ne 10 ]]; then
  echo "FAIL: make extract does not extract the ten cells" >&2
  status=1
fi
if [[ $(run_make -n discover CELLS=$one | grep -c " discover ext/") -ne 1 ]]; then
  echo "FAIL: make discover CELLS=$one does not discover one cell" >&2
  status=1
fi

# make extract CELLS=one writes that cell's files and no other
touch "$work/marker"
if ! run_make extract CELLS=$one > "$work/extract.out" 2>&1; then
  echo "FAIL: make extract CELLS=$one failed" >&2
  cat "$work/extract.out" >&2
  exit 1
fi
written=$(cd "$work" && find ext -newer marker -type f | sort | tr '\n' ' ')
if [[ $written != "ext/$one.area ext/$one.spice " ]]; then
  echo "FAIL: make extract CELLS=$one wrote: ${written:-nothing}" >&2
  status=1
fi
for file in "$root"/ext/*; do
  if ! cmp -s "$file" "$work/ext/${file##*/}"; then
    echo "FAIL: ext/${file##*/} differs after make extract CELLS=$one" >&2
    status=1
  fi
done
if [[ $(ls "$work/ext" | wc -l) -ne $(ls "$root/ext" | wc -l) ]]; then
  echo "FAIL: make extract CELLS=$one changed the files in ext/" >&2
  status=1
fi

exit $status
