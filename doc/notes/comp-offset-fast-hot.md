# basq_comp: residual offset at fast_hot, the cascode headroom and the auto-zero switches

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

**Then broken:** the standard-Vt cascode alone broke slow_cold. `comp_offset` there gave -0.26, 7.15, -0.13
and 8.53 mV at 0.85 V for samples 1 to 4 (6.6 to 7.4 mV at the other levels for samples 2 and 4),
where the low-Vt cascode gave -0.31 and 0.13 mV for samples 1 and 2. A trace of samples 1 to 4 just before the
strobe leaves 0.47 V or more across M3 and M4 at slow_cold, so it is not the headroom of the cascode. The cause
was not found at first, so the change did not go into the design then.

**Tried meanwhile:** a cascode with a Vgs between the two, as a longer and narrower low-Vt device. On the
same 12 samples at fast_hot with 7.2 uA (36 draws):

| M3 and M4 (nfet_01v8_lvt) | rms | largest draw |
|---|---|---|
| W = 2 um, L = 0.5 um (the design) | 1.40 mV | 3.26 mV |
| W = 1 um, L = 1 um | 1.19 mV | 2.66 mV |
| W = 0.5 um, L = 2 um | 1.21 mV | -3.37 mV |

A smaller W/L raises Vgs only slowly in the moderate inversion where the cascode runs, so neither
comes near the 0.49 mV of the standard-Vt device, and neither went into the design.

**Cause at slow_cold:** the auto-zero switches MRA and MRB that hold the latch inputs LA and LB on
IBIAS. They were standard-Vt NMOS with their gate on VDD, passing IBIAS at 0.73 V: at ss, 1.62 V and
-40 C that leaves them barely on, with body effect, and a draw with a higher threshold leaves its
node short of IBIAS when auto-zero ends. A trace of sample 2 of the standard-Vt netlist at 0.85 V
(vos = 0) had LB at 0.685 V against 0.729 V on IBIAS at the end of auto-zero, and LA - LB = 40 mV
just before the strobe, against 0.9 mV in sample 1. Divided by the preamplifier's gain of about 6,
that is the +7 mV. A new draw of the other devices had hidden it with the low-Vt cascode.

**Fixed:** M3 and M4 are standard-Vt (W = 2 um, L = 0.5 um, as before), and MRA and MRB are low-Vt
(nfet_01v8_lvt, W = 0.42 um, L = 0.15 um, as before), so they pass IBIAS at every corner. On 12
samples (36 draws):

| netlist | slow_cold, 5 uA | fast_hot, 7.2 uA |
|---|---|---|
| low-Vt cascode, standard-Vt switches (before) | samples 2 and 4 at +7 to +8.5 mV | 1.40 mV rms, largest 3.26 mV |
| standard-Vt cascode, low-Vt switches (now) | 0.50 mV rms, largest 1.27 mV | 0.58 mV rms, largest 1.18 mV |
| low-Vt cascode, low-Vt switches | 0.30 mV rms, largest -0.60 mV | not run |

The model blocks, with basq_bias and 12 draws over seeds 1 to 4, now give 0.51, 0.56 and 0.60 mV rms
at typical, slow_cold and fast_hot (0.56, 0.55 and 1.65 mV before), and the model bench gives an
SNDR near DC of 47.32, 47.63 and 46.42 dB (47.25, 47.9 and 45.10 dB before), with mismatch seed 1.
The other comparator benches at the three corners (typical / slow_cold / fast_hot):

| bench | before | now |
|---|---|---|
| comp_speed, decision | 8.5 ns at slow_cold | 6.94 / 7.71 / 6.56 ns |
| comp_kick, far charge dependence | 0.204 / 0.205 / 0.190 fC | 0.201 / 0.202 / 0.186 fC |
| comp_current | 15.0 / 14.7 / 15.5 uA | 15.0 / 14.8 / 15.5 uA |
| comp_noise | 0.133 / 0.118 / 0.160 mV | 0.133 / 0.118 / 0.160 mV |

The spread still exceeds the 0.3 mV rms that the design review allows (see its row R9).

A check with the strobe moved to edge 62 on the design bench first gave 4 to 12 mV for every netlist,
the old one too. That deck had no maximum time step, and over the 1.3 us between auto-zero and the
strobe the default reltol let the floating LA and LB drift: with reltol = 1e-4 or 1e-5, sample 1 at
0.85 V gave -0.573 mV late against -0.563 mV at edge 20. The model's deck keeps a 0.5 ns step.

Runs (schematic): `signoff sim benches/design/comp.toml comp_offset --corner CORNER --samples 12`,
and for the longer cascodes a scratch configuration over copies of the netlist with M3 and M4 resized
(`--corner fast_hot --samples 12 --at ib=7.2u`),
and the 7.2 uA rows with a copy of that deck whose bias source is a parameter (`--at ib=7.2u`).
`comp_speed`, `comp_kick`, `comp_current` and `comp_noise` at the three corners on the new netlist.
The figures of the old cascode in the last two columns are those of the latch-speed and gate-charge
notes. For the standard-Vt cascode alone, the model blocks and the converter benches were not rerun.

For the fix: the same benches on the new netlist at the three corners (`comp_offset --samples 12` at
slow_cold and with `--at ib=7.2u` at fast_hot through the scratch configuration, `comp_speed comp_kick
comp_current comp_noise --corner typical,slow_cold,fast_hot`), and `signoff sim signoff/basq.toml model
--corner CORNER` at the three corners. The trace is a copy of the run deck of sample 2 with node
voltages printed at 370, 380 and 620 ns.
