#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_layers.sh : no source folder includes one above it
# ----------------------------------------------------------------------------
set -euo pipefail

# lowest first
layers=(base netlist logic liberty spice charz compare reduce spread app)

rank_of() {
  local name=$1 i
  for i in "${!layers[@]}"; do
    [[ ${layers[$i]} == "$name" ]] && { echo "$i"; return 0; }
  done
  return 1
}

# every project include under TREE/src, one complaint a line; exit 1 on any
check_tree() {
  local tree=$1 status=0 file folder target rank target_rank line
  local files
  files=$(find "$tree/src" -name '*.h' -o -name '*.cpp' | sort)
  [[ -n $files ]] || { echo "no sources under $tree/src"; return 1; }
  for file in $files; do
    folder=$(basename "$(dirname "$file")")
    if ! rank=$(rank_of "$folder"); then
      echo "$file: folder $folder is not in the layer list"; status=1; continue
    fi
    while IFS= read -r line; do
      target=${line#*\"}
      target=${target%%/*}
      if [[ $target == "$line" || $target == *\"* ]]; then
        echo "$file: include without a folder: $line"; status=1; continue
      fi
      if ! target_rank=$(rank_of "$target"); then
        echo "$file: includes unknown folder $target"; status=1
      elif (( target_rank > rank )); then
        echo "$file: $folder includes $target, which lies above it"; status=1
      fi
    done < <(grep -E '^[[:space:]]*#[[:space:]]*include[[:space:]]+"' "$file" || true)
  done
  return $status
}

status=0

# project sources
if ! out=$(check_tree .); then
  echo "FAIL: layers" >&2
  echo "$out" >&2
  status=1
fi

# the check itself, on small trees
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

expect_caught() {
  local name=$1 folder=$2 text=$3 word=$4
  rm -rf "${work:?}/$name"
  mkdir -p "$work/$name/src/base" "$work/$name/src/$folder"
  printf '#include <string>\n' > "$work/$name/src/base/ok.h"
  printf '%s\n' "$text" > "$work/$name/src/$folder/file.cpp"
  local out
  if out=$(check_tree "$work/$name"); then
    echo "FAIL: $name was not caught" >&2; status=1
  elif ! grep -q -- "$word" <<< "$out"; then
    echo "FAIL: $name: the message does not say $word: $out" >&2; status=1
  fi
}

expect_caught upward    spice   '#include "charz/arc_sim.h"'  'lies above it'
expect_caught unknown   charz   '#include "nowhere/file.h"'   'unknown folder'
expect_caught stray     misc    '#include "base/ok.h"'        'not in the layer list'
expect_caught bare      charz   '#include "grid.h"'           'without a folder'

# a downward include passes
mkdir -p "$work/down/src/base" "$work/down/src/charz"
printf '#include "base/ok.h"\n' > "$work/down/src/charz/file.cpp"
printf '#include <string>\n' > "$work/down/src/base/ok.h"
if ! out=$(check_tree "$work/down"); then
  echo "FAIL: a downward include was refused: $out" >&2; status=1
fi

# an empty tree is no pass
mkdir -p "$work/empty/src"
if check_tree "$work/empty" > /dev/null; then
  echo "FAIL: a tree with no sources passed" >&2; status=1
fi

exit $status
