#!/usr/bin/env bash
# sim_progress.sh OUT: prints each new line of the top bench's progress.txt while `make sim` runs (benches/top.py
# appends a line of how far its transient has gone at least every 30 s; signoff prints a bench's output only at
# its end). make sim starts it beside `signoff sim ... --out OUT` and stops it when signoff returns.
set -u
out=${1:?usage: sim_progress.sh OUT}
f="$out/spec/top/tt/progress.txt"
n=0
while sleep 10; do
    [[ -f $f ]] || continue
    total=$(wc -l < "$f")
    if (( total > n )); then
        sed -n "$((n + 1)),${total}p" "$f"
        n=$total
    fi
done
