# basq_buf: phase margin lost in the NMOS mirror

After the main pair grew to W = 10, L = 1, the follower loop's phase margin at fast_hot fell to 50 to 56 degrees. Probing the first stage showed 20 degrees of extra lag at the unity-gain frequency on the mirror side, from the gate capacitance of the W = 2, L = 2 mirror devices at NMIR against the 1/gm of the diode side.

We made the mirror devices W = 1, L = 1, which moves that pole up by about four times. The loop bench now gives at least 63 degrees for every follower loop at fast_hot.
