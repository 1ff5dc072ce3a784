# Source and reference switch

basq_tg_src connects a buffer output to its bus, and VREFP or VREFN to BUS_T or BUS_B. Both of its sides are driven, so its channel charge lands on a driven net and costs no accuracy, and the gate has no dummies. It is sized for the little overdrive that the low-Vt devices have near 0.9 V at slow_cold: the NMOS is W=6 L=0.15 in three fingers and the PMOS W=10 L=0.35 in five.

## Drawn sheet

In build/redraw, `netgen -batch lvs "old/basq_tg_src.spice basq_tg_src" "new/basq_tg_src.spice basq_tg_src" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_tg_src.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_tg_src and ends with "Final result: Circuits match uniquely.", with no property errors.
