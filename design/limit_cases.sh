#!/usr/bin/env bash
set -euo pipefail

config=design/limit_cases.toml
corners=(tt ss ff)
logs=build/limit_cases
samples=20

cd "$(dirname "$0")/.."
NAME=limit-cases
source design/sim_runs.sh
require "$config" design/sim_table.py design/limit/variants.py model/netlist.py benches/loop.sp cells/rnet.spice \
    design/limit/emi_vid.sp benches/emi_bridge.sp

rm -rf "$logs"
mkdir -p "$logs"
start=$SECONDS

# RNET VARIANTS from the cell as it is now, with their loop decks in build/limit
PYTHONPATH=. python3 design/limit/variants.py --out build/limit >"$logs/variants.txt"
cat "$logs/variants.txt"
signoff validate "$config" >/dev/null

sim() {
    sim_logged "$config" "$@"
}

# RUNS
# Every bench has one run folder that signoff empties on each call, so one bench never
# runs twice at once. Three lanes of one ngspice run each keep to three cores.
lane_fine() {
    local corner
    for corner in "${corners[@]}"; do
        sim "$logs/emi_bridge_fine.$corner.log" emi_bridge_fine --corner "$corner" \
            --at emi_reltol=1e-7 --at emi_step=1.5n,0.75n --at emi_peak=0.2,0.1
    done
}

lane_bridge() {
    local corner
    for corner in "${corners[@]}"; do
        sim "$logs/emi_bridge.$corner.log" emi_bridge --corner "$corner" \
            --at emi_step=1.5n,0.75n --at emi_peak=0.2,0.1,0
    done
    sim "$logs/dcgain.ss.log" dcgain --corner ss --at vos_add=6m,-6m
    sim "$logs/wake.ss.log" wake --corner ss --at vstep=-50m,-37.5m,-25m,-12.5m,12.5m,25m,37.5m,50m
}

lane_other() {
    local corner name folder sample
    sim "$logs/emi_bridge_mismatch.tt.log" emi_bridge_mismatch --corner tt --samples "$samples"
    folder=build/signoff/limit_cases.sim.emi_bridge_mismatch/spec/emi_bridge_mismatch
    mkdir -p "$logs/mismatch"
    for sample in "$folder"/tt_sample_*; do
        [[ -f $sample/post.log ]] && cp "$sample/post.log" "$logs/mismatch/$(basename "$sample").post.log"
    done

    for corner in "${corners[@]}"; do
        sim "$logs/emi_vid.$corner.log" emi_vid --corner "$corner" --at vid=-50m,0,50m
    done

    while read -r name state _; do
        [[ $state == made ]] || continue
        for corner in "${corners[@]}"; do
            sim "$logs/loop_$name.$corner.log" "loop_$name" --corner "$corner"
        done
    done <"$logs/variants.txt"
}

lane_fine &
lane_bridge &
lane_other &
wait

# TABLES
manifest=$logs/manifest.tsv
{
    printf 'table\tdcgain at ss with an offset added at INP\n'
    printf 'run\tdcgain\tss\t%s\n' "$logs/dcgain.ss.log"

    printf 'table\temi with vid held at -50, 0 and +50 mV\n'
    for corner in "${corners[@]}"; do
        printf 'run\temi_vid\t%s\t%s\n' "$corner" "$logs/emi_vid.$corner.log"
    done

    printf 'table\temi with the bridge fed from the VDD pin\n'
    for bench in emi_bridge emi_bridge_fine; do
        for corner in "${corners[@]}"; do
            printf 'run\t%s\t%s\t%s\n' "$bench" "$corner" "$logs/$bench.$corner.log"
        done
    done
    for figure in dc_shift_mv a1_shift_mv a2_shift_mv; do
        printf 'compare\temi_bridge\t%s\temi_peak=0.2 emi_step=1.5n\temi_peak=0.2 emi_step=0.75n\tpercent\n' "$figure"
        printf 'compare\temi_bridge\t%s\temi_peak=0.2 emi_step=1.5n\temi_peak=0.1 emi_step=1.5n\tdb\n' "$figure"
        printf 'compare\temi_bridge_fine\t%s\temi_peak=0.2 emi_reltol=1e-07 emi_step=1.5n\temi_peak=0.2 emi_reltol=1e-07 emi_step=0.75n\tpercent\n' "$figure"
        printf 'compare\temi_bridge_fine\t%s\temi_peak=0.2 emi_reltol=1e-07 emi_step=1.5n\temi_peak=0.1 emi_reltol=1e-07 emi_step=1.5n\tdb\n' "$figure"
    done

    printf 'table\temi with the bridge fed from the VDD pin, %s mismatch samples at tt\n' "$samples"
    printf 'run\temi_bridge_mismatch\ttt\t%s\n' "$logs/emi_bridge_mismatch.tt.log"
    printf 'samples\temi_bridge_mismatch\t%s\n' "$logs/mismatch"

    printf 'table\twake at ss over the input step\n'
    printf 'run\twake\tss\t%s\n' "$logs/wake.ss.log"

    printf 'table\tloop with and without C1 and the lead capacitor across R2\n'
    while read -r name state reason; do
        if [[ $state == made ]]; then
            for corner in "${corners[@]}"; do
                printf 'run\tloop_%s\t%s\t%s\n' "$name" "$corner" "$logs/loop_$name.$corner.log"
            done
        else
            printf 'missing\tloop_%s\t%s\n' "$name" "$reason"
        fi
    done <"$logs/variants.txt"
} >"$manifest"

status=0
write_table "$manifest" "Limit cases" "make limit-cases" $((SECONDS - start)) build/limit_cases.md || status=$?
exit "$status"
