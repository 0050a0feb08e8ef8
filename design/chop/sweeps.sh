#!/usr/bin/env bash
# Runs every deck of this folder at its corners, two ngspice runs at a time, and prints the figures.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
python=${PYTHON:-python3}
export OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1
make -s -C "$root" corners

# one run: KIND DECK CORNER [param=value ...]
run() {
  local kind=$1 deck=$2 corner=$3
  shift 3
  local folder
  folder=$("$here/run.sh" "$deck" "$corner" "$@") || { echo "sweeps.sh: $deck $corner $* failed" >&2; return 1; }
  "$python" "$here/chop_figures.py" "$kind" "$folder" | sed "s|^|$corner $(basename "$folder"): |"
}

lane_one() {
  local failed=0
  run ron ron tt || failed=1
  run ron ron ss || failed=1
  run ron ron ff || failed=1
  run drive drive tt || failed=1
  run drive drive tt vid=50m || failed=1
  run release drive tt pdhigh=1 release=10u tstop=14u || failed=1
  run ac ac tt || failed=1
  run ac ac ss || failed=1
  run ac ac ff || failed=1
  return $failed
}

lane_two() {
  local failed=0
  run drive drive ss || failed=1
  run drive drive ss vid=50m || failed=1
  run drive drive ff || failed=1
  run release drive ss pdhigh=1 release=10u tstop=14u || failed=1
  run static static ff || failed=1
  run static static ff pdhigh=1 || failed=1
  run static static tt || failed=1
  run static static tt pdhigh=1 || failed=1
  return $failed
}

mkdir -p "$root/build/chop_cells"
lane_one > "$root/build/chop_cells/lane_one.txt" 2>&1 & first=$!
lane_two > "$root/build/chop_cells/lane_two.txt" 2>&1 & second=$!
status=0
wait $first || status=1
wait $second || status=1
cat "$root/build/chop_cells/lane_one.txt" "$root/build/chop_cells/lane_two.txt"
exit $status
