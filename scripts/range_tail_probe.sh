#!/usr/bin/env bash
# Reference and bias levels after the range change at the start of the high-range down
# segment of a dac_sweep run: the first 4 us of that segment's deck again, with the
# reference pin, its mirror gate, VBN, VCAS and the LED current printed at fixed times.
#
# Usage: range_tail_probe.sh SWEEP_FOLDER OUT_FILE, where SWEEP_FOLDER is the dac_sweep
# run folder of one corner (it holds dac_sweep_high_down/run.sp) and OUT_FILE gets the
# table. The code 63 load of the high range is applied at 0.235 us; the segment's first
# sample is taken at 2.195 us.
set -euo pipefail
sweep=$1
out=$2
segment="$sweep/dac_sweep_high_down"
[ -f "$segment/run.sp" ] || { echo "range_tail_probe: $segment/run.sp is missing"; exit 1; }
spice_dir=$(cd "$sweep/../../../spice" && pwd)
[ -f "$spice_dir/.spiceinit" ] || { echo "range_tail_probe: no .spiceinit in $spice_dir"; exit 1; }

times=(0.3 0.5 0.8 1.0 1.5 2.0 2.195 3.5)
nodes=(iref xdut.xcore.xanalog.xbias.vbp xdut.xcore.xanalog.vbn xdut.xcore.xanalog.vcas)

# The segment's deck up to its tran line, then a 4 us run and one measurement a node
# and a time.
{
    sed -n '/^tran /q;p' "$segment/run.sp"
    echo "tran 1n 4u 0 10n"
    for index in "${!nodes[@]}"; do
        for time in "${times[@]}"; do
            echo "meas tran n${index}_$(echo "$time" | tr '.' 'p') find v(${nodes[$index]}) at=${time}u"
        done
    done
    for time in "${times[@]}"; do
        echo "meas tran led_$(echo "$time" | tr '.' 'p') find i(v.xled.vdiode) at=${time}u"
    done
    echo ".endc"
    echo ".end"
} > "$segment/probe.sp"
(cd "$segment" && SPICE_USERINIT_DIR="$spice_dir" ngspice -b probe.sp > probe.log 2>&1) || { echo "range_tail_probe: ngspice failed; see $segment/probe.log"; exit 1; }
if grep -q -E "Timestep too small|simulation\(s\) aborted|failed!" "$segment/probe.log"; then
    echo "range_tail_probe: the probe run reported an error; see $segment/probe.log"
    exit 1
fi

# TABLE
# One row a time; a missing measurement fails.
value() {
    local line
    line=$(grep -E "^$1 *= " "$segment/probe.log" | head -n 1) || true
    [ -n "$line" ] || { echo "range_tail_probe: $1 is missing from $segment/probe.log" >&2; exit 1; }
    echo "${line#*=}" | awk '{print $1}'
}
{
    echo "# Levels after the range change of the high-range down segment (code 63 high"
    echo "# applied at 0.235 us, first sample at 2.195 us). Written by scripts/range_tail_probe.sh"
    echo "# from $sweep. The segment steps down one code every 0.3 us from 2.2 us,"
    echo "# so led_ma at 3.5 us is that of code 58; the other columns barely move with code."
    echo "# time_us iref_v vbp_v vbn_v vcas_v led_ma"
    for time in "${times[@]}"; do
        tag=$(echo "$time" | tr '.' 'p')
        row="$time"
        for index in "${!nodes[@]}"; do
            row="$row $(value "n${index}_$tag")"
        done
        led=$(value "led_$tag")
        row="$row $(awk -v x="$led" 'BEGIN {printf "%.5f", 1e3 * x}')"
        echo "$row"
    done
} > "$out"
cat "$out"
