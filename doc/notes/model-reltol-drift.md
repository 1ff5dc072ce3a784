# Model blocks: held nodes drift at the default tolerance

The frame deck of the model's block simulations reads events of tens of microvolts on nodes that float on about 290 fF. At ngspice's default reltol (1e-3) those nodes did not hold still. In a frame of the analog top with the quadrants 3, 1, 2 and 0 at typical (extracted pair, 0.5 ns maximum step), RIGHT a lost 25 uV over the 7 edges that it only held 1.35 V, and UP's shared level of cycle 1 came out 0.18 mV away from the same run at reltol=1e-5. At 1e-4 the node still lost 24 uV over those edges, and by edge 44 the levels of the 1e-4 and 1e-5 runs were 0.07 mV apart. At 1e-5 the held node moved by 7 uV over the 7 edges.

The cause is the tolerance itself: each time step converges to within reltol times the node voltage, about 1.1 mV at the default, and a floating node keeps whatever charge error every step leaves on it.

The frame deck now runs at reltol=1e-5, which costs nothing over 1e-4 (both 115 s for that frame). A maximum step of 2 ns instead of 0.5 ns changed no event by more than 5 uV and brought the frame to 81 s. The buffer, comparator-charge and sampler decks run at 1e-5 as well.

A transistor bench whose thresholds are compared with the model within 0.1 LSB (0.195 mV) needs the same tolerance. refgen_mc and convert run at the default reltol, where the drift alone is of that size.

Runs: scratch decks of the frame in build/blocks/proto (a1 at 1e-3, a2 at 1e-4, a3 at 1e-5, a4 at 1e-5 with 2 ns steps), typical, extracted pair.
