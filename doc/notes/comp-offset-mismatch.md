# Comparator offset over mismatch above its budget

**Seen:** the design bench `comp_offset` with 20 mismatch samples at typical (seed 1) gave a residual
offset after auto-zero of 0.48 to 0.51 mV rms at 0.85, 1.10 and 1.35 V with the first input pair
(W = 2 um, L = 0.25 um), against the 0.3 mV rms that the design review allows (row R9). The row is
still open.

**Cause:** output offset storage leaves the StrongARM's own offset divided by the preamplifier's gain
(about 5 to 6 with the capacitive division of CA against the latch input), plus the mismatch of the
charge that MRA and MRB leave on LA and LB. The runs below point at the first term, made worse by
the preamplifier's own offset. The pair that the gate-charge budget allows (W = 1 um, L = 0.15 um) has
a preamplifier offset of about 13 mV rms, so the stored output offset is 70 to 80 mV rms (DA - DB was
-75 mV in one traced sample). Many samples then decide well away from the pair's balance point, where
the gain of a pair in weak inversion has already fallen. More load resistance for more gain made this
worse, not better. A larger latch pair helps, but it slows the decision at slow_cold.

**Attempts:** all at typical with seed 1, schematic. The first five ran a copy of
`benches/design/comp.toml` on variant netlists under build/comp/ with the bench as it was (strobe 31 ns
after AZ, GN switched four gate delays after AZ); the others run the bench in the converter's frame
(see the auto-zero note).

| netlist | samples | residual, rms over 0.85 / 1.10 / 1.35 V | decision at slow_cold |
|---|---|---|---|
| pair W = 1, L = 0.15 | 10 | 0.55 / 0.53 / 0.55 mV | |
| and latch pair W = 32 um (16 fingers) | 10 | 0.47 / 0.47 / 0.49 mV | |
| and MNA, MNB, MPA, MPB W = 4 um | 10 | 0.44 / 0.44 / 0.46 mV | |
| the same, strobe 156 ns later | 10 | 0.41 / 0.40 / 0.40 mV | |
| latch pair W = 32 um, RA and RB L = 92 um (0.45 V drop) | 10 | 0.57 / 0.68 / 0.82 mV | |
| drawn cell before the latch change: pair W = 1, L = 0.15, latch pair W = 16 um | 20 | sigma 0.58 / 0.56 / 0.56 mV | 6.3 ns |
| the same, first 10 samples | 10 | 0.51 / 0.49 / 0.49 mV | |
| latch pair W = 32 um, MLT W = 4 um | 10 | 0.43 / 0.43 / 0.42 mV | 8.5 ns |
| and MNA, MNB, MPA, MPB W = 4 um | 10 | 0.41 / 0.40 / 0.39 mV | 9.8 ns |

**Now:** the drawn cell has the latch pair at W = 32 um with MLT at W = 4 um, which keeps 1.5 ns of
margin on the 10 ns decision time at slow_cold. With 20 samples it gives 0.46, 0.45 and 0.46 mV rms (sigma 0.47, 0.46, 0.47 mV)
(`signoff sim benches/design/comp.toml comp_offset --corner typical --samples 20 --seed 1`, schematic),
against 0.56 to 0.58 mV sigma for the same 20 samples with the W = 16 um latch pair.
The larger regeneration devices would give about 0.03 mV more, with 0.2 ns of margin left.

**Next:** the pair cannot grow without breaking the gate-charge budget, so the gain must come from
elsewhere. A second stage with its own output storage between the preamplifier and the latch would give
a gain of 25 to 35 at about 10 uA more per comparator, within the 75 uA that the power budget gives each
comparator (15 uA today). A common-mode feedback load in place of RA and RB would let the output swing
without reaching the cascodes' limit.
