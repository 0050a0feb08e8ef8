#!/usr/bin/env bash
set -euo pipefail

config=design/crossings.toml
benches=(emi startup wake function loop supply)   # longest first
corners=(ss_hot ff_lowv ff_cold ss_rclow ff_rchigh)
logs=build/crossings
jobs_at_once=3

cd "$(dirname "$0")/.."
for tool in signoff python3 git; do
    command -v "$tool" >/dev/null || { echo "crossings: $tool is not on PATH" >&2; exit 1; }
done
for file in "$config" design/sim_table.py; do
    [[ -f $file ]] || { echo "crossings: $file is missing" >&2; exit 1; }
done
signoff validate "$config" >/dev/null

rm -rf "$logs"
mkdir -p "$logs"
start=$SECONDS

# RUNS
# Each bench has one run folder that signoff empties on every call, so the corners
# of a bench run one after the other, and at most three benches run at once.
run_bench() {
    local bench=$1 corner status
    for corner in "${corners[@]}"; do
        status=0
        signoff sim "$config" "$bench" --corner "$corner" -j 1 >"$logs/$bench.$corner.log" 2>&1 || status=$?
        echo "$status" >"$logs/$bench.$corner.log.rc"
        echo "crossings: $bench at $corner exited $status"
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
python3 design/sim_table.py "$manifest" --title "Crossings" --command "make crossings" \
    --seconds $((SECONDS - start)) >build/crossings.md || status=$?
cat build/crossings.md
if (( status != 0 )); then
    echo "crossings: a run failed, printed no figure or missed a row (build/crossings.md)" >&2
fi
exit "$status"
