#!/usr/bin/env bash
# probe.sh: a 10-cycle run of each transient bench at tt with its wall time (DR-9), outside CI.
# Each deck is copied into build/probe/ with its .tran stop time cut to 10 clock cycles (40 us after the
# start), and run through `signoff sim` from a scratch configuration there; the figures of such a short run
# mean nothing (their measures may fail), only the time is read. Prints one line a bench:
#   BENCH  SECONDS_FOR_10_CYCLES  FULL_RUN_CYCLES  ESTIMATED_FULL_RUN_MINUTES
# Exits non-zero if ngspice could not start a run at all (no run folder or no log).
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/probe
rm -rf "$out"; mkdir -p "$out"
# bench deck full-run cycles (4 us each)
benches=("top benches/top.sp 241" "int1_cm benches/int1_cm.sp 51" "trim benches/trim.sp 149"
         "input benches/input.sp 45" "comp_tb benches/comp_tb.sp 10" "clkgen_tb benches/clkgen_tb.sp 3")
{
    sed -n '/^include/p; /^\[\[cell\]\]/,/^$/p' signoff/lagoon.toml | sed '/^\[\[bench\]\]/,$d'
} > "$out/probe.toml"
python3 - "$out/probe.toml" <<'PY'
import re, sys
s = open("signoff/lagoon.toml").read()
cells = "".join(m.group(0) for m in re.finditer(r'\[\[cell\]\]\nname = "[^"]+"\n(schematic = \[[^\]]*\]\n)?', s))
open(sys.argv[1], "w").write('include = "signoff/lagoon.limits.toml"\n' + cells)
PY
for entry in "${benches[@]}"; do
    read -r name deck cycles <<<"$entry"
    sed -E 's/^\.tran[[:space:]]+([^[:space:]]+)[[:space:]]+[^[:space:]]+/.tran \1 40u/; s/^(tran[[:space:]]+[^[:space:]]+)[[:space:]]+[^[:space:]]+/\1 40u/' \
        "$deck" > "$out/$name.sp"
    sed -i "s#^\.include benches/#.include $PWD/benches/#; s#^\.include circuits/#.include $PWD/circuits/#" "$out/$name.sp"
    printf '[[bench]]\nname = "probe_%s"\ndeck = "%s/%s.sp"\n' "$name" "$out" "$name" >> "$out/probe.toml"
done
for entry in "${benches[@]}"; do
    read -r name deck cycles <<<"$entry"
    t0=$(date +%s.%N)
    signoff sim "$out/probe.toml" "probe_$name" --corner tt > "$out/$name.log" 2>&1 || true
    t1=$(date +%s.%N)
    if ! ls build/signoff/probe.sim.probe_"$name"/spec/probe_"$name"/tt/run.log >/dev/null 2>&1; then
        echo "probe: $name did not start (see $out/$name.log)" >&2; exit 1
    fi
    python3 -c "import sys; s=float(sys.argv[1])-float(sys.argv[2]); c=int(sys.argv[3]); print(f'{sys.argv[4]:10s} {s:7.1f} s  {c:4d} cycles  ~{s*c/10/60:5.1f} min')" "$t1" "$t0" "$cycles" "$name"
done
