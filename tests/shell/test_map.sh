#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_map.sh : mapping check on small written basis libraries
# ----------------------------------------------------------------------------
set -uo pipefail

if [[ -z "${PEEL_BIN:-}" || ! -x "${PEEL_BIN}" ]]; then
  echo "FAIL: PEEL_BIN is not set to a built peel-arcs" >&2
  exit 1
fi
for tool in yosys sta; do
  if ! command -v $tool >/dev/null 2>&1; then
    echo "FAIL: $tool is not on PATH" >&2
    exit 1
  fi
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
corner=tt_025C_1v80
cases=tests/cases/map
failures=0

# ----------------------------------------------------------------------------
# Written basis cells
# ----------------------------------------------------------------------------
# The four basis cells are renamed from the project's own test libraries, so
# the tables mean nothing; ABC only needs the functions.
written=$work/lib/$corner
mkdir -p "$written"
inv=tests/cases/liberty/peel_arcs__${corner}__t_inv_1.lib
nand=tests/cases/liberty/peel_arcs__${corner}__t_nand2_1.lib
sed 's/t_inv_1/sky130_fd_sc_hd__inv_1/g' "$inv" > "$written/sky130_fd_sc_hd__inv_1.lib"
sed -e 's/t_inv_1/sky130_fd_sc_hd__buf_1/g' -e 's/function : "!A"/function : "A"/' \
    -e 's/negative_unate/positive_unate/' -e 's/"Y"/"X"/g' \
    "$inv" > "$written/sky130_fd_sc_hd__buf_1.lib"
sed 's/t_nand2_1/sky130_fd_sc_hd__nand2_1/g' "$nand" > "$written/sky130_fd_sc_hd__nand2_1.lib"
sed -e 's/t_nand2_1/sky130_fd_sc_hd__nor2_1/g' -e 's/function : "!(A&B)"/function : "!(A|B)"/' \
    -e 's/when : "B"/when : "!B"/' -e 's/when : "A"/when : "!A"/' \
    "$nand" > "$written/sky130_fd_sc_hd__nor2_1.lib"
"$PEEL_BIN" merge -o "$work/merged.lib" "$written"/*.lib > /dev/null || {
  echo "FAIL: cannot merge the test libraries" >&2
  exit 1
}

basis=(--basis sky130_fd_sc_hd__inv_1 --basis sky130_fd_sc_hd__buf_1
       --basis sky130_fd_sc_hd__nand2_1 --basis sky130_fd_sc_hd__nor2_1)

peel_path=$PATH

# map_case NAME STATUS PATTERN ARGS...: exit status and a report line
map_case() {
  local name=$1 expected=$2 pattern=$3; shift 3
  PATH=$peel_path "$PEEL_BIN" map --corner $corner "${basis[@]}" --out "$work/$name" \
      --report "$work/$name.txt" "$@" > "$work/$name.out" 2>&1
  local status=$?
  if [[ $status -ne $expected ]]; then
    cat "$work/$name.out" >&2
    echo "FAIL: $name exited $status, not $expected" >&2
    failures=$((failures + 1))
  elif ! grep -q -- "$pattern" "$work/$name.out"; then
    cat "$work/$name.out" >&2
    echo "FAIL: $name does not say '$pattern'" >&2
    failures=$((failures + 1))
  else
    echo "ok: $name"
  fi
}

# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------
map_case pass 0 "RESULT $corner PASS" \
    --lib "$work/merged.lib" --written "$written" --design $cases/basis_gates.v
if [[ -f $work/pass/basis_gates.v ]] && grep -q '\\' "$work/pass/basis_gates.v"; then
  echo "FAIL: the mapped netlist holds escaped names" >&2
  failures=$((failures + 1))
fi

map_case missing_cell 1 "missing cell: sky130_fd_sc_hd__nor2_1" \
    --lib "$work/merged.lib" --written "$written" --design $cases/nand_only.v
map_case foreign_cell 1 "foreign cell: sky130_fd_sc_hd__and2_1" \
    --lib "$work/merged.lib" --written "$written" --mapped $cases/foreign.v
map_case garbled 1 "OpenSTA: Warning.*port Q not found" \
    --lib "$work/merged.lib" --written "$written" --mapped $cases/garbled.v
map_case missing_design 1 "design not found" \
    --lib "$work/merged.lib" --written "$written" --design $cases/absent.v
map_case missing_library 1 "not found: $work/absent.lib" \
    --lib "$work/absent.lib" --written "$written" --design $cases/basis_gates.v
map_case missing_written 1 "no written library folder" \
    --lib "$work/merged.lib" --written "$work/lib/ss_n40C_1v60" --design $cases/basis_gates.v

# a written cell that the merged library lacks
mkdir -p "$work/stale"
cp "$written"/*.lib "$work/stale/"
sed 's/t_inv_1/sky130_fd_sc_hd__einvn_8/g' "$inv" > "$work/stale/sky130_fd_sc_hd__einvn_8.lib"
map_case stale_library 1 "written cell sky130_fd_sc_hd__einvn_8 is not in" \
    --lib "$work/merged.lib" --written "$work/stale" --design $cases/basis_gates.v

# basis cells left out: no mapping, its own exit status, each one named
mkdir -p "$work/partial"
cp "$written/sky130_fd_sc_hd__inv_1.lib" "$written/sky130_fd_sc_hd__nand2_1.lib" "$work/partial/"
map_case basis_missing 2 \
    "basis cells not written: sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nor2_1" \
    --lib "$work/merged.lib" --written "$work/partial" --design $cases/basis_gates.v

# without yosys on the path
mkdir -p "$work/bin"
ln -s "$(command -v sta)" "$work/bin/sta"
peel_path=$work/bin map_case no_yosys 1 "yosys is not on PATH" \
    --lib "$work/merged.lib" --written "$written" --design $cases/basis_gates.v

if [[ $failures -ne 0 ]]; then
  echo "FAIL: $failures mapping cases" >&2
  exit 1
fi
echo "PASS: mapping check cases"
