# Driver edges and device count

The first basq_drv output stage (NMOS W=1, PMOS W=2) gave 0.06 to 0.11 ns edges into three basq_tg gates (drv_edges, all three corners), faster than the 0.3 to 1 ns that the switches are designed for. We halved the output devices to W=0.42 and W=0.84.

The driver then had ten devices, with a pass gate in the OUT path to match the extra inverter of the OUTB path. We cut it to six. OUT comes from two inverters and OUTB from one inverter straight from IN. OUTB's pull-down is lengthened to L=0.3 so that it does not run ahead of OUT's rise. The edges into three basq_tg gates are now 0.09 to 0.16 ns. OUT and OUTB cross at 0.56 and 0.84 V at typical, 0.79 and 0.83 V at fast_hot, and 0.33 and 0.82 V at slow_cold, where the rising crossing is still low. The tg_charge figures through this driver are in the note on transmission gate charge.

## Drawn sheets

In build/redraw, `netgen -batch lvs "old/basq_drv.spice basq_drv" "new/basq_drv.spice basq_drv" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_drv.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_drv and ends with "Final result: Circuits match uniquely.", with no property errors.

In build/redraw, `netgen -batch lvs "old/basq_drv_slow.spice basq_drv_slow" "new/basq_drv_slow.spice basq_drv_slow" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_drv_slow.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_drv_slow and ends with "Final result: Circuits match uniquely.", with no property errors. drv_edges runs both drivers, and `signoff sim benches/design/bias.toml drv_edges --corner typical` (schematic) prints the same figures on the old and the new netlists, among them out_rise_ns=0.11837, outb_fall_ns=0.13346, cross_rise_v=0.55816 and cross_fall_v=0.84263.
