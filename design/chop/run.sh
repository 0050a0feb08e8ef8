#!/usr/bin/env bash
# Runs one deck of this folder at one corner: run.sh DECK tt|ss|ff [param=value ...]
set -eu
deck=${1:?usage: run.sh DECK tt|ss|ff [param=value ...]}
corner=${2:?usage: run.sh DECK tt|ss|ff [param=value ...]}
shift 2
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
[ -f "$here/$deck.spice" ] || { echo "run.sh: no deck $here/$deck.spice" >&2; exit 2; }
make -s -C "$root" "build/corner/$corner.spice"
name=$deck
for assignment in "$@"; do name=${name}_${assignment//[^A-Za-z0-9]/}; done
out=$root/build/chop_cells/$corner/$name
rm -rf "$out"
mkdir -p "$out"

# overrides go after the deck's own parameters, just above its control block
sed -e "s|@HEADER@|$root/build/corner/$corner.spice|" -e "s|@CELLS@|$root/cells|g" "$here/$deck.spice" |
  while IFS= read -r line; do
    if [ "$line" = ".control" ]; then
      for assignment in "$@"; do echo ".param $assignment"; done
    fi
    printf '%s\n' "$line"
  done > "$out/$deck.spice"

cd "$out"
ngspice -b "$deck.spice" > "$deck.log" 2>&1 || { tail -20 "$deck.log" >&2; exit 1; }
if grep -q -i -E '^(error|.*simulation interrupted|.*could not find)' "$deck.log"; then
  grep -i -E 'error|interrupted|could not find' "$deck.log" | head -5 >&2
  exit 1
fi
echo "$out"
