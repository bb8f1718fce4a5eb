#!/usr/bin/env bash
# Runs the stock OpenROAD flow on code_logic from synthesis to its final stage and prints
# the routed block's figures.
#
# Usage: flow/run.sh [FOLDER], FOLDER defaulting to build/flow. NUM_CORES (default 1) is
# passed to the flow.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-build/flow}
: "${FLOW_HOME:?run.sh: FLOW_HOME is not set}"
[ -d "$FLOW_HOME" ] || { echo "run.sh: FLOW_HOME $FLOW_HOME is not a folder" >&2; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc can hang where TERM is unset and TMPDIR is long, as under signoff.
export TMPDIR=/tmp
# The flow's own make must not take the options of a make that called this script.
unset MAKEFLAGS MFLAGS MAKELEVEL

flow_make() {
    make -C "$out" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
        NUM_CORES="${NUM_CORES:-1}" "$@"
}

fail() {
    [ -f "$2" ] && tail -n 30 "$2" >&2
    echo "run.sh: $1, see $2" >&2
    exit 1
}

flow_variable() {
    flow_make --no-print-directory "print-$1" | sed -n "s|^$1: ||p"
}

# FLOW
# Every run starts from an empty folder, so no stage of an earlier run is taken as made.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
flow_make finish > "$out/flow.log" 2>&1 || fail "the flow failed" "$out/flow.log"

results=$(flow_variable RESULTS_DIR)
logs=$(flow_variable LOG_DIR)
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.json" "$logs/6_report.json"; do
    [ -s "$file" ] || fail "the flow left no $file" "$out/flow.log"
done

# SLACK AT EACH CORNER
for corner in slow fast; do
    libraries=$(flow_variable "${corner^^}_LIB_FILES")
    [ -n "$libraries" ] || fail "the flow gives no ${corner^^}_LIB_FILES" "$out/flow.log"
    FLOW_RESULTS=$results FLOW_LIB=$libraries openroad -no_init -exit "$root/flow/corner_slack.tcl" \
        > "$out/slack_$corner.log" 2>&1 || fail "timing at the $corner corner failed" "$out/slack_$corner.log"
done

# FIGURES
tclsh "$root/scripts/flow_figures.tcl" "$logs/5_2_route.json" "$logs/6_report.json" \
    "$out/slack_slow.log" "$out/slack_fast.log"
