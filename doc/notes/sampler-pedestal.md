# basq_sampler: pedestal of the series switch

**Seen:** in the converter at fast_hot the held input sat 0.09 to 0.43 LSB below VIN at the
first strobe, and with the comparators' pull on VS the codes 2, 27, 62 and 108 came out one
code low (`signoff sim signoff/basq.toml convert --corner fast_hot`, schematic: vs_err_lsb
0.7116, code_err_lsb 1). The sampler's own bench gave a pedestal of -0.30 to -0.37 mV at
typical, -0.18 to -0.23 mV at slow_cold and -0.43 to -0.56 mV at fast_hot over inputs of 0.85
to 1.35 V (`sampler_track` at the three corners, schematic).

**Cause:** when G falls, MS2 returns about half of its channel charge to VS and couples the
rest of the gate swing through its overlap capacitance, both as negative charge. The gate
falls within about 100 ps, so the split is not helped by a slow edge, and the charge scales
with the boost (0.72 VDD), which is why fast_hot at 1.98 V is the worst.

**Fix:** MSD, a low-Vt NMOS with drain and source on VS and its gate on DL2. DL2 rises two
loaded inverter delays after TRB, when MS2 is already off, so MSD forms its channel with
electrons drawn from VS. That cancels the pedestal, and it scales with VDD and with the
threshold in the same way. A minimum device (W = 0.42 um) left -0.05 to -0.19 mV, and W = 0.64 um about
0.02 mV. With the comparators of the bench on the GN sequence of the auto-zero note (their pairs balanced
at the sampling instant), the drawn cell gives:

| corner | 0.85 V | 1.10 V | 1.35 V |
|---|---|---|---|
| typical | +0.013 mV | +0.002 mV | -0.001 mV |
| slow_cold | +0.026 mV | +0.029 mV | +0.017 mV |
| fast_hot | -0.010 mV | -0.006 mV | -0.015 mV |

Run: `signoff sim benches/design/comp.toml sampler_track sampler_droop sampler_stress sampler_pd --corner
typical,slow_cold,fast_hot --out build/comp/sampler_final` (schematic). The before figures come from the
same bench on the netlists of the generated sheet. Droop stays at most 0.020 mV and power-down leakage at
0.20 uA at fast_hot. In hold MSD's gate sits at VDD over VS, so its channel is on, and it adds two small
junctions to the leakage of the hold node; in tracking its charge goes back to VIN.
