# basq_buf: folded-cascode operating point collapsed

The first netlist of basq_buf came up at typical with OUT at 1.71 V and every node of the first stage near the bottom rail, found by the loop bench's operating point. The standard pfet_01v8 has a threshold near 1.0 V, and a single 2 um wide current source was mirrored into wider devices of a different finger width, so each fold source gave 3.8 uA against a 6.5 uA tail. The input pair then took all of the fold current and the PMOS cascodes turned off.

We built every mirror from unit fingers of one size (NMOS W = 2, L = 4 and PMOS W = 2, L = 1), so that the ratios hold, and set the fold sources to five units (6.25 uA) against a 5.9 uA main tail and a 2.5 uA auxiliary tail. The operating point now holds at all three corners over 0.85 to 1.35 V.
