# Transmission gate hold leakage at fast and hot with low supply

A 200 fF node held by an off basq_tg drifted 9.2 mV over 2 us at fast_hot with VDD at 1.62 V (tg_hold), against 0.02 mV. Printing the current of every terminal of the off switch and its dummies in an operating point at that crossing showed 629 pA of channel current through the off main PMOS (W=2, L=0.35) and only a few pA anywhere else. The kit's models carry no gate current, so the dummies' oxide is not a path. The short low-Vt PMOS has so much threshold roll-off that its gate, 0.27 V above the node, does not turn it off at ff and 85 C.

We lengthened the main PMOS to L=0.5 and made it W=1, which brings its off current to about 52 pA and the droop at that crossing to 0.58 mV. It is now two fingers of W=0.42, and tg_hold reads 0.179 mV at that crossing where the W=1 device read 0.461 mV on the same bench. L=0.7 or L=1 would cut the current to about 9 pA and 4 pA, but they raise the on-resistance near 0.85 V at slow_cold to 90 to 145 kOhm, where the NMOS alone cannot carry the write.

At fast_hot with 1.98 V the off PMOS passes about 1 fA. The 0.035 mV that the bench showed there came mostly from ngspice's gmin, 1e-12 S across every junction, which makes each n+ diffusion on a node at 1.35 V leak about 1.4 pA. The bench now sets gmin to 1e-15 S, and the droop at fast_hot is 0.010 mV, from the junctions themselves. Every bench that holds a node at the default gmin sees the same false leakage, about 3 pA per switch on the node.
