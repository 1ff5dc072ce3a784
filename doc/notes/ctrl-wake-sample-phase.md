# Nodes floating through the wake-up wait

**Seen:** in `refgen_mc` at typical, sample 2 converted its first frame 29 LSB off, while the
later frames and the other samples were within 0.43 LSB (`signoff sim signoff/basq.toml
refgen_mc --corner typical --samples 4`, schematic). The reference nodes sat at about 0.26 V
when the first frame began.

**Cause:** during the 64-cycle wait after reset or power-down, the controller held every
switch open. The nodes kept whatever they held, 0.26 V here, below the input range of the
buffers, and the 14 cycles of the first frame's sample phase were too few for the buffers to
come back, write their nodes and store their offsets.

**Fix:** the wait holds the switch pattern of edge 0, the sample phase: the buses carry VREFP
and VREFN into every node, the buffers store their offsets and the comparators auto-zero for
the whole 2 us. `ctrl_tb` now fails if the wait holds any other pattern (4221 failures on a copy
without the change). After it, samples 1 to 4 gave 0.22 to 0.43 LSB, and the 20 samples of the
CI run 0.23 to 0.71 LSB.
