# basq_comp auto-zero

We use output offset storage. The preamplifier gates connect straight to the comparator inputs, and the two
200 fF capacitors CA and CB sit between the preamplifier outputs and the StrongARM inputs LA and LB. In the
sample phase (AZ high) LA and LB are both tied to the bias diode node IBIAS, so each capacitor stores its
preamplifier output against one common level. When AZ falls, LA and LB float and follow the change of the
preamplifier outputs, so the preamplifier offset times its gain cancels. Input offset storage was not used
because its series capacitors would have to be switched against the floating hold node, which costs far more
charge from VS than the 0.4 fC that a comparator may take.

## The GN sequence

The INP gate (M1) is wired to VS and never switched. The reference-side gate GN goes through three states in
a frame:

| interval | GN | set by |
|---|---|---|
| edge 0 to 12 (AZ high) | tied to INP through MGA and MGB | A2, A3 from AZB |
| edge 12 to the sampling instant | floating at the level of VS | MGA, MGB open, EN still low |
| from 1 to 2 ns after the sampling instant | tied to INN through MGC and MGD | EN = NOR(AZ, A4), A4 from SAMPLEB |

So the offset is stored at the common mode at which the comparator later decides, and at the sampling
instant both gates of the pair sit at VS. M1 then holds nearly the charge that it holds again at every
decision close to its trip point, and those are the decisions that set the code. The charge that the
comparator draws from VS at a far decision is the subject of the gate-charge note.

A4 comes from SAMPLEB (the complement of SAMPLE, from a driver of its own in basq_analog) through the
long-channel inverter I4 and the 20 fF load CA4. EN rises 1.1 to 1.8 ns after SAMPLEB, while the sampler's
gate has fallen through 1.8 V (an input of 1.35 V) 0.2 to 0.4 ns after it (fast_hot to slow_cold, a transient
of the circuit of `sampler_track`), and EN falls at once when AZ rises. The switch to INN closes only after the switch to INP has
opened (break before make, 62 ns apart), so VS and a reference buffer are never joined. The switch to INP
opens while the sampler still tracks, so its channel charge on the INP side goes to VIN. On the GN side it
would land on a node of a few femtofarads: without compensation GN stepped by -83 to +34 mV over 0.85 to
1.35 V and stayed there through the float, which turned M1 off or fully on at the sampling instant. The
half-size dummies MGAE and MGBE on GN take that charge back, and GN now floats within +1.7 to +11 mV of VS
(typical, no mismatch, a transient of the offset bench's circuit). The VS-side gate uses a low-Vt NMOS and a
standard PMOS; the standard PMOS keeps the off leakage between VS and INN small at fast_hot with 1.62 V, where
its gate is only 0.27 V above a node at 1.35 V.

## Why the sequence changed

**Seen:** at fast_hot, codes 2, 27, 62 and 108 came out one code low, with VS up to 0.71 LSB below VIN at a
strobe (`signoff sim signoff/basq.toml convert --corner fast_hot`, schematic, vs_err_lsb 0.7116). For inputs
near VREFN, VS fell by up to 0.35 LSB during the frame, on top of the sampler's pedestal.

**Cause:** GN used to switch to INN four gate delays after AZ fell at edge 12, two clock edges before the
sampling instant. At the sampling instant INN still held the sample-phase levels (1.35 V on TH1 and MID,
0.85 V on TH2), so two of the three pairs were fully switched for an input near VREFN. Their gate charge was
sampled in that state, and as the thresholds closed in on VS in cycles 2 to 4 the pairs came back to
balance and drew the difference from the held node, exactly at the decisions that matter.

**Fix:** the GN sequence above, the GN dummies, and the narrower pair of the gate-charge note. With the
sampler's dummy of the pedestal note, the same bench gives:

| corner | vs_err_lsb | thresh_err_lsb | sum | code_err_lsb |
|---|---|---|---|---|
| typical | 0.106 | 0.419 | 0.525 | 0 |
| slow_cold | 0.109 | 0.443 | 0.552 | 0 |
| fast_hot | 0.122 | 0.433 | 0.555 | 0 |

Runs: `signoff sim signoff/basq.toml convert --corner CORNER --out build/comp/convert_CORNER` (typical in
build/comp/convert_typical2), schematic for the comparator and the sampler. The threshold column comes from
the extracted layout of the drawn reference pair, which that configuration now simulates, and it is the part
that breaks the 0.45 LSB budget for the sum. With the pair's schematic in its place (a copy of the configuration without the layout key), the same netlists of
the comparator and the sampler (before the larger latch pair) gave vs_err_lsb 0.109 and thresh_err_lsb 0.272
at slow_cold (sum 0.381), and 0.125 and 0.115 at fast_hot (sum 0.240), every code right. Before the fix the
same configuration gave vs_err_lsb 0.712 at fast_hot. The largest VS errors are now at the first strobes of
codes 2 and 253, where all three pairs are far from balance; they come from the far-decision charge of the
gate-charge note and not from the pedestal.

## Bench timing

The design benches of the comparator now drive SAMPLEB and follow the converter's frame: auto-zero ends at
375 ns (edge 12), SAMPLEB rises at 437.5 ns (edge 14) and the first strobe comes at 625 ns (edge 20).
Before, `comp_offset` strobed 31 ns after AZ fell. A trace of one mismatch sample showed LA - LB still
moving by 0.06 mV/ns at that strobe, recovering from the step of GN at AZ's edge, so the bench read a
residual that the converter, with at least 156 ns between a threshold's last move and its strobe, never
sees. `comp_speed` keeps its input steps 25 ns ahead of each strobe, now at 600, 663 and 725 ns.
`comp_kick` releases its input at the sampling instant rather than during auto-zero, because the held node
now floats only from there on. The sampler's benches connect their comparators' SAMPLEB to the sampler's
own SAMPLEB line.

SAMPLEB starts high in every bench, as it is at the end of a frame, so that GN sits on INN at the operating
point. With SAMPLEB low at time zero, GN floated in the operating point, the preamplifier started saturated
(DA - DB = -0.73 V at slow_cold) and LA and LB, which start near 0 V, were still 0.8 mV apart when auto-zero
ended, because MRA and MRB have little overdrive at slow_cold. That start is not a state of the converter,
which keeps the sample phase for 2 us after wake-up and starts every frame from the last one.

At slow_cold both StrongARM outputs dip to about 0.65 V before one of them regenerates, which is below the
threshold of the output inverters, so OUT can pulse high for a few nanoseconds and then settle low. The
controller reads the comparators one clock edge after the strobe, so the pulse does no harm, but
`comp_speed` took it for a decision. The bench now also checks OUT just before each strobe ends and fails
on a wrong level.
