# Comparator offset over mismatch above its budget

**Seen:** the design bench `comp_offset` with 20 mismatch samples at typical (seed 1) gives a
residual offset after auto-zero of 0.48 to 0.51 mV rms at 0.85, 1.10 and 1.35 V, against the
0.3 mV rms that the design review allows (row R9). Without mismatch the residual is 0.002 to
0.09 mV at the three corners. An earlier preamplifier, before its output capacitors went from
200 fF to about 35 fF for bandwidth (doc/notes/comp-preamp-bandwidth.md), gave about 1.06 mV.

**Cause:** not yet separated by a run. Output offset storage leaves two terms: the StrongARM
latch's own offset divided by the preamplifier's gain, and the mismatch of the charge that the
two auto-zero switches leave on LA and LB when AZ falls, divided by the output capacitors and
referred to the input through the preamplifier's gain. A bench that runs the mismatch with the preamplifier's gain
measured, and again with the latch ideal-matched, would tell the two apart. That bench is not
written yet.

**Fix:** none tried yet. Candidates, in the order they cost least: a longer latch input pair
(less latch offset), larger auto-zero switch dummies or a common-mode-only release of LA and
LB (less charge mismatch), and more preamplifier gain at the same bandwidth. The row stays
open in the design review until `comp_offset` over mismatch is within 0.3 mV rms.

Run: `signoff sim benches/design/comp.toml comp_offset --corner typical --samples 20 --seed 1`
(schematic).
