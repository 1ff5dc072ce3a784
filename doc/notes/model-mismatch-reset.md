# Model blocks: a reset draws the mismatch again

The model bench draws the spread of the comparator offset from the kit's mismatch models itself, because the corner runs of signoff have no mismatch. Each comparator deck sets `.param MC_MM_SWITCH=1` after the header and `pre_setseed N` in its control block.

The first comparator deck searched the trip point as the design bench does, with `alterparam` on the input and a `reset` before every transient. With `pre_setseed 5` and `pre_setseed 6` it gave the same three offsets, -0.574, -2.034 and -1.365 mV (typical, schematic). A reset parses the circuit again and draws every mismatch parameter anew, and the two runs show that this draw no longer follows `pre_setseed`. We take it to come from the seed of the header, which is the same in both.

The search now moves the held inputs with `alter` on their sources, which needs no reset, so each run keeps the draw of its own seed. Seeds 5 and 6 then gave different offsets, and the deck without mismatch gave the same nominal offsets as with `alterparam` and `reset` within 5 uV, the resolution of the search.

Run: tools/model_blocks.py at typical through build/blocks/dev.toml, folders comp_seed1 to comp_seed4 of the model bench.
