#!/usr/bin/env bash
set -euo pipefail

config=design/datasheet.toml
benches=(swing slew)   # longest first
corners=(tt ss ff)
logs=build/datasheet

cd "$(dirname "$0")/.."
NAME=datasheet-runs
source design/sim_runs.sh
require "$config" design/sim_table.py benches/slew.sp benches/swing.sp
signoff validate "$config" >/dev/null

rm -rf "$logs"
mkdir -p "$logs"
start=$SECONDS

# RUNS
# signoff empties a bench's run folder on every call, so each waveform is copied out
# before the next corner. Two lanes of one ngspice run each keep to two cores.
run_bench() {
    local bench=$1 corner
    for corner in "${corners[@]}"; do
        sim_logged "$config" "$logs/$bench.$corner.log" "$bench" --corner "$corner"
        cp build/signoff/datasheet.sim.$bench/spec/$bench/$corner/$bench.dat "$logs/$bench.$corner.dat" 2>/dev/null || true
    done
}

for bench in "${benches[@]}"; do
    run_bench "$bench" &
done
wait

# TABLE
manifest=$logs/manifest.tsv
{
    for bench in "${benches[@]}"; do
        printf 'table\t%s at the sign-off corners\n' "$bench"
        for corner in "${corners[@]}"; do
            printf 'run\t%s\t%s\t%s\n' "$bench" "$corner" "$logs/$bench.$corner.log"
        done
    done
} >"$manifest"

status=0
write_table "$manifest" "Datasheet runs" "make datasheet-runs" $((SECONDS - start)) build/datasheet.md || status=$?
exit "$status"
