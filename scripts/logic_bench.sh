#!/usr/bin/env bash
# The logic bench: the self-checking bench around the model and the reset test, both in
# Icarus. Usage: logic_bench.sh OUT [RTL]; RTL defaults to rtl/code_logic.sv, and
# LOGIC_RESET_ARGS passes plusargs to the reset test (the unit tests run a subset).
set -euo pipefail
out=${1:?usage: logic_bench.sh OUT [RTL]}
rtl=${2:-rtl/code_logic.sv}
seed=${LOGIC_SEED:-1}
mkdir -p "$out"

# BUILD
iverilog -g2012 -o "$out/logic_tb.vvp" model/kohl_sink_model.sv "$rtl" bench/logic/logic_tb.sv
iverilog -g2012 -o "$out/reset_tb.vvp" "$rtl" bench/logic/reset_tb.sv 2>"$out/reset_tb.build.log"

# PARAMETERS
# Equal units, so code x LSB is exact; a tau of 0.5 ns settles within half a period.
{
    echo "v_ref 2.0"
    echo "fs_low 1.6e-3"
    echo "fs_high 6.4e-3"
    echo "gout_low 1e-7"
    echo "gout_high 4e-7"
    echo "tau 0.5e-9"
    for unit in $(seq 0 62); do
        echo "unit_low_$unit 25.4e-6"
        echo "unit_high_$unit 101.6e-6"
    done
} >"$out/logic.params"

# RUNS
vvp -n "$out/logic_tb.vvp" +params="$out/logic.params" +seed="$seed" | tee "$out/logic_tb.log"
vvp -n "$out/reset_tb.vvp" ${LOGIC_RESET_ARGS:-} | tee "$out/reset_tb.log"

for figure in "failures:$out/logic_tb.log" "unknown_outputs:$out/reset_tb.log"; do
    grep -Eq "^${figure%%:*} = [0-9]+$" "${figure#*:}" || { echo "no ${figure%%:*} in ${figure#*:}"; exit 1; }
done
