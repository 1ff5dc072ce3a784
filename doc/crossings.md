# Crossings

The signed-off corners are typical, slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, low). Before the corners count as closed we also run the
shortest bench of each block once at the crossings that the specification's ranges allow.
They are the corners of `benches/design/crossings.toml`, and `make crossings` runs all of them
(outside CI, on the schematic of the leaf cells and the SPICE levels).

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | typical |
| ff_cold_high | ff | 1.98 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

The last two put the passives against the transistors. A constant-gm bias runs hottest there,
where the buffers' range and the bias cascode have least room.

## Blocks

From `signoff sim benches/design/crossings.toml bias_start buffer_loop buf_settle tg_hold
tg_src drv_edges --corner ss_hot_low,ff_cold_high,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high`
(schematic).

| block, bench | figure | target | ss_hot_low | ff_cold_high | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|
| basq_bias, bias_start | start_us | at most 1.5 | 0.91 | 0.84 | 0.88 | 1.04 | 0.71 |
| basq_bias, bias_start | iout_ua | | 5.89 | 4.17 | 5.57 | 5.24 | 4.83 |
| basq_buf, buffer_loop | pm_deg | at least 50 (60 as design target) | 65.7 | 74.8 | 68.6 | 62.0 | 77.3 |
| basq_buf, buffer_loop | gain_db | at least 82 | 85.5 | 90.8 | 81.5 | 89.9 | 86.5 |
| basq_buf, buf_settle | settle_mv | at most 0.03 | 0.0011 | 0.015 | 0.022 | 0.0041 | 0.011 |
| basq_tg, tg_hold | droop_max_mv in 2 us | at most 0.02 | 0.011 | 0.0001 | **0.461** | 0.001 | 0.008 |
| basq_tg_src, tg_src | ron_max_kohm | | 1.45 | 0.55 | 0.89 | 2.66 | 0.59 |
| basq_drv, drv_edges | cross_rise_v, cross_fall_v | both switch halves off at the crossing | 0.49, 0.82 | 0.71, 0.84 | 0.57, 0.64 | 0.33, 0.82 | 0.79, 0.83 |

Two figures miss their design target at ff_hot_low (ff, 1.62 V, 85 C). The open-loop gain of the
buffer is 81.5 dB against 82 dB, and the basq_tg hold droop is 0.461 mV in 2 us against 0.02 mV.
The droop is the subthreshold current of the off low-Vt PMOS, whose gate is only 0.27 V above a
node at 1.35 V at that supply (doc/notes/tg-hold-leakage.md).
