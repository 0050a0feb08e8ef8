#!/usr/bin/env bash
# Usage: design/cmrr/run.sh NAME RNET OPAMP OPAMP_B7 [SAMPLES]
set -euo pipefail
cd "$(dirname "$0")/../.."

name=$1 rnet=$2 opamp=$3 opamp_b7=$4 samples=${5:-50}
quiet=build/cmrr/$name
logs=build/work/rnet/cmrr_$name
mkdir -p "$quiet" "$logs"

# MISMATCH-OFF COPIES
# The switch is a subcircuit parameter, so it holds for that block alone and the other blocks keep their draws.
quiet_copy() {
    sed '/^\.subckt /a .param MC_MM_SWITCH=0' "$1" >"$quiet/$(basename "$1")"
    grep -q '^\.param MC_MM_SWITCH=0' "$quiet/$(basename "$1")" || { echo "run.sh: no .subckt line in $1" >&2; exit 1; }
}
for cell in "$rnet" "$opamp" "$opamp_b7" cells/bias.spice cells/out_hold.spice; do
    quiet_copy "$cell"
done
q() { echo "$quiet/$(basename "$1")"; }

# SPLITS
# signoff exits non-zero while the stretch row is missed, so a split fails only when it prints no figure.
split() {
    local part=$1 count=$2 output
    shift 2
    output=$(signoff sim design/cmrr/cmrr.toml cmrr --corner tt --schematic --samples "$count" -j 2 \
        --out "$logs/$part" "$@" 2>&1) || true
    grep '^cmrr tt' <<<"$output" | sed "s/^/$name $part: /" && return
    echo "$output" >&2
    echo "run.sh: the $part split of $name printed no figure" >&2
    exit 1
}
split full "$samples" -D rnet="$rnet" -D opamp="$opamp" -D opamp_b7="$opamp_b7"
split resistors "$samples" -D rnet="$rnet" -D opamp="$(q "$opamp")" -D opamp_b7="$(q "$opamp_b7")" \
    -D bias="$(q cells/bias.spice)" -D hold="$(q cells/out_hold.spice)"
split opamps "$samples" -D rnet="$(q "$rnet")" -D opamp="$opamp" -D opamp_b7="$opamp_b7" \
    -D bias="$(q cells/bias.spice)" -D hold="$(q cells/out_hold.spice)"
split systematic 2 -D rnet="$(q "$rnet")" -D opamp="$(q "$opamp")" -D opamp_b7="$(q "$opamp_b7")" \
    -D bias="$(q cells/bias.spice)" -D hold="$(q cells/out_hold.spice)"
