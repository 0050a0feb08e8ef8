#!/usr/bin/env bash
# Usage: design/sweeps.sh frequency|amplitude
set -euo pipefail

kind=${1:?usage: design/sweeps.sh frequency|amplitude}
[[ $kind == frequency || $kind == amplitude ]] || { echo "sweep-$kind: no such sweep" >&2; exit 2; }
config=design/sweeps.toml
corners=(tt ss ff)
logs=build/sweeps/$kind
out=build/model

cd "$(dirname "$0")/.."
NAME=sweep-$kind
source design/sim_runs.sh
require "$config" model/sweep.py
rm -rf "$logs"
mkdir -p "$logs" "$out"
start=$SECONDS

# MODEL CURVES at each corner, then the transistor points at tt
# signoff empties a bench's run folder on every call, so each corner gets an out folder of its own.
runs=build/signoff/sweeps
status=0
for corner in "${corners[@]}"; do
    sim_logged "$config" "$logs/sweep.$corner.log" "sweep_$kind" --corner "$corner" --out "$runs.$kind.$corner"
    [[ $(cat "$logs/sweep.$corner.log.rc") == 0 ]] || status=1
done
sim_logged "$config" "$logs/points.tt.log" "points_$kind" --corner tt --out "$runs.points_$kind"
[[ $(cat "$logs/points.tt.log.rc") == 0 ]] || status=1
if (( status != 0 )); then
    echo "$NAME: a run failed; logs in $logs" >&2
    exit 1
fi

# CSVS, one header each
folders=()
for corner in "${corners[@]}"; do
    folders+=("$runs.$kind.$corner/spec/sweep_$kind/$corner")
done
python3 design/sweep_collect.py "$out/sweep_$kind.csv" "${folders[@]}" --file "sweep_$kind.csv"
python3 design/sweep_collect.py "$out/points_$kind.csv" "$runs.points_$kind/spec/points_$kind/tt" \
    --file "points_$kind.csv"
python3 design/sweep_collect.py "$out/sweep_points.csv" --merge "$out"/points_*.csv
grep -h "failed" "$out/points_$kind.csv" | sed "s/^/$NAME: transistor point /" || true
echo "$NAME: $out/sweep_$kind.csv and $out/points_$kind.csv in $((SECONDS - start)) s"
