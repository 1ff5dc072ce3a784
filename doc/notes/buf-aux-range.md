# basq_buf: auxiliary pair out of its range under mismatch

In the first mismatch run of the offset bench (typical, 20 samples) the follower error spread to 0.44 mV rms at 0.85 V after storage at 1.35 V. In the worst sample the stored correction was 119 mV and the auxiliary pair was steered almost completely (0.07 uA against 1.32 uA). Its 1.25 uA tail could not cover the load and pair mismatch, so the main pair carried the remainder as its own current imbalance, and that imbalance moved with the tail current as the common mode changed.

We doubled the auxiliary tail to 2.5 uA and moved the pair to low gm/Id with W = 0.42, first at L = 4 and then at L = 2 (buf-storage-settling.md). It now stays linear over about 0.3 V of correction while its gm is near a sixth of the main pair's. The same run then gave 0.34 mV rms, and the remaining part was traced to the common-mode effect described in buf-common-mode-residual.md.
