# Bias start-up that did not start

The first start-up of basq_bias sensed the core with a PMOS on the mirror gate, held its sense node low with a latch-gated NMOS, and kicked the core by a fairly strong NMOS between the PMOS and NMOS gate lines. On the supply ramp the sense node was pulled up through the sense PMOS while the NOR that gates the hold was still low, so the kick never fired and the core stayed at zero current. After PD release the kick fired but the hold beat the sense device, so the kick stayed on and shorted the two gate lines into a false operating point of 0.93 uA per output (bias_start, typical).

We turned the sense around. The sense node X is now held high by a weak PMOS (two L=8 devices in series) and pulled low by two NMOS copies of the core's NMOS gate, so only real core current can end the kick. The hold was first gated by the inverse of X, so that the start-up drew no static current once the core ran. That left a stable zero-current state at slow_cold, and the hold is now always on (note "Bias generator stuck off at slow_cold"), at about 1.06 uA at ff, 1.98 V and 85 C. X has a MIM capacitor to VDD and its inverse one to VSS, so X follows a supply ramp. PD presets X high and the NOR with PD keeps the kick off in power-down. The kick now pulls both the mirror gate PG and the cascode gate PC towards VSS through weak L=2 devices, because a kick into the NMOS gate alone left the cascodes off with PC near VDD and the core crawled up over several microseconds.

With the change, bias_start gives 0.88 us from the ramp and 0.22 us from PD release at typical, and all three corners and four crossings settle within 1.06 us.

## Drawn sheet

In build/redraw, `netgen -batch lvs "old/basq_bias.spice basq_bias" "new/basq_bias.spice basq_bias" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl lvs_basq_bias.out` (Netgen 1.5.321) compares the netlist of commit 397b917 with that of the hand-drawn sheet of basq_bias and ends with "Final result: Circuits match uniquely.", with no property errors. On both netlists, `signoff sim benches/design/bias.toml bias_start --corner typical` (schematic) prints start_us=0.88386, pd_us=0.21891 and iout_ua=5.093.
