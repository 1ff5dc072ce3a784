# basq_comp: gate charge drawn from VS with a distant reference

With the first input pair (W = 4 um, L = 0.5 um) the charge that a comparator took from a floating 2 pF input
changed by 1.9 fC between VS = 0.85 V and VS = 1.35 V when the reference sat at 1.10 V (comp_kick at typical,
schematic). Close to the trip point the change was only 0.06 fC. Far from it, one input device carries the
whole tail current and the other turns off, and the inversion charge of a device in weak inversion is about
I L^2 / (mu Ut), independent of its width. We shortened the pair to L = 0.25 um and narrowed it to W = 2 um,
which cut the far-reference figure to 0.62 fC. The near-trip figure, which is the one the auto-zero scheme
makes relevant, stays below 0.1 fC. The far-reference figure is still above 0.4 fC, and a shorter or
lower-current pair is the next step.
