# basq_buf: storage loop too slow for a full-span step

With the auxiliary pair at L = 4 its gm was a tenth of the main pair's and the storage loop crossed unity near 3 MHz. The offset bench, with the node stepping from 1.35 V to 0.85 V as the second sample phase starts, left a residual of -0.068 mV (typical, no mismatch), because the loop had not settled within the 375 ns.

We shortened the auxiliary devices to L = 2, which brings the loop to about 4.3 MHz. The same case now leaves -0.003 mV.
