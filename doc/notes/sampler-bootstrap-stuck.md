# Sampler bootstrap stuck half-on at slow_cold with a high input

**Seen:** `convert` at slow_cold (ss, 1.62 V, -40 C), once the bias started, gave codes 53 LSB
wrong: the sampler did not move VS in the frames whose input was 1.228 V and 1.345 V, so each
of those frames converted the input of the frame before. A transient of the same run with the
sampler's nodes saved showed the boost stopping 10 ns into the track phase, with the gate G at
1.71 V, the capacitor top CT at 2.39 V, its bottom CB at 1.01 V and the gate P of MT2 at 1.52 V,
and all four held there for the whole 437 ns of tracking.

**Cause:** P is pulled down to CB by MNP1, whose gate is at VDD, and by MNP2, whose gate is G.
MPC pulls P up to CT while G is low, to turn MT2 off at the end of tracking. As CB rises toward a
high VIN, the two NMOS lose their gate drive (0.61 V and 0.70 V, with the body effect of a
source 1 V above VSS), while MPC, with G still 0.68 V below CT, keeps a little drive. P rose,
MT2 almost turned off, G stopped short of CT, and that state held itself. The design bench
`sampler_track`, whose control lines come from ideal sources through 300 Ohm, won the same
race at slow_cold and tracked 1.35 V; the converter's real drivers lost it.

**Fix:** MPP, a minimum PMOS from P to CB with its gate on TRB (low while tracking) and its body on
the switched well NW. Its gate drive grows as VIN rises, where the NMOS lose theirs, so P follows
CB at any VIN. In hold its gate is at VDD with P at VDD, so it is off. The same converter run then
tracked every frame: 20 ns into tracking G was within 0.06 V of CT, and at the end of tracking
VS was within 0.04 mV of VIN in all six frames. The sampler's design benches barely moved: pedestal
-0.18 to -0.56 mV (was -0.19 to -0.58 mV), droop at most 0.009 mV, power-down leakage 0.2 uA at
fast_hot. The well's largest forward bias, at slow_cold, rose from 0.26 V to 0.43 V, where a
junction at -40 C conducts nothing that matters.

Runs: `signoff sim signoff/basq.toml convert --corner slow_cold` with the sampler's nodes saved
(schematic), `signoff sim benches/design/comp.toml sampler_track sampler_droop sampler_stress
sampler_pd --corner typical,slow_cold,fast_hot` before and after (schematic).
