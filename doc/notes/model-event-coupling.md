# Model blocks: what the level tables of the model miss

The real-number model applies one error per switch event, read from a table against the level of the node. tools/model_blocks.py measures those tables at each corner in four frames of the analog top (model/decks/frame.sp) with the extracted pair, with one idle edge between a cycle's source release and the next share so that every event can be read alone. We replayed those frames event by event in a short Python script with the tables alone and compared the levels at the comparator inputs with the transistor levels just before each strobe. They differed by up to 0.37 mV at typical, 0.38 mV at slow_cold and 0.27 mV at fast_hot, against the 0.195 mV (0.1 LSB) that model agreement allows.

## Causes

Figures at typical, from the parameter files of the block simulations.

- A node of the drawn pair keeps 0.28 fF to its bus and 0.175 fF to the other node of its block, inside the switches (see the note on the charge-sharing nodes coupled to switched nets). A source node moves by 971 ppm of its bus's step when its buffer takes the bus, and by 611 ppm of its mate's step when the mate is written. In cycle 1 that is up to 0.33 mV (LEFT b as the source for q = 2, bus +253 mV, mate +125 mV). The quarters' schematic switches couple nothing measurable.
- The comparators read a shared level while the share switch is still closed, and the closed level is not the charge-weighted average of the two levels before the share. UP read 0.22 mV below it in cycle 1 at typical and 0.08 mV above it at slow_cold.
- The share error grows with the difference between the two levels. UP's first share (1.35 V with 0.85 V) left -0.133 mV on both nodes, its shares of cycles 2 and 3 (125 and 31 mV apart) about -0.02 and -0.005 mV.
- The buffers of the drawn pair have a gain error of about 1.4e-4 from their extracted storage nodes: -0.03 mV at 1.35 V and -0.10 mV at 0.85 V for a buffer that stored its offset at VREFP. The quarters' buffers, on the schematic, stay within 0.015 mV.
- A write leaves 0.015 mV more on a node of the pair for each switch unit that opens with it on the same bus. Five units open in most cycles and three when a 3-Cu node is the source.
- A source node of the pair drifts by about 0.015 mV while its buffer drives the bus, beyond the two couplings.

## Parameters

The parameter file carries these figures beside the interface tables. A model that applies every event as below follows the transistors closely: the replay of the four frames came within 0.019 mV at typical, 0.038 mV at slow_cold and 0.023 mV at fast_hot, where the tables alone missed by 0.37, 0.38 and 0.27 mV. Two frames with the controller's own timing for codes 62 and 193, which the fits never saw, came within 0.019 mV at typical and 0.052 mV at slow_cold.

| parameter | event | the model |
|---|---|---|
| `bus_coupling_ppm_N` | a source switch closes | moves every node on that bus whose write is open by the value times the bus's step; a bus with no driver keeps its level |
| `mate_coupling_ppm_N` | a write closes | moves the other node of the block, if it is held, by the value times the written node's step |
| `src_hold_err_mv_T_l0..l4` | the writes close | adds the value to each source node, and its bus follows |
| `write_unit_mv_pair`, `write_unit_mv_small` | the writes open | adds the value times the switch units opening on the same bus less 5 to `write_err` (a 3-Cu node is 3 units; its own writes always see 5) |
| `write_sample_err_mv_N` | the writes open on edge 13 | sets the node to VREFP or VREFN plus the value, in place of `write_err` |
| `share_closed_err_mv_N_l0..l4`, `share_closed_diff_mv_per_v_N` | a share closes | sets both nodes to the weighted average plus the table at the average, plus the value per volt of the node's level less its mate's before the share (quarter nodes) |
| `share_err_mv_N_l0..l4`, `share_diff_mv_per_v_N` | a share opens | sets each node to the weighted average plus the same two terms |
| `share_first_closed_err_mv_N`, `share_first_err_mv_N` | the first share of a frame | the same, in place of the table and difference terms |
| `bufq_err_mv_top_l0..l4`, `bufq_err_mv_bot_l0..l4` | a buffer is read | the table of DOWN hi (top) and UP lo (bottom), in place of `buf_err`, which is the drawn pair's |

The interface tables hold the other events: `write_err` is the node less its bus after a write opens with 5 units, `src_err` is the change of the source node on the edge after its release, and the buffer tables are read just before the strobe and, for a source, through its bus just before the writes open. When a source releases on the edge where the next share closes, as in the controller's frame, the release comes first.

What is left is mostly the settling of a source buffer after the writes close at slow_cold, where the bus is still 0.01 to 0.02 mV off its final level when the writes open, and the spread of the quarters' shares between cycles 2 and 3 (0.015 mV rms about the fit at slow_cold).

Runs: `signoff sim build/blocks/dev.toml model --corner CORNER` at typical, slow_cold and fast_hot (tools/model_blocks.py on the extracted pair), and two frame decks with quadrants 0, 3, 3, 2 and 3, 0, 0, 1 in the controller's timing at typical and slow_cold, in build/blocks/check.
