#!/usr/bin/env bash
# basq_ctrl through the stock flow, then its slack at the slow and fast corners
set -euo pipefail
root=$(pwd)
work=$root/build/flow
mkdir -p "$work"
export BASQ_ROOT=$root TMPDIR=/tmp
flow=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-4}")

"${flow[@]}" > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; exit 1; }

results=$work/results/sky130hd/basq_ctrl/base
reports=$work/reports/sky130hd/basq_ctrl/base
worst=""
violations=0
for corner in slow fast; do
  case $corner in
    slow) lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  out=$work/report_$corner.log
  RESULTS_DIR=$results REPORTS_DIR=$reports CORNER_LIB=$lib openroad -no_init -exit flow/report.tcl > "$out" 2>&1 || { tail -20 "$out"; exit 1; }
  grep -E '^(setup_slack|hold_slack|route_violations|antenna_violations) = ' "$out" | sed "s/^/# $corner /"
  for figure in setup_slack hold_slack; do
    value=$(sed -n "s/^$figure = //p" "$out")
    [ -n "$value" ] || { echo "ctrl_flow: no $figure at $corner" >&2; exit 1; }
    worst=$(python3 -c "print(min(float('$value'), float('${worst:-1e9}')))")
  done
  for figure in route_violations antenna_violations; do
    value=$(sed -n "s/^$figure = //p" "$out")
    [ -n "$value" ] || { echo "ctrl_flow: no $figure" >&2; exit 1; }
    [ "$corner" = slow ] && violations=$((violations + value))
  done
done

echo "violations = $violations"
echo "worst_slack_ns = $worst"
