#!/usr/bin/env bash
# run.sh: known-answer tests of the real-number model (model/), run by `make model-test` and `make unit`.
# Icarus runs the benches and the model (build/model-test/); one run of the Verilator build
# (build/model/Vlagoon_model, from `make build`) must match Icarus bit for bit.
# Inputs: tests/cases/model_*.params.
#   1. DR-1: tests/model/dr1_tb.sv passes, and fails with tests/model/old_form.patch applied to a copy
#      of model/lagoon_params.sv (the old form p = 1 - (1 + a)/A, a' = a)
#   2. counts: ideal parameters read 16 / 32 / 48 (64-cycle windows) and 1024 / 2048 / 3072 (4096);
#      design defaults (A = 350) read 1024 A/(1 + A) = 1021.1 either side of 2048 (4096-cycle windows)
#   3. trim sign: off1 = +5 mV puts the shorted 4096 count 2048 x 5 mV / 0.9 V x A/(1 + A) = 11.3 above
#      2048; trim -4 (1.25 mV a step) brings it back to 2048, trim +4 doubles it (22.7)
#   4. garbled or missing parameter files, bad plusargs (unknown, misspelt or empty ones too), and a garbled sequencer (12-bit frames, two
#      windows) end the run non-zero, with the fatal message of the part that refused them
#   5. seeds: the same seed (from the file or +seed) gives the same bitstream, another seed another;
#      Verilator gives Icarus's bits; the tone in the bits (ideal parameters, -6 dBFS) has the amplitude
#      10^(-6/20) = 0.501 of full scale
# Prints PASS or FAIL for each check and "model tests: P passed, F failed"; exits 1 if any failed or
# could not run. OUT=folder replaces build/model-test; VL_MODEL=path the Verilator binary.
set -uo pipefail
cd "$(dirname "$0")/../.."

out=${OUT:-build/model-test}
vl=${VL_MODEL:-build/model/Vlagoon_model}
model_src=(model/lagoon_params.sv model/lagoon_loop.sv rtl/seq.sv model/lagoon_model.sv)
cases=tests/cases
mkdir -p "$out"

pass=0
fail=0
ok()  { echo "PASS $1"; pass=$((pass + 1)); }
bad() { echo "FAIL $1"; fail=$((fail + 1)); }
finish() {
    echo "model tests: $pass passed, $fail failed"
    [[ $fail -eq 0 ]] && exit 0
    exit 1
}

# figure NAME from a log: the last "NAME = number" line
fig() { sed -n "s/^$1 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$2" | tail -1; }

# within VALUE WANT TOL: true if VALUE is a number within WANT +- TOL
within() {
    [[ -n $1 ]] || return 1
    awk -v v="$1" -v w="$2" -v t="$3" 'BEGIN { exit !(v >= w - t && v <= w + t) }'
}

# the model in Icarus: run LOG PLUSARGS...; returns vvp's exit status
run() {
    local log=$1
    shift
    vvp -n "$out/model.vvp" "$@" > "$log" 2>&1
}

# a test-mode run that must print three counts: counts NAME PLUSARGS... sets m s p
counts() {
    local name=$1 log="$out/$1.log"
    shift
    m=""; s=""; p=""
    if ! run "$log" "$@"; then
        bad "$name: the model ended with an error ($log)"
        return 1
    fi
    m=$(fig count_m "$log"); s=$(fig count_s "$log"); p=$(fig count_p "$log")
    if [[ -z $m || -z $s || -z $p ]]; then
        bad "$name: counts missing ($log)"
        return 1
    fi
    return 0
}

# amplitude of bin K in a file of N lines "0"/"1" (levels -1/+1): 2/N |sum y exp(-j 2 pi K n / N)|
tone_amp() {
    awk -v k="$2" 'BEGIN { pi = atan2(0, -1) }
        $0 != "0" && $0 != "1" { bad = 1 }
        { y = 2 * $0 - 1; c += y * cos(2 * pi * k * NR0 / N); s += y * sin(2 * pi * k * NR0 / N); NR0++ }
        END { if (bad || NR0 != N) { print "bad"; exit } printf "%.5f\n", 2 / N * sqrt(c * c + s * s) }' \
        N="$3" "$1"
}

# ---- build (Icarus)
if ! iverilog -g2012 -s lagoon_model -o "$out/model.vvp" "${model_src[@]}" 2> "$out/build.log"; then
    cat "$out/build.log"
    bad "build: iverilog could not compile the model"
    finish
fi
if ! iverilog -g2012 -s dr1_tb -o "$out/dr1.vvp" model/lagoon_params.sv model/lagoon_loop.sv \
        tests/model/dr1_tb.sv 2> "$out/build_dr1.log"; then
    cat "$out/build_dr1.log"
    bad "build: iverilog could not compile tests/model/dr1_tb.sv"
    finish
fi

# ---- 1. DR-1
log="$out/dr1.log"
vvp -n "$out/dr1.vvp" > "$log" 2>&1
grep -E '^(FAIL|first|integ|noise)' "$log" | sed 's/^/  /'
n=$(fig failures "$log")
if [[ $n == 0 ]]; then ok "1 dr1_tb: failures = 0"; else bad "1 dr1_tb: failures = ${n:-missing} ($log)"; fi

