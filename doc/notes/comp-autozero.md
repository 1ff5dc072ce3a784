# basq_comp auto-zero

We use output offset storage. The preamplifier gates connect straight to the comparator inputs, and the two
200 fF capacitors CA and CB sit between the preamplifier outputs and the StrongARM inputs LA and LB. In the
sample phase (AZ high) LA and LB are both tied to the bias diode node IBIAS, so each capacitor stores its
preamplifier output against one common level. When AZ falls, LA and LB float and follow the change of the
preamplifier outputs, so the preamplifier offset times its gain cancels. Input offset storage was not used
because its series capacitors would have to be switched against the floating hold node, which costs far more
charge from VS than the 0.4 fC that a comparator may take.

## What the preamplifier sees during auto-zero

The INP gate (M1) is wired to VS and never switched. The reference-side gate GN is connected to INP through a
transmission gate during auto-zero and to INN through a second one afterwards. Both gates therefore sit at VS
while the offset is stored, so:

- the stored correction is taken at the common mode at which the comparator later decides, since a decision
  that matters has INN close to VS. The three comparators all store at the sampled input, whatever their
  reference is doing in the sample phase;
- the reference buffers carry no comparator load but a switch's off capacitance during auto-zero, and the
  switch to INN closes only after the switch to VS has opened (break before make), so VS and a buffer output
  are never joined;
- the gate charge of M1 at a decision close to the trip point is the charge it held during auto-zero, so the
  comparator takes almost nothing from VS at the decisions that count.

The switch to INN closes about four gate delays after AZ falls (A2 to A4 and the NOR), and opens at once when
AZ rises. The VS-side gate uses a low-Vt NMOS and a standard PMOS. The standard PMOS keeps the off leakage
between VS and INN small at fast_hot with 1.62 V, where its gate is only 0.27 V above a node at 1.35 V.
Half-size dummies on INP take back most of its channel charge.

## Residual offset

What auto-zero leaves is the StrongARM offset divided by the preamplifier gain (about 6 including the
capacitive division of CA against the latch input), and the mismatch of the charge that the two reset switches
leave on LA and LB. The latch input pair is therefore a large low-Vt pair (W = 16 um, L = 0.5 um). Its
common mode is the bias diode voltage, which tracks the threshold over the corners and keeps the pair in
moderate inversion, so the latch is fast at slow_cold and its offset stays low at typical.
