#!/usr/bin/env bash
# flow.sh: the sequencer rtl/seq.sv through the kit's stock OpenROAD flow (signoff bench "flow",
# no corner). flow/config.mk (sky130hd, CORNERS = slow fast), flow/seq.sdc (250 kHz, 5 % derate).
# Builds in build/flow, then times the routed design with the flow's extracted parasitics (6_final.spef,
# the platform's one RC set), one Liberty corner a run (ss 1.60 V 100 C, ff 1.95 V -40 C, as
# 'signoff help closing' advises), and prints
#   violations = N        routing DRC errors + antenna nets + max slew/capacitance violations
#   setup_slack_ns = X    worst setup (and recovery) slack of both corners
#   hold_slack_ns = X     worst hold (and removal) slack of both corners
# Exits non-zero when the flow fails or a figure can't be read: no figure is ever printed as a default.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
base=$work/results/sky130hd/seq/base
logs=$work/logs/sky130hd/seq/base
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
fail() { echo "flow.sh: $*" >&2; exit 1; }
mkdir -p "$work"

# A fresh run each time, so that no figure comes from an earlier one. TMPDIR: Yosys's abc needs one it can write.
export FLOW_ROOT=$root WORK_HOME=$work TMPDIR=/tmp
rm -rf "$work"/{logs,objects,reports,results} "$work"/sta_*.log
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > "$work/make.log" 2>&1; then
    tail -20 "$work/make.log" | sed 's/^/# /'
    fail "the flow failed, see $work/make.log"
fi

# One corner a run: its Liberty, the SDC (derates included), the extracted parasitics. The period is
# printed so that a slack of the timer's "no path" (1e30) can't pass as a figure.
cat > "$work/sta_corner.tcl" <<'EOF'
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
puts "sta_period [get_property [get_clocks clk] period]"
puts "sta_setup [sta::worst_slack -max]"
puts "sta_hold [sta::worst_slack -min]"
puts "sta_slew [sta::max_slew_violation_count]"
puts "sta_cap [sta::max_capacitance_violation_count]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
EOF

value() {  # key log: the number on the log's one line "key NUMBER", or fail
    awk -v k="$1" '$1 == k {n++; v = $2} END {
        if (n != 1 || v !~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/) exit 1; print v}' "$2" \
        || fail "no single number for $1 in $2"
}

export STA_ODB=$base/6_final.odb STA_SDC=$root/flow/seq.sdc STA_SPEF=$base/6_final.spef
setups=() holds=() sta_viol=0
for corner in ss_100C_1v60 ff_n40C_1v95; do
    log=$work/sta_$corner.log
    STA_LIB=$libs/sky130_fd_sc_hd__$corner.lib openroad -no_init -exit "$work/sta_corner.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    ! grep -q '^\[ERROR\|^Error' "$log" || fail "errors in $log"
    period=$(value sta_period "$log"); s=$(value sta_setup "$log"); h=$(value sta_hold "$log")
    slew=$(value sta_slew "$log"); cap=$(value sta_cap "$log")
    awk -v p="$period" -v s="$s" -v h="$h" 'BEGIN {exit !(p > 0 && s < p && -s < p && h < p && -h < p)}' \
        || fail "slack beyond a cycle at $corner (setup $s, hold $h, period $period): no path was timed"
    echo "# $corner: setup slack $s ns, hold slack $h ns, max slew violations $slew, max capacitance $cap"
    setups+=("$s") holds+=("$h") sta_viol=$((sta_viol + slew + cap))
done

metric() {  # name: the last value of a metric in the flow's route logs (5_1_grt, 5_2_route, 5_3_fillcell)
    python3 - "$1" "$logs" <<'EOF'
import json, pathlib, sys
name, folder = sys.argv[1], pathlib.Path(sys.argv[2])
found = [json.loads(path.read_text())[name] for path in sorted(folder.glob("5_*.json"))
         if name in json.loads(path.read_text())]
if not found or not isinstance(found[-1], (int, float)) or found[-1] != int(found[-1]) or found[-1] < 0:
    sys.exit(f"flow.sh: no count {name} in {folder} (found {found})")
print(int(found[-1]))
EOF
}
drc=$(metric detailedroute__route__drc_errors)
antenna=$(metric detailedroute__antenna__violating__nets)
echo "# route DRC errors $drc, antenna nets $antenna, slew/cap violations $sta_viol"
echo "violations = $((drc + antenna + sta_viol))"
echo "setup_slack_ns = $(printf '%s\n' "${setups[@]}" | sort -g | head -1)"
echo "hold_slack_ns = $(printf '%s\n' "${holds[@]}" | sort -g | head -1)"
