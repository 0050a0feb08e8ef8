#!/usr/bin/env bash
# The model bench on the project as it is and on a copy with the lead_cap_across_r3 fault planted.
set -euo pipefail

patch_file=tests/faults/lead_cap_across_r3.patch
corners=(tt ss ff)
logs=build/fault_model
copy=build/fault_model/copy

cd "$(dirname "$0")/.."
root=$PWD
NAME=fault-model
source design/sim_runs.sh
require signoff/leeshift.toml "$patch_file" build/gds/{ncff_opamp,ncff_opamp_b7,rnet,bias,out_hold}.gds
for tool in patch rsync; do
    command -v "$tool" >/dev/null || { echo "$NAME: $tool is not on PATH" >&2; exit 1; }
done
rm -rf "$logs"
mkdir -p "$copy"
start=$SECONDS

# PATCHED COPY of the working tree
# Its layout is built after the patch, because the slip is in rnet's layout script as well as its schematic.
# Files not yet committed are copied too, and files deleted but not yet committed are left out.
git ls-files -z --cached --others --exclude-standard | rsync -a --from0 --files-from=- --ignore-missing-args ./ "$copy"/
(cd "$copy" && patch -s -p1 <"$root/$patch_file" && make -s layout)

# RUNS, the project and its copy side by side
status=0
for corner in "${corners[@]}"; do
    sim_logged signoff/leeshift.toml "$logs/project.$corner.log" model --corner "$corner" \
        --out "build/signoff/fault_model.project" &
    (cd "$copy" && sim_logged signoff/leeshift.toml "$root/$logs/fault.$corner.log" model --corner "$corner" \
        --out "build/signoff/fault_model.fault") &
    wait
    # A row that the fault makes the model miss is a finding, not a failed run: the table shows it.
    [[ $(cat "$logs/project.$corner.log.rc") == 0 ]] || status=1
done

# TABLE
{
    echo "# Model bench with and without the lead_cap_across_r3 fault"
    echo
    echo "\`make fault-model\` at $(git rev-parse --short HEAD), $(date -u +%F), in $((SECONDS - start)) s. Every block extracted."
    echo
    echo "| Corner | Netlist | model (uV) | transistors (uV) | agreement (dB) | signoff sim |"
    echo "|---|---|---|---|---|---|"
    for corner in "${corners[@]}"; do
        for which in project fault; do
            python3 - "$logs/$which.$corner.log" "$corner" "$which" <<'PY' || status=1
import re, sys
text = open(sys.argv[1]).read()
code = open(sys.argv[1] + ".rc").read().strip()
verdict = "row met" if code == "0" else f"exit {code}, row missed"
figures = dict(re.findall(r"\b(model_mv|transistor_mv|agreement_db)=([-+0-9.eE]+)", text))
if len(figures) != 3:
    print(f"| {sys.argv[2]} | {sys.argv[3]} | run failed, see {sys.argv[1]} | | | exit {code} |")
    sys.exit(1)
print(f"| {sys.argv[2]} | {sys.argv[3]} | {1e3 * float(figures['model_mv']):.3f} | "
      f"{1e3 * float(figures['transistor_mv']):.3f} | {float(figures['agreement_db']):.2f} | {verdict} |")
PY
        done
    done
} >"$logs/table.md"
cat "$logs/table.md"
exit "$status"