mkdir -p "$out/old_form"
if patch -s -o "$out/old_form/lagoon_params.sv" model/lagoon_params.sv tests/model/old_form.patch \
        > "$out/old_form/patch.log" 2>&1 &&
   iverilog -g2012 -s dr1_tb -o "$out/old_form/dr1.vvp" "$out/old_form/lagoon_params.sv" \
        model/lagoon_loop.sv tests/model/dr1_tb.sv > "$out/old_form/build.log" 2>&1; then
    vvp -n "$out/old_form/dr1.vvp" > "$out/old_form/dr1.log" 2>&1
    n=$(fig failures "$out/old_form/dr1.log")
    if [[ -n $n && $n -gt 0 ]]; then
        ok "1 dr1_tb fails with the old form: failures = $n"
    else
        bad "1 dr1_tb with the old form: failures = ${n:-missing}, expected > 0 ($out/old_form/dr1.log)"
    fi
else
    bad "1 the old form could not be applied or compiled ($out/old_form/)"
fi

# ---- 2. counts
if counts ideal64 +params=$cases/model_ideal.params; then
    if [[ "$m $s $p" == "16 32 48" ]]; then ok "2 ideal, 64-cycle windows: $m $s $p"
    else bad "2 ideal, 64-cycle windows: $m $s $p, expected 16 32 48"; fi
fi
if counts ideal4096 +params=$cases/model_ideal.params +win_long=1; then
    if within "$m" 1024 1 && within "$s" 2048 1 && within "$p" 3072 1; then
        ok "2 ideal, 4096-cycle windows: $m $s $p"
    else bad "2 ideal, 4096-cycle windows: $m $s $p, expected 1024 2048 3072 within 1"; fi
fi
if counts design4096 +win_long=1; then
    # 1024 x 350/351 = 1021.08: 1026.9 and 3069.1
    if within "$m" 1026.9 2 && within "$s" 2048 1 && within "$p" 3069.1 2; then
        ok "2 design defaults, 4096-cycle windows: $m $s $p (1026.9 2048 3069.1)"
    else bad "2 design defaults, 4096-cycle windows: $m $s $p, expected 1026.9 2048 3069.1 within 2"; fi
fi

# ---- 3. trim sign (off1 = +5 mV)
if counts off5 +params=$cases/model_off5mv.params +win_long=1; then
    if within "$s" 2059.3 2; then ok "3 off1 +5 mV: shorted count $s (2059.3)"
    else bad "3 off1 +5 mV: shorted count $s, expected 2059.3 within 2"; fi
fi
if counts off5_trim_m4 +params=$cases/model_off5mv.params +win_long=1 +trim=-4; then
    if within "$s" 2048 2; then ok "3 off1 +5 mV, trim -4: shorted count $s (2048)"
    else bad "3 off1 +5 mV, trim -4: shorted count $s, expected 2048 within 2"; fi
fi
if counts off5_trim_p4 +params=$cases/model_off5mv.params +win_long=1 +trim=4; then
    if within "$s" 2070.7 2; then ok "3 off1 +5 mV, trim +4: shorted count $s (2070.7)"
    else bad "3 off1 +5 mV, trim +4: shorted count $s, expected 2070.7 within 2"; fi
fi

# ---- 4. refused inputs: each run must end non-zero with the refusing part's fatal message (Icarus
# prints "FATAL: file:line: message")
refuse() {  # name pattern plusargs...
    local name=$1 pat=$2 log="$out/refuse_$1.log"
    shift 2
    if run "$log" "$@"; then
        bad "4 $name: the model ran ($log)"
    elif ! grep -q "^FATAL: .*$pat" "$log"; then
        bad "4 $name: failed without a fatal message of $pat ($log)"
    else
        ok "4 $name: refused ($(grep -m1 "^FATAL: .*$pat" "$log" | sed 's/^FATAL: [^ ]* //'))"
    fi
}
refuse missing_file  lagoon_params: +params=$cases/model_no_such_file.params
for f in name value row row3 noeq two range dup seed; do
    refuse "bad_$f" lagoon_params: +params=$cases/model_bad_$f.params
done
refuse trim_16       lagoon_model:  +trim=16
refuse trim_text     lagoon_params: +trim=4x
refuse mode          lagoon_model:  +mode=sine
refuse win_long      lagoon_model:  +win_long=2
refuse tone_no_bits  lagoon_model:  +mode=tone +amp_dbfs=-6 +bin=5 +n=4096 +settle=100
refuse tone_bin      lagoon_model:  +mode=tone +amp_dbfs=-6 +bin=2048 +n=4096 +settle=100 +bits=$out/x.txt
# a misspelt or empty plusarg must stop the model, not run at its default (trim 0)
refuse misspelt_trim "lagoon_model: unknown plusarg '+trm=4'" +trm=4
refuse empty_trim    "lagoon_model: plusarg '+trim=' has an empty value" +trim=
refuse bare_trim     "lagoon_model: plusarg '+trim' has no =value" +trim
refuse misspelt_last "lagoon_model: unknown plusarg '+win-long=1'" +params=$cases/model_ideal.params +win-long=1
if [[ ! -x $vl ]]; then
    bad "4 Verilator misspelt plusarg: $vl not built"
