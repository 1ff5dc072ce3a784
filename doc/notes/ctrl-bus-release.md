# Bus released on the edge its writes open

The first converter run with every cell in place gave threshold errors of 2 to 4 LSB at
typical, already -1.5 LSB on V_TH1 in cycle 1. Probing the nodes showed that at edge 13 the
reference switches opened on the same edge as the write switches. The reference switch's
channel charge lifted BUS_T by 11 mV and BUS_B by 24 mV while the writes were still
closing, and the nodes kept between -4.1 mV (the 3-Cu nodes) and +3.7 mV of that kick.
The recycling had the same hazard, because the source switches opened with the writes at
+13.

The reference switches now open at edge 14 with the sampler, and the source switches one
edge after their writes, at the next cycle's share edge. The controller bench fails when a
bus loses its driver on the edge where one of its writes opens. Seen in the `convert` run at
typical, probed at edges 12.9 and 13.5.
