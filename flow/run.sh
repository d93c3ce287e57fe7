#!/usr/bin/env bash
# ctrl through the stock ORFS flow on sky130hd, then timing at the slow and fast corners
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work"/{logs,objects,reports,results,runtime}
mkdir -m 700 "$work/runtime"
export XDG_RUNTIME_DIR=$work/runtime

results=$work/results/sky130hd/ctrl/base
reports=$work/reports/sky130hd/ctrl/base
logs=$work/logs/sky130hd/ctrl/base
cell_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# synthesis to the final report, with parasitics extracted from the route.
# The flow's own make lvs fails as installed, so it is not run here.
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/ctrl.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; fail "ORFS stopped, see $work/flow.log"; }

for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "no $results/$file"
done

# one corner at a time
for corner in slow fast; do
    case $corner in
        slow) liberty=$cell_lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) liberty=$cell_lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    rm -f "$work/slack_$corner.txt"
    STA_LIBERTY=$liberty STA_RESULTS=$results STA_SDC=$root/flow/ctrl.sdc STA_OUT=$work/slack_$corner.txt \
        openroad -no_init -threads 1 -exit flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || fail "STA at $corner stopped, see $work/sta_$corner.log"
    for check in setup hold; do
        slack=$(awk -v check=$check '$1 == check { print $2 }' "$work/slack_$corner.txt")
        [[ $slack =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at $corner in $work/sta_$corner.log"
        echo "${check}_slack_${corner}_ns = $slack"
    done
done

# violations of the final detailed route, counted in the report and checked against the step's metrics
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || fail "no $drc"
violations=$(grep -c '^ *violation type' "$drc" || true)
metric=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no violation count in $logs/5_2_route.json"
[[ $metric =~ ^[0-9]+$ ]] || fail "violation count '$metric' in $logs/5_2_route.json"
[ "$violations" -eq "$metric" ] || fail "$drc lists $violations violations, the route's metrics $metric"
echo "route_violations = $violations"

# the reset test on the routed netlist, which the whole-filter benches never simulate
SIGNOFF_DIR=$work/reset bash benches/reset.sh routed="$results/6_final.v" | sed 's/^unknown_outputs/routed_unknown_outputs/' \
    || fail "the reset test of the routed netlist failed, see $work/reset"
