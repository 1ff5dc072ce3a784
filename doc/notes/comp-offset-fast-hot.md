# basq_comp: residual offset at fast_hot and the cascode headroom

**Seen:** the model blocks gave a residual offset after auto-zero of 1.65 mV rms at fast_hot against
0.56 mV at typical (see the note on the model's comparator offset). The design bench `comp_offset`
(12 samples, ideal 5 uA bias) gave 0.77 mV rms at fast_hot and 0.60 mV at typical. With the 7.2 uA
that basq_bias gives each comparator at fast_hot in place of the bench's 5 uA, the same 12 samples
gave 1.40 mV rms, with the worst draw at 3.26 mV, and the residual of a sample now grew with the input
level (sample 3: 2.57, 2.89 and 3.26 mV at 0.85, 1.10 and 1.35 V). Without mismatch there is no offset
at either current.

**Cause:** the preamplifier's cascodes M3 and M4 ran out of drain-source voltage. Their gates sit on
VDD, so each keeps Vgs(M3) - I R across it, less half of the stored output offset. The low-Vt cascode
has a small Vgs at fast_hot, and the larger current of basq_bias raises the drop on RA and RB from
0.32 V to 0.46 V. The stored output offset is the preamplifier's own offset times its gain, and the
narrow pair of the gate-charge note makes that offset large: sample 3 stores DA - DB = -0.24 V at
7.2 uA, which leaves M3 with 0.16 V (0.31 V at 5 uA), at the edge of saturation. The cascode then no
longer blocks the latch kick of the kickback note, and what reaches the input gates depends on the
stored offset, so it is not cancelled by auto-zero.

The other terms were checked on their own and are not the cause:

| check | typical | fast_hot, 5 uA | fast_hot, 7.2 uA |
|---|---|---|---|
| preamplifier gain, DA - DB per input, no mismatch | 6.0 | 4.9 | 6.5 |
| latch and storage alone, rms at DA - DB, 12 samples | 1.73 mV | 2.30 mV | 2.31 mV |

The latch term was taken with the preamplifier replaced by two ideal 70 kOhm sources (CA, CB, MRA,
MRB, the StrongARM and the SR latch kept). Divided by the gain it is 0.29 mV at typical and 0.36 mV at
fast_hot with 7.2 uA, so the larger current alone would have lowered the residual.

**Tried:** M3 and M4 as standard-Vt nfet_01v8 (W = 2 um, L = 0.5 um as before). Their larger Vgs
raises the headroom by about 0.15 V at every corner (0.42 V against 0.28 V at fast_hot with 7.2 uA and
no stored offset), and the drain of M1 and M2 comes down by the same amount. The least is left at
slow_cold with inputs at 1.35 V, where M1 keeps 0.21 V at 5 uA.

| netlist | fast_hot 7.2 uA, rms | fast_hot 5 uA, rms | typical, rms | decision at slow_cold | far charge dependence |
|---|---|---|---|---|---|
| low-Vt cascode | 1.40 mV | 0.77 mV | 0.60 mV | 8.5 ns | 0.204 / 0.205 / 0.190 fC |
| standard-Vt cascode | 0.49 mV | 0.58 mV (samples 1 to 6 only) | 0.41 mV | 8.53 ns | 0.201 / 0.202 / 0.186 fC |

The spread at typical fell as well. We did not trace why, but the samples with the largest stored
offset leave the low-Vt cascode with little headroom there too.

The rms is taken over the three levels of the 12 samples (36 draws, seeds 1 to 12). Note that the new
device type changes the draws of the other devices too, so the samples of the two netlists do not pair
up one to one and only the rms compares. The charge is typical / slow_cold / fast_hot.
`comp_noise` gives 0.133, 0.118 and 0.160 mV at typical, slow_cold and
fast_hot, as before, and `comp_current` 15.0, 14.7 and 15.5 uA.

**Not fixed:** the standard-Vt cascode breaks slow_cold. `comp_offset` there gave -0.26, 7.15, -0.13
and 8.53 mV at 0.85 V for samples 1 to 4 (6.6 to 7.4 mV at the other levels for samples 2 and 4),
where the low-Vt cascode gave -0.31 and 0.13 mV for samples 1 and 2. A trace of samples 1 to 4 just before the
strobe leaves 0.47 V or more across M3 and M4 at slow_cold, so it is not the headroom of the cascode. The cause is
not yet found, and the change must not go into the design as it stands.

**Tried next:** a cascode with a Vgs between the two, as a longer and narrower low-Vt device. On the
same 12 samples at fast_hot with 7.2 uA (36 draws):

| M3 and M4 (nfet_01v8_lvt) | rms | largest draw |
|---|---|---|
| W = 2 um, L = 0.5 um (the design) | 1.40 mV | 3.26 mV |
| W = 1 um, L = 1 um | 1.19 mV | 2.66 mV |
| W = 0.5 um, L = 2 um | 1.21 mV | -3.37 mV |

A smaller W/L raises Vgs only slowly in the moderate inversion where the cascode runs, so neither
comes near the 0.49 mV of the standard-Vt device, and neither went into the design. What is left to
try is a smaller stored output offset, from a better-matched input pair, weighed against the gate
charge that the narrow pair was chosen for, or less bias current at the hot corners.

Runs (schematic): `signoff sim benches/design/comp.toml comp_offset --corner CORNER --samples 12`,
and for the longer cascodes a scratch configuration over copies of the netlist with M3 and M4 resized
(`--corner fast_hot --samples 12 --at ib=7.2u`),
and the 7.2 uA rows with a copy of that deck whose bias source is a parameter (`--at ib=7.2u`).
`comp_speed`, `comp_kick`, `comp_current` and `comp_noise` at the three corners on the new netlist.
The figures of the old cascode in the last two columns are those of the latch-speed and gate-charge
notes. The model blocks and the converter benches were not rerun.