elif "$vl" +trm=4 > "$out/refuse_vl_trm.log" 2>&1; then
    bad "4 Verilator misspelt plusarg: the model ran ($out/refuse_vl_trm.log)"
elif ! grep -q "unknown plusarg '+trm=4'" "$out/refuse_vl_trm.log"; then
    bad "4 Verilator misspelt plusarg: failed without the message ($out/refuse_vl_trm.log)"
else
    ok "4 Verilator misspelt plusarg: refused"
fi

# the count decoder of test mode against a garbled sequencer (copies of rtl/seq.sv changed by sed):
# frames of 12 bits, and a test that ends after two windows, must each be fatal
garbled() {  # name sed-expression pattern
    local name=$1 expr=$2 pat=$3 dir="$out/garbled_$1"
    mkdir -p "$dir"
    sed "$expr" rtl/seq.sv > "$dir/seq.sv"
    if cmp -s rtl/seq.sv "$dir/seq.sv"; then
        bad "4 $name: the sed expression no longer changes rtl/seq.sv"
        return
    fi
    if ! iverilog -g2012 -s lagoon_model -o "$dir/model.vvp" model/lagoon_params.sv model/lagoon_loop.sv \
            "$dir/seq.sv" model/lagoon_model.sv > "$dir/build.log" 2>&1; then
        bad "4 $name: the garbled sequencer does not compile ($dir/build.log)"
    elif vvp -n "$dir/model.vvp" > "$dir/run.log" 2>&1; then
        bad "4 $name: the model read the counts ($dir/run.log)"
    elif ! grep -q "^FATAL: .*$pat" "$dir/run.log"; then
        bad "4 $name: failed without the fatal message '$pat' ($dir/run.log)"
    else
        ok "4 $name: refused ($(grep -m1 "^FATAL: .*$pat" "$dir/run.log" | sed 's/^FATAL: [^ ]* //'))"
    fi
}
garbled frame12 "s/left_d = 4'(CW - 1);/left_d = 4'(CW - 2);/" "a frame of 12 bits"
garbled two_counts "s/if (win == 2'd2) begin/if (win == 2'd1) begin/" "2 counts read"

# ---- 5. seeds, Verilator against Icarus, the tone's amplitude
tone=(+mode=tone +amp_dbfs=-6 +bin=5 +n=4096 +settle=100)
run "$out/seed_file.log" "${tone[@]}" +params=$cases/model_noise.params +bits="$out/seed_file.txt"
r1=$?
run "$out/seed_arg.log" "${tone[@]}" +params=$cases/model_noise.params +seed=3 +bits="$out/seed_arg.txt"
r2=$?
run "$out/seed_4.log" "${tone[@]}" +params=$cases/model_noise.params +seed=4 +bits="$out/seed_4.txt"
r3=$?
if [[ $r1 -ne 0 || $r2 -ne 0 || $r3 -ne 0 ]]; then
    bad "5 seed runs ended with an error ($out/seed_*.log)"
elif [[ $(wc -l < "$out/seed_file.txt") -ne 4096 ]]; then
    bad "5 seed run wrote $(wc -l < "$out/seed_file.txt") lines, not 4096"
else
    if cmp -s "$out/seed_file.txt" "$out/seed_arg.txt"; then ok "5 seed 3 (file) = seed 3 (+seed): same bits"
    else bad "5 seed 3 from the file and from +seed give different bits"; fi
    nd=$(paste "$out/seed_file.txt" "$out/seed_4.txt" | awk '$1 != $2' | wc -l)
    if [[ $nd -gt 0 ]]; then ok "5 seed 4 differs from seed 3 in $nd of 4096 bits"
    else bad "5 seeds 3 and 4 give the same bits"; fi
fi
if [[ ! -x $vl ]]; then
    bad "5 Verilator: $vl not built (make build/model/Vlagoon_model)"
elif ! "$vl" "${tone[@]}" +params=$cases/model_noise.params +bits="$out/seed_vl.txt" \
        > "$out/seed_vl.log" 2>&1; then
    bad "5 Verilator: the model ended with an error ($out/seed_vl.log)"
elif cmp -s "$out/seed_file.txt" "$out/seed_vl.txt"; then
    ok "5 Verilator = Icarus: same 4096 bits at seed 3"
else
    bad "5 Verilator and Icarus give different bits at seed 3"
fi
if run "$out/tone_ideal.log" "${tone[@]}" +params=$cases/model_ideal.params +bits="$out/tone_ideal.txt"; then
    a=$(tone_amp "$out/tone_ideal.txt" 5 4096)
    if within "$a" 0.5012 0.005; then ok "5 ideal tone at -6 dBFS: amplitude $a of full scale (0.5012)"
    else bad "5 ideal tone at -6 dBFS: amplitude $a, expected 0.5012 within 0.005"; fi
else
    bad "5 ideal tone run ended with an error ($out/tone_ideal.log)"
fi

finish
