# Model blocks: comparator offset spread at fast_hot

The model bench draws the comparators' residual offset after auto-zero from runs of the kit's mismatch models at each corner: three comparators in each of four seeds, at 0.85, 1.10 and 1.35 V, in the converter's frame and biased by basq_bias (tools/model_blocks.py, deck comp_offset, schematic).

| corner | rms of the 12 draws | largest draw |
|---|---|---|
| typical | 0.56 mV | -1.39 mV |
| slow_cold | 0.55 mV | -1.18 mV |
| fast_hot | 1.65 mV | -3.57 mV |

The design review allows 0.3 mV rms, and the converter's SNDR budget counts 0.25 mV for this spread.

At fast_hot, basq_bias gives each comparator 7.2 uA against 5.1 uA at typical (an operating point of the bias into a diode-connected nfet_01v8 of the comparator's mirror). With the bench's 5 uA in place of basq_bias, the same draws of seed 3 gave -0.57, 1.03 and -1.74 mV instead of -0.29, 1.39 and -3.57 mV, so the larger current accounts for part of the spread and the corner itself for the rest. Moving the strobe from edge 20 to edge 62 changed no draw by more than 5 uV, so it is not leakage from the storage capacitors during the frame. Auto-zero from a settled operating point and a full sample phase of 12 edges agreed within 0.18 mV on the largest draw.

The cause was the headroom of the preamplifier's low-Vt cascodes. With standard-Vt cascodes and low-Vt auto-zero switches on the latch inputs, the model blocks give 0.51, 0.56 and 0.60 mV rms at typical, slow_cold and fast_hot (the comparator's note on fast_hot has the cause and the runs).

Runs: `signoff sim build/blocks/dev.toml model --corner CORNER` at the three corners; the checks of seed 3 at fast_hot are scratch decks in build/blocks/check (cf_short, cf_full, cf_late, cf_ideal).
