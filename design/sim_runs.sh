# Sourced by crossings.sh and limit_cases.sh from the project's root, after they set NAME.

# TOOLS AND FILES
require() {
    local tool file
    for tool in signoff python3 git; do
        command -v "$tool" >/dev/null || { echo "$NAME: $tool is not on PATH" >&2; exit 1; }
    done
    for file in "$@"; do
        [[ -f $file ]] || { echo "$NAME: $file is missing" >&2; exit 1; }
    done
}

# One signoff sim call on CONFIG, its output in LOG and its exit status in LOG.rc
sim_logged() {
    local config=$1 log=$2 status=0
    shift 2
    signoff sim "$config" "$@" -j 1 >"$log" 2>&1 || status=$?
    echo "$status" >"$log.rc"
    echo "$NAME: $* exited $status"
}

# TABLE from a manifest, into OUT and on the terminal; non-zero if a run failed, printed no figure or missed a row
write_table() {
    local manifest=$1 title=$2 command=$3 seconds=$4 out=$5 status=0
    python3 design/sim_table.py "$manifest" --title "$title" --command "$command" --seconds "$seconds" \
        >"$out" || status=$?
    cat "$out"
    if (( status != 0 )); then
        echo "$NAME: a run failed, printed no figure or missed a row ($out)" >&2
    fi
    return "$status"
}
