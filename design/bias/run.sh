#!/usr/bin/env bash
set -eu
deck=${1:?usage: run.sh DECK tt|ss|ff}
corner=${2:?usage: run.sh DECK tt|ss|ff}
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
make -s -C "$root" "build/corner/$corner.spice"
out=$root/build/bias/$corner
mkdir -p "$out"
sed -e "s|@HEADER@|$root/build/corner/$corner.spice|" -e "s|@CELLS@|$root/cells|g" \
  "$here/$deck.spice" > "$out/$deck.spice"
cd "$out"
ngspice -b "$deck.spice" > "$deck.log" 2>&1 || { tail -20 "$deck.log" >&2; exit 1; }
grep -o 'RESULT.*' "$deck.log" | tr -d '"' | sed "s/^RESULT/$corner $deck/"
! grep -q 'RESULT dead' "$deck.log"
