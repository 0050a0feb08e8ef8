#!/usr/bin/env bash
set -euo pipefail

config=design/crossings.toml
benches=(emi emi_bridge emirr startup wake overload function dcgain loop supply)   # longest first
corners=(ss_hot ff_lowv ff_cold ss_rclow ff_rchigh)
logs=build/crossings
jobs_at_once=4

cd "$(dirname "$0")/.."
NAME=crossings
source design/sim_runs.sh
require "$config" design/sim_table.py
signoff validate "$config" >/dev/null

rm -rf "$logs"
mkdir -p "$logs"
start=$SECONDS

# RUNS
# Each bench has one run folder that signoff empties on every call, so the corners
# of a bench run one after the other, and at most four benches run at once.
run_bench() {
    local bench=$1 corner
    for corner in "${corners[@]}"; do
        sim_logged "$config" "$logs/$bench.$corner.log" "$bench" --corner "$corner"
    done
}

for bench in "${benches[@]}"; do
    while (( $(jobs -rp | wc -l) >= jobs_at_once )); do
        wait -n || true
    done
    run_bench "$bench" &
done
wait

# TABLE
manifest=$logs/manifest.tsv
printf 'table\tFigures at each crossing\n' >"$manifest"
for bench in "${benches[@]}"; do
    for corner in "${corners[@]}"; do
        printf 'run\t%s\t%s\t%s\n' "$bench" "$corner" "$logs/$bench.$corner.log" >>"$manifest"
    done
done

status=0
write_table "$manifest" "Crossings" "make crossings" $((SECONDS - start)) build/crossings.md || status=$?
exit "$status"
