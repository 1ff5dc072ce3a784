#!/usr/bin/env bash
# Controller bench or reset test in Icarus: run_logic.sh tb|reset
set -euo pipefail
case ${1:-} in
  tb) bench=benches/ctrl/basq_ctrl_tb.sv ;;
  reset) bench=benches/ctrl/basq_ctrl_reset_tb.sv ;;
  *) echo "usage: run_logic.sh tb|reset" >&2; exit 2 ;;
esac

work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/sim.vvp" "$bench" rtl/basq_ctrl.sv rtl/basq_clkgate.sv
vvp -n "$work/sim.vvp" | tee "$work/sim.log"

# a bench that stops early prints no figure, and so fails
grep -Eq '^(failures|unknown_outputs) = [0-9]+$' "$work/sim.log"
