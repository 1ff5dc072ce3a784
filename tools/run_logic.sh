#!/usr/bin/env bash
# Controller bench or reset test in Icarus: run_logic.sh tb|reset
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

case ${1:-} in
  tb)
    # the bench runs around the model, noise-free with the nominal offsets of typical
    params=${BASQ_MODEL_PARAMS:-tests/cases/model_params_typical.txt}
    test -f "$params" || { echo "run_logic.sh: no model parameters $params" >&2; exit 1; }
    iverilog -g2012 -Wall -Wno-timescale -s basq_ctrl_tb -o "$work/sim.vvp" \
      benches/ctrl/basq_ctrl_tb.sv model/basq_model.sv rtl/basq_ctrl.sv rtl/basq_clkgate.sv
    vvp -n "$work/sim.vvp" +params="$params" +noise=0 +mismatch_seed=0 | tee "$work/sim.log"
    ;;
  reset)
    iverilog -g2012 -Wall -Wno-timescale -o "$work/sim.vvp" benches/ctrl/basq_ctrl_reset_tb.sv rtl/basq_ctrl.sv rtl/basq_clkgate.sv
    vvp -n "$work/sim.vvp" | tee "$work/sim.log"
    ;;
  *) echo "usage: run_logic.sh tb|reset" >&2; exit 2 ;;
esac

# a bench that stops early prints no figure, and so fails
grep -Eq '^(failures|unknown_outputs) = [0-9]+$' "$work/sim.log"
