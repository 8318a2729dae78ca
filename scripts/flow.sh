#!/usr/bin/env bash
# flow.sh: the sequencer rtl/seq.sv through the kit's stock OpenROAD flow (signoff bench "flow",
# no corner). flow/config.mk (sky130hd, CORNERS = slow fast), flow/seq.sdc (250 kHz, 5 % derate).
# Builds in build/flow, then times the routed design with its extracted parasitics, one Liberty
# corner a run (ss 1.60 V 100 C, ff 1.95 V -40 C, as 'signoff help closing' advises), and prints
#   violations = N        routing DRC errors + antenna nets + max slew/capacitance violations
#   setup_slack_ns = X    worst setup (and recovery) slack of both corners
#   hold_slack_ns = X     worst hold (and removal) slack of both corners
# Exits non-zero when the flow fails or a figure can't be read.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
base=$work/results/sky130hd/seq/base
logs=$work/logs/sky130hd/seq/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$work"

export FLOW_ROOT=$root WORK_HOME=$work TMPDIR=/tmp
rm -rf "$work"/{logs,objects,reports,results}
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$work/make.log" 2>&1; then
    tail -20 "$work/make.log" | sed 's/^/# /'
    echo "flow.sh: the flow failed, see $work/make.log" >&2
    exit 1
fi

# One corner a run: its Liberty, the SDC (derates included), the extracted parasitics.
cat > "$work/sta_corner.tcl" <<'EOF'
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
puts "sta_setup [sta::worst_slack -max]"
puts "sta_hold [sta::worst_slack -min]"
puts "sta_slew [sta::max_slew_violation_count]"
puts "sta_cap [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
EOF

export STA_ODB=$base/6_final.odb STA_SDC=$root/flow/seq.sdc \
       STA_SPEF=$base/6_final.spef
setup="" hold="" sta_viol=0
for corner in ss_100C_1v60 ff_n40C_1v95; do
    log=$work/sta_$corner.log
    STA_LIB=$libs/sky130_fd_sc_hd__$corner.lib openroad -no_init -exit "$work/sta_corner.tcl" > "$log" 2>&1
    s=$(awk '/^sta_setup /{print $2}' "$log"); h=$(awk '/^sta_hold /{print $2}' "$log")
    v=$(awk '/^sta_(slew|cap) /{n += $2} END {print n + 0}' "$log")
    if [[ -z $s || -z $h ]] || grep -q '^\[ERROR' "$log"; then
        echo "flow.sh: no slack from $log" >&2
        exit 1
    fi
    echo "# $corner: setup slack $s ns, hold slack $h ns, slew/cap violations $v"
    setup=$(python3 -c "print(min(x for x in map(float, '$setup $s'.split())))")
    hold=$(python3 -c "print(min(x for x in map(float, '$hold $h'.split())))")
    sta_viol=$((sta_viol + v))
done

metric() {  # name: the last value of a metric in the flow's route logs
    python3 - "$1" "$logs" <<'EOF'
import json, pathlib, sys
name, folder = sys.argv[1], pathlib.Path(sys.argv[2])
found = [json.loads(path.read_text())[name] for path in sorted(folder.glob("5_*.json"))
         if name in json.loads(path.read_text())]
if not found:
    sys.exit(f"flow.sh: no metric {name} in {folder}")
print(int(found[-1]))
EOF
}
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)
echo "# route DRC errors $drc, antenna nets $antenna, slew/cap violations $sta_viol"
echo "violations = $((drc + antenna + sta_viol))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
