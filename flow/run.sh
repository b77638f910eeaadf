#!/bin/bash
# Logic flow bench
set -uo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
say() { echo "flow: $*" >&2; }
fail() { say "$*"; exit 1; }

# Check the tools and inputs
RUN=${SIGNOFF_DIR:-}
[ -n "$RUN" ] || fail "SIGNOFF_DIR is not set; run this through signoff sim signoff/jesspinedll.toml flow"
[ -d "$RUN" ] || fail "the run folder $RUN does not exist"
FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "the OpenROAD flow is missing under FLOW_HOME ($FLOW_HOME)"
for tool in openroad yosys make python3; do
    command -v "$tool" > /dev/null || fail "$tool is not on the PATH"
done
for file in flow/config.mk flow/constraint.sdc flow/report.tcl rtl/dll_ctrl.sv rtl/dll_regs.sv \
            rtl/dll_cdc.sv rtl/dll_logic.sv; do
    [ -f "$ROOT/$file" ] || fail "$file is missing"
done

WORK=$RUN/orfs
ORFS=(make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" PROJECT_ROOT="$ROOT" WORK_HOME="$WORK"
      NUM_CORES=2)
RESULTS=$WORK/results/asap7/dll_logic/base
REPORTS=$WORK/reports/asap7/dll_logic/base
LOGS=$WORK/logs/asap7/dll_logic/base
rm -rf "$WORK"
mkdir -p "$WORK"

# Run the stock flow to a routed layout
# The flow's own make lvs fails as installed, so it is never run and nothing here depends on it.
say "synthesis to detailed route in $WORK"
start=$(date +%s)
"${ORFS[@]}" finish > "$RUN/flow.log" 2>&1 || fail "the flow stopped; see $RUN/flow.log"
say "flow done in $(( $(date +%s) - start )) s"
for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$LOGS/5_2_route.log" "$LOGS/6_report.json"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done
[ -f "$REPORTS/5_route_drc.rpt" ] || fail "the routing DRC report is missing"

# Count the routing DRC left by the last iteration
route_drc=$(awk '/Number of violations =/ { count = $NF } END { sub(/\.$/, "", count); print count }' "$LOGS/5_2_route.log")
[[ $route_drc =~ ^[0-9]+$ ]] || fail "the detailed router's violation count could not be read from $LOGS/5_2_route.log"
listed=$(grep -c "violation type" "$REPORTS/5_route_drc.rpt")
lines=$(grep -c . "$REPORTS/5_route_drc.rpt")
if [ "$listed" -ne "$route_drc" ] || { [ "$route_drc" -eq 0 ] && [ "$lines" -ne 0 ]; }; then
    fail "the routing DRC report ($listed listed, $lines lines) disagrees with the router's count ($route_drc)"
fi

# Time each corner with only its own libraries loaded
for corner in slow fast; do
    key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libs=$("${ORFS[@]}" -s "print-$key" 2> /dev/null | sed -n "s/^$key: //p")
    [ -n "$libs" ] || fail "the flow gives no $key"
    CORNER_NAME=$corner LIBS="$libs" RESULTS="$RESULTS" ROOT="$ROOT" REPORT_DIR="$RUN" \
        openroad -no_init -exit "$ROOT/flow/report.tcl" > "$RUN/sta_$corner.log" 2>&1 ||
        fail "timing at $corner failed; see $RUN/sta_$corner.log"
done

# Read one line of each key from a corner's log
read_key() {
    local log=$RUN/sta_$1.log count value
    count=$(grep -c "^$2 " "$log")
    [ "$count" -eq 1 ] || fail "$2 appears $count times in $log"
    value=$(awk -v key="$2" '$1 == key { print $2 }' "$log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "$2 in $log reads '$value'"
    echo "$value"
}
slow=$(read_key slow worst_slack_ps) || exit 1
fast=$(read_key fast worst_slack_ps) || exit 1
antenna_slow=$(read_key slow antenna_violations) || exit 1
antenna_fast=$(read_key fast antenna_violations) || exit 1
[ "$antenna_slow" -eq "$antenna_fast" ] || fail "the antenna counts of the two sessions differ ($antenna_slow, $antenna_fast)"
for corner in slow fast; do
    setup=$(read_key $corner setup_slack_ps) || exit 1
    hold=$(read_key $corner hold_slack_ps) || exit 1
    say "$corner: setup $setup ps, hold $hold ps"
done

# Log area, cells and utilisation of the routed block
python3 - "$LOGS/6_report.json" >&2 <<'EOF' || fail "the flow's final metrics could not be read"
import json, sys
metrics = json.load(open(sys.argv[1]))
area = metrics["finish__design__instance__area__stdcell"]
cells = metrics["finish__design__instance__count__stdcell"]
taps = metrics["finish__design__instance__count__class:tap_cell"]
core = metrics["finish__design__core__area"]
utilisation = metrics["finish__design__instance__utilization"]
print(f"flow: {cells} cells ({taps} tap cells among them, fillers aside) of {area:.1f} um2 "
      f"in a core of {core:.1f} um2, utilisation {100 * utilisation:.1f}%")
EOF

say "routing DRC $route_drc, antenna $antenna_slow"
echo "violations = $(( route_drc + antenna_slow ))"
echo "slack_slow_ps = $slow"
echo "slack_fast_ps = $fast"
say "cpu (user, system) of the script, then of its tools:"
times >&2
