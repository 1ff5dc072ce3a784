# refgen_mc starting from an operating point with floating nodes

**Seen:** in the CI run of commit 397b917, signoff noted that the operating point of every
`refgen_mc` sample converged only by ngspice's fallback. In `signoff sim signoff/basq.toml
refgen_mc --corner typical` (schematic) each sample log shows dynamic gmin stepping failing
and true gmin stepping finishing the solution.

**Cause:** at time zero the controller is in reset, so every switch is open and the
charge-sharing nodes, the storage capacitors and the latches are held only by leakage. The
operating point of such nodes is whatever the stepping leaves, and it can differ from sample to
sample.

**Fix:** the bench starts with `uic`: every node is at 0 V as the supply switches on, the bias
starts, the reset is released at 100 ns and the wake-up wait writes every node in the sample
phase before the first frame. No operating point is solved. With `--samples 2` the logs show
no stepping, every first frame is within 0.41 LSB, and the worst thresholds (0.26 and
0.61 LSB) lie inside the 0.23 to 0.71 LSB of the 20 samples of the CI run before the change.
