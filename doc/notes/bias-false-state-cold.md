# Bias generator stuck off at slow_cold

**Seen:** `convert` at slow_cold gave code 255 for every input and threshold errors of
-714 LSB: every buffer output sat near 0 V. Its operating point had failed gmin and source
stepping, and the transient operating point that ngspice fell back to had the bias core at
2.5 pA. The sense node X sat at 0.76 V, its inverse XB at 1.11 V, and the kick was off.

**Cause:** X was pulled up by two L=8 PMOS in series whose gates were on XB, so the pull-up
turned itself off when X fell. With the core off, X had only leakage on both sides. At ss and
-40 C the two leakages balanced with X low enough to keep the kick off, and the zero-current
state was stable: a transient of basq_bias alone, started in that state, still gave 2.5 pA
after 10 us. The `bias_start` bench did not find it, because its supply ramp couples X high
through its MIM capacitor. A slow supply ramp on a chip would not.

**Fix:** the gates of the two pull-up PMOS go to VSS. The pull-up is always on, and only core
current in the two sense copies can hold X low. It draws about 1.06 uA at ff, 1.98 V and 85 C
while the core runs, and nothing in power-down, where the core's NMOS gate line is held low.
Started in the stuck state, basq_bias alone now reaches 3.52 uA per output at slow_cold
(4.27 uA at typical, 4.83 uA at fast_hot) with X at 3 to 10 mV (transients of the cell with
one consumer diode, schematic).
