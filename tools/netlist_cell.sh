#!/usr/bin/env bash
# Netlist one xschem leaf cell as a .subckt: netlist_cell.sh cells/NAME.sch OUTDIR
set -euo pipefail
sch=$1
out=$2
mkdir -p "$out" "${HOME:-/tmp}/.xschem"

# xschem exits 1 with no netlist when HOME has no .xschem, and parallel starts need the memory undo
xschem --rcfile "$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc" -n -s -q -x \
  --tcl 'set top_is_subckt 1; set undo_type memory' -o "$out" "$sch" >/dev/null
name=$(basename "$sch" .sch)
grep -q "^\.subckt $name " "$out/$name.spice" || { echo "netlist_cell: no .subckt $name in $out/$name.spice" >&2; exit 1; }
