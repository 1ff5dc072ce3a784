# Model blocks: sampler noise from the wrong operating point at slow_cold

**Seen:** the CI run of commit 69f64aa printed sampler_noise_mv = 0.0027 at slow_cold against
0.042 at typical and 0.050 at fast_hot. kT/C on the 2.3 pF held node at -40 C is about 0.037 mV, so
the slow_cold figure was a factor of 14 low.

**Cause:** the deck sampler_noise runs .noise around an operating point of the tracking sampler, with
the bootstrap capacitor's top plate held through 1 GOhm at the level that the sampler deck reads. The
gate latch of the bootstrap (MPC, MNP2 and MT2) has a second operating point, with the gate low and
the top plate pulled toward VDD through MCT. At slow_cold ngspice found that one despite the
nodeset: the gate at 1.175 V, the top plate at 1.975 V against 2.278 V, and the held node at 0.758 V
with 1.1 V on the input. The switch was off, so the deck integrated the noise of a floating node.
At fast_hot the gate also sat low (2.05 V against 2.60 V), with the switch still on. Nodesets on the
latch's inner nodes did not move the solution.

**Fix:** a noiseless 10 kOhm from the same level holds the gate on the top plate, as it is while the
sampler tracks, and the deck prints the held node and stops if it is more than 1 mV off the input.
The deck now gives 0.0348, 0.0421 and 0.0489 mV at slow_cold, typical and fast_hot. Without the
10 kOhm the new check stops the slow_cold run (held node at 0.758 V). The effect on the SNDR is small:
the buffers' write noise (0.23 to 0.42 mV) dominates the frozen noise.

Runs: copies of the slow_cold, typical and fast_hot sampler_noise run decks of the CI run of 69f64aa,
with and without the 10 kOhm and the check.
