# basq_comp: latch speed against latch offset

With a standard-Vt latch pair (W = 8 um, L = 1 um) whose inputs are reset to the bias diode voltage, the
decision on 0.2 mV took 11.6 to 12.3 ns at slow_cold (comp_speed, schematic). The pair had only about 70 mV of
overdrive there. Resetting LA and LB to the cascode node instead (about VDD minus 0.78 V) gave 5.3 ns, but the
overdrive at typical grew to about 0.8 V and the residual offset rose to 2.4 mV rms (comp_offset at typical
with 20 samples). A standard NMOS reset switch could not pass that level at slow_cold either.

We kept the bias diode voltage as the reset level and made the latch pair low-Vt and wide (W = 16 um,
L = 0.5 um, 8 fingers). The diode tracks the threshold over the corners, so the low-Vt pair stays in moderate
inversion everywhere. The decision time at slow_cold became 6.1 ns and the residual offset 0.27 mV rms at
typical with 20 samples.

The latch pair is now W = 32 um (16 fingers) with its tail MLT at W = 4 um, for less offset (see the offset
note). The decision at slow_cold takes 8.5 ns in the converter's frame; the same pair with the regeneration
devices also doubled took 9.8 ns, too close to the 10 ns limit.
