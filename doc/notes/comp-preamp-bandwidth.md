# basq_comp: preamplifier too slow for a threshold that has just moved

With 200 fF capacitors CDA and CDB between the preamplifier outputs, the whole converter at typical gave
codes up to 2 LSB wrong (convert at typical, schematic), with every threshold within 0.28 LSB of its ideal.
Printing VS and the three thresholds at each strobe showed the wrong decisions all at 2.3 to 3.5 mV from a
threshold, each in the direction from which that threshold had just come: a quarter node written to VREFN
and shared up to 0.975 V still looked low to its comparator. The comparator noise bench put the preamplifier
bandwidth at 3.0 MHz, a time constant of 53 ns, while a threshold settles through its buffer within a few
nanoseconds of the share edge and the strobe follows 156 ns later. The comparator speed bench, whose input
steps 25 ns before a strobe, failed outright at typical and slow_cold.

CDA and CDB are now 4 um by 4 um. The noise bench gives a bandwidth of 11 to 17 MHz and an input noise of
0.12 to 0.16 mV rms over the three corners, inside the 0.2 mV budget; the speed bench decides 0.2 mV in
4.6 to 6.2 ns; and the converter's codes at typical are within 1 LSB again.

With the narrower pair (W = 1 um, L = 0.15 um) and the larger latch pair of the offset note, `comp_noise` gives
a gain of 3.9 to 6.1, a bandwidth of 10.2 to 15.1 MHz and an input noise of 0.118 to 0.159 mV rms, and
`comp_speed` in the converter's frame decides 0.2 mV in 6.5 to 8.5 ns, slowest at slow_cold
(`signoff sim benches/design/comp.toml comp_speed comp_noise --corner typical,slow_cold,fast_hot`, schematic).
