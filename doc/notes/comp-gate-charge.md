# basq_comp: gate charge drawn from VS with a distant reference

With the first input pair (W = 4 um, L = 0.5 um) the charge that a comparator took from a floating 2 pF input
changed by 1.9 fC between VS = 0.85 V and VS = 1.35 V when the reference sat at 1.10 V (comp_kick at typical,
schematic). Close to the trip point the change was only 0.06 fC. Far from it, one input device carries the
whole tail current and the other turns off, and the inversion charge of a device in weak inversion is about
I L^2 / (mu Ut), independent of its width. We shortened the pair to L = 0.25 um and narrowed it to W = 2 um,
which cut the far-reference figure to 0.50 to 0.67 fC over the three corners, still above the 0.4 fC budget.

The pair is now W = 1 um, L = 0.15 um. The shorter channel cuts the inversion charge, and the narrower device
halves the overlap capacitance through which the gate feels the tail node, which follows GN by up to 0.5 V
when M1 turns off. With the GN sequence of the auto-zero note, M1 is balanced at the sampling instant, so
`comp_kick` now releases its input at the sampling instant and measures the charge from there through the
first strobe:

| corner | near, 0.85 V | near, 1.35 V | far, 0.85 V | far, 1.35 V | far dependence |
|---|---|---|---|---|---|
| typical | +0.005 fC | +0.018 fC | -0.142 fC | +0.062 fC | 0.204 fC |
| slow_cold | -0.002 fC | +0.018 fC | -0.149 fC | +0.056 fC | 0.205 fC |
| fast_hot | +0.021 fC | +0.018 fC | -0.126 fC | +0.064 fC | 0.190 fC |

Run: `signoff sim benches/design/comp.toml comp_kick --corner typical,slow_cold,fast_hot` (schematic). "Near"
has the reference 1 mV below VS, "far" has it at 1.10 V. The worst case in the converter is an input at
either end of the span in cycle 1, where all three pairs are far from balance in the same direction: about
3 x 0.15 fC on 2 pF, or 0.11 LSB.

A wider pair (W = 2 um, L = 0.15 um) was tried for its gain: it gave 0.39 to 0.42 fC far dependence and -0.27
to -0.32 fC for the off state, so the input near VREFN would have seen about 0.23 LSB. The narrower pair
costs gain (5.4 at typical, from `comp_noise`) and makes the preamplifier's own offset larger, which is
discussed in the offset note.
