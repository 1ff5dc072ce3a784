# basq_comp: the drawn sheet

The sheet reads from left to right as the signal goes. INP enters on the left and runs straight
to the gate of M1. The GN switches (MGA and MGB to INP, MGC and MGD to INN) sit above that line,
with their half-size dummies on INP and on GN below it. The preamplifier is drawn in two columns
under the VDD rail: the loads RA and RB at the top, CDA and CDB between the outputs, the
cascodes M3 and M4, the pair M1 and M2, and the tail MB2 over MB1. The bias diode MB0 and its
power-down clamp MB3 stand apart at the bottom left and feed MB1 by a wire. The storage
capacitors CA and CB carry DA and DB to the latch inputs LA and LB, with the reset switches
(MRA, MRB) and the power-down switches (MKA, MKB) hanging below each line. The StrongARM latch
is drawn symmetrically around its tail MLT, followed by the two inverters per side and the SR
latch of two NAND gates, with OUT at the right edge. The switch timing (I2 to I6 and the NOR)
is drawn apart at the bottom left.

Wires join every device that connects on the signal path. Labels are used for the supplies,
for the control lines that cross the sheet (AZ, PD, PDB, STROBE, SAMPLEB, A2, A3, EN, ENB,
IBIAS at the reset switches) and for GN at M2, whose switches sit on the far side of M1. Every
internal node that a bench probes (LA, LB) and every node named in the notes keeps its name by
a wire label. The reason for each size is written beside its device.

## Check against the generated sheet

Before any change, the drawn sheet was netted and compared with the sheet that the schematic
writer had produced (commit 397b917):

```
git show HEAD:cells/basq_comp.sch > build/comp/old/basq_comp.sch
tools/netlist_cell.sh build/comp/old/basq_comp.sch build/comp/old
tools/netlist_cell.sh build/comp/new/basq_comp.sch build/comp/new
netgen -batch lvs "old/basq_comp.spice basq_comp" "new/basq_comp.spice basq_comp" \
  $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl comp_lvs.txt
```

Netgen 1.5.321 reported 63 devices and 38 nets in both, "Circuits match uniquely", equivalent
pin lists and no property errors. The two netlists also hold the same instance lines in another
order, with the same net names. The writer's script for this cell was then removed.

The circuit changes that followed (the SAMPLEB input, the GN dummies MGAE and MGBE, the
narrower input pair) are described in the auto-zero and gate-charge notes. Each was checked the
same way against the netlist that the design benches had run (netgen, unique match).
