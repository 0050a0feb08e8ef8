#!/usr/bin/env bash
set -euo pipefail

config=design/mechanism.toml
variants=(baseline quiet_driver ideal_tail out_capacitor)
corners=(tt ss ff)
folder=build/mechanism
logs=$folder/logs

cd "$(dirname "$0")/.."
NAME=mechanism
source design/sim_runs.sh
require "$config" design/mechanism/variants.py design/mechanism/table.py design/mechanism/ripple.py model/netlist.py \
    design/mechanism/tail.sp benches/emi.sp \
    cells/ncff_opamp.spice cells/ncff_opamp_b7.spice cells/leeshift.spice

rm -rf "$folder"
mkdir -p "$logs"
start=$SECONDS

# VARIANTS from the cells as they are now
PYTHONPATH=. python3 design/mechanism/variants.py baseline quiet_driver out_capacitor | tee "$logs/variants.txt"
signoff validate "$config" >/dev/null

# One emi run of VARIANT at CORNER, logged under LABEL, and the ripple on OUT and V1 from its waveform
emi() {
    local variant=$1 corner=$2 label=$3 status=0
    sim_logged "$config" "$logs/emi.$label.$corner.log" emi --corner "$corner" --schematic \
        -D variant="$variant" --out "build/signoff/mechanism.$variant"
    PYTHONPATH=. python3 design/mechanism/ripple.py "build/signoff/mechanism.$variant/spec/emi/$corner" \
        >"$logs/ripple.$label.$corner.txt" 2>&1 || status=$?
    echo "$status" >"$logs/ripple.$label.$corner.txt.rc"
}

# IDEAL TAIL
# The tail current changes with the corner, so each corner has a variant folder of its own.
ideal_tail() {
    local corner=$1 log=$logs/tail.$corner.log currents
    sim_logged "$config" "$log" tail --corner "$corner" --schematic -D variant=baseline \
        --out build/signoff/mechanism.tail
    currents=$(sed -n "s/^tail $corner: tail_a1=\([^,]*\), tail_a2=\([^,]*\)$/\1,\2/p" "$log")
    if [[ $(<"$log.rc") != 0 || -z $currents ]] ||
        ! PYTHONPATH=. python3 design/mechanism/variants.py ideal_tail --corner "$corner" --tail "$currents" \
            >>"$logs/variants.txt" 2>"$logs/ideal_tail.$corner.log"; then
        echo "no ideal tail at $corner: XM5's current was not measured or the variant was not written" \
            >>"$logs/ideal_tail.$corner.log"
        cp "$logs/ideal_tail.$corner.log" "$logs/emi.ideal_tail.$corner.log"
        echo 1 >"$logs/emi.ideal_tail.$corner.log.rc"
        echo "$NAME: ideal_tail at $corner not run" >&2
        return 0
    fi
    emi "ideal_tail.$corner" "$corner" ideal_tail
}

# RUNS
# A variant's corners share one run folder, which signoff empties on each call, so they run in turn.
# Two lanes of one ngspice run each keep to two cores.
lane_driver() {
    local variant corner
    for variant in baseline quiet_driver; do
        for corner in "${corners[@]}"; do
            emi "$variant" "$corner" "$variant"
        done
    done
}

lane_tail() {
    local corner
    for corner in "${corners[@]}"; do
        ideal_tail "$corner"
    done
    for corner in "${corners[@]}"; do
        emi out_capacitor "$corner" out_capacitor
    done
}

lane_driver &
lane_tail &
wait

# TABLE
manifest=$logs/manifest.tsv
{
    for variant in "${variants[@]}"; do
        for corner in "${corners[@]}"; do
            printf 'emi\t%s\t%s\t%s\t%s\n' "$variant" "$corner" "$logs/emi.$variant.$corner.log" \
                "$logs/ripple.$variant.$corner.txt"
        done
    done
    for corner in "${corners[@]}"; do
        printf 'tail\tbaseline\t%s\t%s\t-\n' "$corner" "$logs/tail.$corner.log"
    done
} >"$manifest"

status=0
python3 design/mechanism/table.py "$manifest" --command "make mechanism" --seconds $((SECONDS - start)) \
    >build/mechanism.md || status=$?
cat build/mechanism.md
if (( status != 0 )); then
    echo "$NAME: a run failed or printed no figure (build/mechanism.md)" >&2
fi
exit "$status"
