#!/usr/bin/env bash
# logic_bench.sh: the sequencer's logic bench (signoff bench "logic", no corner).
# Compiles rtl/seq.sv with its self-checking bench (with the model's loop, model/lagoon_params.sv and
# model/lagoon_loop.sv, as its delta-sigma stream) and its reset test in Icarus (build/logic/), runs
# both, and prints the figures
#   failures = N          failed checks of tests/logic/seq_tb.sv
#   unknown_outputs = N   output bits x or z after reset in tests/logic/seq_reset_tb.sv
# Exits non-zero on a compile error, a simulator error, or a figure missing from a bench's output.
# It also compiles build/seq.vvp, the file that benches/seq_cosim.inc co-simulates in ngspice.
# RTL=path replaces rtl/seq.sv (fault runs); OUT=folder replaces build/logic.
set -euo pipefail
cd "$(dirname "$0")/.."

rtl=${RTL:-rtl/seq.sv}
out=${OUT:-build/logic}
mkdir -p "$out"

run_bench() {  # name figure [more sources, before the RTL]
    local name=$1 figure=$2 log="$out/$1.log" value
    shift 2
    iverilog -g2012 -s "$name" -o "$out/$name.vvp" "$@" "$rtl" "tests/logic/$name.sv"
    vvp -n "$out/$name.vvp" > "$log"
    grep -E '^(FAIL|  )' "$log" | sed 's/^/# /' | head -40 || true
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -1)
    if [[ -z $value ]]; then
        echo "logic_bench: $name printed no $figure (see $log)" >&2
        exit 1
    fi
    echo "$figure = $value"
}

if [[ -z ${RTL:-} ]]; then
    iverilog -g2012 -o build/seq.vvp rtl/seq.sv
fi

run_bench seq_tb failures model/lagoon_params.sv model/lagoon_loop.sv
run_bench seq_reset_tb unknown_outputs
