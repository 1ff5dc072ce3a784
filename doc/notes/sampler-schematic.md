# basq_sampler: the drawn sheet

The signal row runs across the middle of the sheet: VIN enters on the left, passes the two
series switches MS1 and MS2 and reaches the hold capacitor and the VS port on the right. The
middle node MID is pulled to VDD in hold by MM, with MMP above it for power-down. The gates of
MS1 and MS2 share one wire G, which comes up from the bootstrap network.

The track and hold control is drawn along the top: the NAND T1 that makes TRB, the delay
inverters D1 and D2 with their loads CD1 and CD2, and the NAND D3 that makes MMG for MM. The
bootstrap network stands apart at the bottom: the NOR T2 that makes TR on the left, then the
bootstrap capacitor CBS0 with its charging switch MCT above and its bottom switches MCB and MT1,
the switched well (MW1, MW2, CNW), the cross-coupled MPC and MT2, the three devices that hold
P on the capacitor bottom (MNP1, MNP2, MPP), and the gate pull-down MGD under its cascode MGC
with MGP. G leaves the network through CG to the switches.

The hold capacitor is a regular array of ten units, CH0 to CH9, copied by hand in a row between
the VS line and a VSS rail. Labels are used for the supplies, the well NW, the control lines
that cross from the top row to the bootstrap network (TRB, TR, DL2) and for G and CT inside the
network where a wire would cross the cross-coupled pair. Every node that the design benches
probe keeps its name by a label.

## Check against the generated sheet

Before any change, the drawn sheet was compared with the sheet that the schematic writer had
produced (commit 397b917):

```
git show HEAD:cells/basq_sampler.sch > build/comp/old/basq_sampler.sch
tools/netlist_cell.sh build/comp/old/basq_sampler.sch build/comp/old
tools/netlist_cell.sh build/comp/new/basq_sampler.sch build/comp/new
netgen -batch lvs "old/basq_sampler.spice basq_sampler" "new/basq_sampler.spice basq_sampler" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl sampler_lvs.txt
```

Netgen 1.5.321 reported "Circuits match uniquely", equivalent pin lists and no property
errors, and the two netlists hold the same instance lines with the same net names. The writer's
script for this cell was then removed. The dummy MSD came afterwards and is described in the note on the sampler pedestal.
