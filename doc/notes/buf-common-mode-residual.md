# basq_buf: follower error that moved with the node level

With the auxiliary pair in range, the offset bench (typical, 20 mismatch samples) still gave 0.34 mV rms at 0.85 V after storage at 1.35 V, against 0.05 mV rms at the storage level. A mismatched main pair splits its tail current unequally, and the split changed with the common mode in two ways. The simple tail, in near-triode at the bottom of the span, changed its current by 2.6 % over 0.5 V. The pair's body sat at VSS, so its slope factor, and with it the split for a given threshold mismatch, changed by about 3 %.

We made the tail a self-cascode (a standard NMOS in triode under a wide low-Vt device, both on the bias gate), which holds the current within 0.4 % over the span. We tied the body of the main pair to its source, which removes the slope-factor change and also lowers the pair's threshold at the bottom of the span. The layout must put the pair in a deep n-well. We also enlarged the pair to W = 10, L = 1. The same run then gave 0.054 mV rms at 0.85 V and 0.023 mV rms at the storage level.
