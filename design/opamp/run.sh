#!/usr/bin/env bash
# Runs one op-amp harness deck at one corner: run.sh DECK CORNER OUTDIR [param=value ...]
set -eu
deck=${1:?usage: run.sh DECK tt|ss|ff OUTDIR [param=value ...]}
corner=${2:?usage: run.sh DECK tt|ss|ff OUTDIR [param=value ...]}
out=${3:?usage: run.sh DECK tt|ss|ff OUTDIR [param=value ...]}
shift 3
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
header=$root/build/corner/$corner.spice
cell=${CELL:-$root/cells/ncff_opamp.spice}
[ -f "$header" ] || { echo "run.sh: run make corners first" >&2; exit 2; }
mkdir -p "$out"
name=$(basename "$deck" .spice)_$corner
for assignment in "$@"; do name=${name}_${assignment//[^A-Za-z0-9]/}; done
{
  sed -n 1p "$here/$deck"
  echo ".include $header"
  echo ".include $cell"
  echo ".include $here/macro_harness.inc"
  # overrides go after the deck's own parameters, just above its control block
  sed 1d "$here/$deck" | while IFS= read -r line; do
    if [ "$line" = ".control" ]; then
      for assignment in "$@"; do echo ".param $assignment"; done
    fi
    printf '%s\n' "$line"
  done
} > "$out/$name.spice"
(cd "$out" && ngspice -b "$name.spice" > "$name.log" 2>&1) || { tail -20 "$out/$name.log"; exit 1; }
grep -E '^ *[a-z_0-9]+ *= ' "$out/$name.log" | grep -v -E '^ *(temp|tnom) ' || true
