# Transmission gate charge per turn-off

The first basq_tg (NMOS W=1 L=0.35, PMOS W=2 L=0.35, half-size dummies, opened through basq_drv_slow) left -0.14 to -0.76 mV on a 200 fF node, against a target of 0.03 mV. We tried the ideas below on a scratch copy of the tg_charge bench with the switch written out inline, at 0.85, 1.10 and 1.35 V and at typical, fast_hot and slow_cold. The figure is the worst node error over the nine cases.

| variant | edge | worst error |
|---|---|---|
| first cut, half dummies on both sides | slow (2 to 3 ns) | 0.76 mV |
| no dummies | slow | 9.7 mV |
| no node-side dummies, half size | slow, and with two and four times weaker pull-downs | 4.9 to 5.9 mV |
| quarter-size node-side dummies | slow | 6.3 mV |
| first cut | fast (0.1 to 0.2 ns) | 0.43 mV |
| first cut, NMOS dummy 0.6 or PMOS dummy 0.4 of main | fast | 1.1 and 2.6 mV |
| NMOS W=0.84, PMOS W=1.6 L=0.5 in two fingers, half dummies | fast | 0.22 mV |
| the same, PMOS dummies trimmed to 0.494 of main | fast | 0.12 mV |
| PMOS only, W=1.6 in two fingers, half dummy | fast | 0.22 mV |
| NMOS W=0.84, PMOS W=1 L=0.5, one finger, PMOS dummies 0.51 | fast | 0.10 mV |

Two findings shaped the cell. A slow turn-off does not help with a 200 fF node: even with a pull-down four times weaker the switch stays in the regime where the channel charge splits between its two sides, so the node-side dummies, which form their channel only after the switch is open, overcompensate. With fast edges the split is close to half and half, and the half-size dummies cancel it at every level, which leaves an error almost flat over the span. The second finding is that a dummy in another width bin than its main device does not cancel in proportion. The PMOS dummy of 0.5 um sits in a different bin from the 1 um main device, so we trim its width on this bench instead of trusting the ratio. Two-finger main devices would put both in the same bin, but they give the A and B sides different junctions, and the share switches need both sides equal.

The cell became NMOS W=0.84 L=0.35, PMOS W=1 L=0.5, NMOS dummies W=0.42 and PMOS dummies W=0.51 on both sides, opened through basq_drv. The tg_charge bench gave at most 0.093 mV at typical, 0.103 mV at fast_hot and 0.108 mV at slow_cold (1.10 V). The residue changed sign between corners, so trimming further moved one corner at the cost of another.

Today each main device is two fingers of the dummies' unit (NMOS W=0.42 L=0.35, PMOS W=0.42 L=0.5), so a dummy is exactly half of it in the same bin (see the note on reference levels lifted with slow transistors at 1.98 V and -40 C). tg_charge gives at most 0.025 mV at typical, 0.094 mV at slow_cold and 0.182 mV at fast_hot, where it is -0.17 to -0.18 mV at every level. The same gate through basq_drv_slow gives up to 0.29 mV.

For 0.03 mV per event with this switch the unit capacitor would have to be about 0.7 pF instead of 200 fF.

## Drawn sheet

In build/redraw, `netgen -batch lvs "old/basq_tg.spice basq_tg" "new/basq_tg.spice basq_tg" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_tg.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_tg and ends with "Final result: Circuits match uniquely.", with no property errors. On both netlists, `signoff sim benches/design/bias.toml tg_charge --corner typical` (schematic) prints err_max_mv=0.093 and slow_max_mv=0.204.
