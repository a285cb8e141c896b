#!/usr/bin/env bash
# caber_control through the stock OpenROAD flow on sky130hd, then slack at each corner and area.
set -euo pipefail
project=$(cd "$(dirname "$0")/.." && pwd)
work="$project/build/flow"
rm -rf "$work"
mkdir -p "$work"

export FLOW_PROJECT="$project"
export WORK_HOME="$work"
export TMPDIR=/tmp
# signoff runs this as one job with OMP_NUM_THREADS=1, under which nproc gives 1, and the detailed
# router on one thread held the end of CI for 15 minutes; four threads share the machine instead
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
  NUM_CORES="${NUM_CORES:-4}" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

results="$work/results/sky130hd/caber_control/base"
logs="$work/logs/sky130hd/caber_control/base"
violations=$(grep -h "Number of violations" "$logs"/5_2_route.log | tail -1 | grep -oE "[0-9]+" | tail -1)
[ -n "$violations" ] || { echo "no violation count in the route log"; exit 1; }
echo "route_violations = $violations"

# signoff's own corners are slow and fast, each read alone, with the SDC's 5 % derate
for corner in ss_n40C_1v60 ff_n40C_1v95; do
  SLACK_CORNER=$corner openroad -exit -no_init "$project/flow/slack.tcl" > "$work/slack_$corner.log" 2>&1 \
    || { tail -20 "$work/slack_$corner.log"; exit 1; }
done
worst() {
  grep -h "^$1 " "$work"/slack_*.log | awk 'NR == 1 || $2 < low { low = $2 } END { if (NR != 2) exit 1; print low }'
}
setup=$(worst corner_setup_ns) || { echo "a corner gave no setup slack"; exit 1; }
hold=$(worst corner_hold_ns) || { echo "a corner gave no hold slack"; exit 1; }
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

# standard cell area of the finished block, from the final report
area=$(grep -h -A3 "finish report_design_area" "$logs"/6_report.log | grep -oE "Design area [0-9.]+" | grep -oE "[0-9.]+$" | tail -1)
[ -n "$area" ] || { echo "no design area in the final report"; exit 1; }
echo "area_um2 = $area"
