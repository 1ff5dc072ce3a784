# Bias cascode bias too low

With a W=2 L=2 PMOS mirror and a W=0.5 L=4 diode for the cascode bias, the cascode gate PC sat at 0.1 V at typical and the mirror devices ran in triode, with the cascodes doing the mirroring (bias_start debug run, typical). The mirror's overdrive was near 0.5 V at 5 uA and the weak diode added three times that.

We widened the mirror to W=8 L=2 and made the bias diode W=1.4 L=2, about six times weaker than the mirror. PC is now 0.36 V at typical and 0.19 V at slow_cold (bias_corner), which keeps the mirror's drain about one overdrive from its source. The slow_cold margin is small, and a low-Vt PMOS diode is the next step if the consumers need more output swing.
