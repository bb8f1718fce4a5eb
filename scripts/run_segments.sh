#!/usr/bin/env bash
# Runs the segments of a whole-circuit sweep side by side and counts the code errors
# of all their samples together.
#
# Usage: run_segments.sh BENCH_PREFIX [STATIC_DECK], run by signoff as a command bench,
# which sets SIGNOFF_HEADER (models and corner), SIGNOFF_NETLIST (the leaf blocks) and
# SIGNOFF_DIR. Each of the four decks BENCH_PREFIX_{low,high}_{up,down}.sp runs in a
# folder of its own under SIGNOFF_DIR. STATIC_DECK, the same sweep on the static core,
# runs beside them, and the largest per-code difference between the two is printed.
set -euo pipefail
prefix=$1
static=${2:-}
root=$(pwd)
segments=(low_up low_down high_up high_down)
decks=()
for segment in "${segments[@]}"; do
    [ -f "${prefix}_$segment.sp" ] || { echo "run_segments: segment deck ${prefix}_$segment.sp is missing"; exit 1; }
    decks+=("${prefix}_$segment.sp")
done
: "${SIGNOFF_DIR:?run_segments: SIGNOFF_DIR is not set}"

# Writes DECK's run.sp in FOLDER, with the models, the leaf blocks and any further
# includes after its title line, and starts ngspice on it in the background.
pids=()
start_run() {
    local deck=$1 folder=$2
    shift 2
    {
        head -n 1 "$deck"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        for include in "$@"; do
            echo ".include $include"
        done
        tail -n +2 "$deck" | sed "s|\$ROOT|$root|g"
    } > "$folder/run.sp"
    (cd "$folder" && exec ngspice -b run.sp > run.log 2>&1) &
    pids+=($!)
}

# DECKS
# The leaf blocks come first, so that ngspice keeps signoff's definitions of them. The
# co-simulation follows, in a copy that names the compiled logic by a link in the run
# folder: ngspice lowers the case of a path in sim_args, and an unparsed d_cosim model
# runs silently with no ports.
for deck in "${decks[@]}"; do
    folder="$SIGNOFF_DIR/$(basename "$deck" .sp)"
    mkdir -p "$folder"
    ln -sf "$root/build/cosim/code_logic.vvp" "$folder/code_logic.vvp"
    sed 's|\$ROOT/build/cosim/code_logic.vvp|./code_logic.vvp|' spice/logic_cosim.spice > "$folder/logic_cosim.spice"
    grep -q 'sim_args=\["./code_logic.vvp"\]' "$folder/logic_cosim.spice" || { echo "run_segments: no d_cosim model in spice/logic_cosim.spice"; exit 1; }
    start_run "$deck" "$folder" "$folder/logic_cosim.spice"
done

# STATIC CORE
if [ -n "$static" ]; then
    folder="$SIGNOFF_DIR/$(basename "$static" .sp)"
    mkdir -p "$folder"
    start_run "$static" "$folder"
    decks+=("$static")
fi

# RESULTS
status=0
for index in "${!pids[@]}"; do
    name=$(basename "${decks[$index]}" .sp)
    if ! wait "${pids[$index]}"; then
        echo "run_segments: ngspice failed on $name; see $SIGNOFF_DIR/$name/run.log"
        status=1
    elif grep -q -E "Timestep too small|simulation\(s\) aborted|^Error|failed!|mismatched XSPICE" "$SIGNOFF_DIR/$name/run.log"; then
        echo "run_segments: $name reported an error:"
        grep -m 3 -E "Timestep too small|simulation\(s\) aborted|^Error|failed!|mismatched XSPICE" "$SIGNOFF_DIR/$name/run.log"
        status=1
    fi
done
[ "$status" -eq 0 ] || exit 1
for segment in "${segments[@]}"; do
    cat "$SIGNOFF_DIR/$(basename "$prefix")_$segment/samples.txt"
done > "$SIGNOFF_DIR/samples.txt"
tclsh scripts/code_errors.tcl "$SIGNOFF_DIR/samples.txt" sweep
if [ -n "$static" ]; then
    for segment in "${segments[@]}"; do
        cat "$SIGNOFF_DIR/$(basename "$prefix")_$segment/samples_pin.txt"
    done > "$SIGNOFF_DIR/samples_pin.txt"
    folder="$SIGNOFF_DIR/$(basename "$static" .sp)"
    tclsh scripts/static_difference.tcl "$SIGNOFF_DIR/samples_pin.txt" "$folder/static_low.txt" "$folder/static_high.txt"
fi
