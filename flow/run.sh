#!/usr/bin/env bash
# Stock ORFS flow of pf_seq on sky130hd, then its final timing and route figures.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work" ]; then
    echo "usage: flow/run.sh WORK_DIR, or set SIGNOFF_DIR" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
case "$work/" in
    "$(cd "$FLOW_HOME" && pwd)"/*) echo "run.sh: $work is inside FLOW_HOME" >&2; exit 2 ;;
esac

results=$work/results/sky130hd/pf_seq/base
reports=$work/reports/sky130hd/pf_seq/base
logs=$work/logs/sky130hd/pf_seq/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx_rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

fail() {
    echo "run.sh: $1" >&2
    [ -n "${2:-}" ] && [ -f "$2" ] && tail -n 20 "$2" >&2
    exit 1
}

# Flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
cd "$work"
TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish >"$work/flow.log" 2>&1 \
    || fail "the flow failed, see $work/flow.log" "$work/flow.log"
for file in "$results/6_final.odb" "$results/6_final.gds"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# Timing, one corner per session
for corner in slow fast; do
    if [ "$corner" = slow ]; then
        lib=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib rc=max
    else
        lib=$kit_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min
    fi
    rm -f "$work/timing_$corner.txt"
    SEQ_CORNER=$corner SEQ_LIB=$lib SEQ_RCX=$rcx_rules.$rc.calibre \
    SEQ_RESULTS=$results SEQ_SPEF=$work/final_$corner.spef \
    SEQ_SDC_FILE=$root/flow/pf_seq.sdc SEQ_FIGURES=$work/timing_$corner.txt \
        openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
        >"$work/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed" "$work/timing_$corner.log"
    [ -s "$work/timing_$corner.txt" ] || fail "no figures from the $corner corner"
done

# Route and antenna reports
# The DRC report is empty when routing is clean, so its count is checked
# against the last count in the route log, which must be present.
drc_report=$reports/5_route_drc.rpt
antenna_report=$reports/drt_antennas.log
route_log=$logs/5_2_route.log
for file in "$drc_report" "$antenna_report" "$route_log"; do
    [ -f "$file" ] || fail "missing report $file"
done
drc_count=$(grep -c '^ *violation type:' "$drc_report" || true)
drc_logged=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9][0-9]*\)\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$drc_logged" ] || fail "no violation count in $route_log"
[ "$drc_count" -eq "$drc_logged" ] \
    || fail "$drc_report lists $drc_count violations, the route log $drc_logged"
antenna_nets=$(sed -n 's/.*ANT-0002\] Found \([0-9][0-9]*\) net violations\..*/\1/p' "$route_log" | tail -n 1)
antenna_pins=$(sed -n 's/.*ANT-0001\] Found \([0-9][0-9]*\) pin violations\..*/\1/p' "$route_log" | tail -n 1)
[ -n "$antenna_nets" ] && [ -n "$antenna_pins" ] || fail "no antenna count in $route_log"
if [ "$antenna_pins" -gt 0 ] && [ ! -s "$antenna_report" ]; then
    fail "$route_log counts $antenna_pins antenna violations, $antenna_report is empty"
fi

# Figures
awk -v drc="$drc_count" -v antenna="$antenna_pins" '
    $1 == "setup" || $1 == "hold" {
        if (!($1 in worst) || $2 < worst[$1]) worst[$1] = $2
        seen[$1]++
    }
    END {
        if (seen["setup"] != 2 || seen["hold"] != 2) exit 1
        printf "setup_slack_ns = %.4f\n", worst["setup"]
        printf "hold_slack_ns = %.4f\n", worst["hold"]
        printf "violations = %d\n", drc + antenna
    }' "$work/timing_slow.txt" "$work/timing_fast.txt" \
    || fail "unreadable timing figures in $work/timing_*.txt"
