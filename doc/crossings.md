# Crossings

The signed-off corners are typical, slow_cold (ss, 1.62 V, -40 C, resistors and capacitors
high) and fast_hot (ff, 1.98 V, 85 C, low). Before the corners count as closed we also run the
shortest bench of each block once at the crossings that the specification's ranges allow.
They are the corners of `benches/design/crossings.toml`, and `make crossings` runs all of them
(outside CI, on the schematic of the leaf cells and the SPICE levels).

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | typical |
| ss_cold_high | ss | 1.98 V | -40 C | typical |
| ff_cold_high | ff | 1.98 V | -40 C | typical |
| ff_hot_low | ff | 1.62 V | 85 C | typical |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high |

The last two put the passives against the transistors. A constant-gm bias runs hottest there,
where the buffers' range and the bias cascode have least room. ss_cold_high gives the PMOS
switches their highest threshold near VREFN, and the converter there is a row of
signoff/basq.toml (threshold_error_ss_cold_high), with a corner of its own.

## Blocks

From `signoff sim benches/design/crossings.toml bias_start buffer_loop buf_settle tg_hold
tg_src drv_edges comp_speed sampler_droop share --corner
ss_hot_low,ss_cold_high,ff_cold_high,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high` (schematic). The
comparator and sampler rows are from commit 5128795 and the other blocks' from 30b8554, whose
cells did not change since. The ss_cold_high column and the rows of basq_tg and basq_tg_share are
from the cells of unit devices (doc/notes/switch-units-cold-high.md).

| block, bench | figure | target | ss_hot_low | ss_cold_high | ff_cold_high | ff_hot_low | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|---|---|
| basq_bias, bias_start | start_us | at most 1.5 | 0.91 | 0.87 | 0.84 | 0.88 | 1.04 | 0.71 |
| basq_bias, bias_start | iout_ua | | 5.89 | 4.40 | 4.17 | 5.57 | 5.24 | 4.83 |
| basq_buf, buffer_loop | pm_deg | at least 50 (60 as design target) | 65.7 | 72.7 | 74.8 | 68.6 | 62.0 | 77.3 |
| basq_buf, buffer_loop | gain_db | at least 82 | 85.5 | 90.8 | 90.8 | 81.5 | 89.9 | 86.5 |
| basq_buf, buf_settle | settle_mv | at most 0.03 | 0.0011 | 0.020 | 0.015 | 0.022 | 0.0041 | 0.011 |
| basq_tg, tg_hold | droop_max_mv in 2 us | at most 0.02 | 0.010 | 0.000 | 0.0001 | **0.179** | 0.000 | 0.009 |
| basq_tg_share, tg_hold | droop_share_max_mv in 2 us | | 0.010 | 0.000 | 0.0001 | 0.25 | 0.000 | 0.009 |
| basq_dac, share | share_lift_lsb, cycle-1 share | | 0.053 | **0.388** | 0.038 | 0.053 | 0.170 | 0.014 |
| basq_tg_src, tg_src | ron_max_kohm | | 1.45 | 0.89 | 0.55 | 0.89 | 2.66 | 0.59 |
| basq_comp, comp_speed | decide_ns for 0.2 mV | at most 10 | 6.95 | 7.17 | 6.85 | 6.41 | 7.06 | 7.31 |
| basq_sampler, sampler_droop | droop_mv, VIN stepped to VSS or VDD | at most 0.1 | 0.026 | 0.010 | 0.013 | 0.063 | 0.013 | 0.061 |
| basq_drv, drv_edges | cross_rise_v, cross_fall_v | both switch halves off at the crossing | 0.49, 0.82 | 0.68, 1.18 | 0.71, 0.84 | 0.57, 0.64 | 0.33, 0.82 | 0.79, 0.83 |

Two figures miss their design target at ff_hot_low (ff, 1.62 V, 85 C). The open-loop gain of the
buffer is 81.5 dB against 82 dB, and the basq_tg hold droop is 0.179 mV in 2 us against 0.02 mV.
The droop is the subthreshold current of the off low-Vt PMOS, whose gate is only 0.27 V above a
node at 1.35 V at that supply (doc/notes/tg-hold-leakage.md). At ss_cold_high the first share of
a frame lifts its level by up to 0.39 LSB, from the curvature of the switches' channel charge
near VREFN (doc/notes/switch-units-cold-high.md).

## Converter at ff_hot_low

The droop reaches the converter. `signoff sim benches/design/crossings.toml convert --corner
ff_hot_low` (reference pair from its SPICE level) gives thresh_err_lsb = 0.586 against the
specification's 0.5 LSB, and code 62 comes out 1 LSB low. The cells of commit be86142 gave
0.876 LSB on the same bench, with codes 27 and 62 one low. Nodes near VREFN rise while they
float below a bus or a neighbour at a higher level.

The switches tried on the schematic (tg_hold, tg_charge, tg_ron and convert at the crossing):

| switch | droop at ff_hot_low | tg_charge typical / slow_cold / fast_hot | tg_ron slow_cold | convert at ff_hot_low |
|---|---|---|---|---|
| today: units, main two of them (NMOS 0.42/0.35, PMOS 0.42/0.5) | 0.179 mV | 0.025 / 0.094 / 0.182 mV | 38.7 kOhm | 0.586 LSB, 1 code low |
| before: NMOS 0.84/0.35, PMOS 1/0.5, dummies trimmed | 0.461 mV | 0.093 / 0.108 / 0.103 mV | 37.1 kOhm | 0.876 LSB, 2 codes low |
| NMOS 1.6/0.5, PMOS 1.7/0.8, dummies retrimmed | 0.198 mV | 0.083 / 0.171 / 0.161 mV | 35.8 kOhm | 0.534 LSB, 1 code low (commit f6148cc, 8 codes) |
| NMOS 2.1/0.5, PMOS 2.1/1.0, dummies retrimmed | 0.221 mV | 0.200 / 0.433 / 0.255 mV | 34.5 kOhm | 0.409 LSB, 1 code low (commit f6148cc, 8 codes) |
| standard-Vt PMOS | about 0.7 pA of leakage | | 0.9 to 1.9 MOhm near 1.0 V | |

A longer PMOS leaks less but holds more channel charge, and a standard-Vt PMOS no longer conducts
near 1.0 V at slow_cold, where the NMOS cannot carry the write either. A fix probably needs the
on-resistance at slow_cold taken off the PMOS (a bootstrapped NMOS gate, for example). Note also
that tg_hold starts with `uic` and lets the node-side dummy kick the held node above 1.35 V as ENB
rises, which raises the leakage it reads.

## Converter at ss_cold_high

The row threshold_error_ss_cold_high of signoff/basq.toml reads thresh_err_lsb = 0.447 LSB with
the drawn pair extracted, and every code right (CI run of commit 919ca93). The cells of commit be86142 gave 0.572 LSB,
with code 130 one low: the first share of each frame lifted its level by up to 0.53 LSB. The
high passives of slow_cold at the same supply and temperature gave 0.466 LSB and hid the case,
so its row runs at a corner with typical passives (doc/notes/switch-units-cold-high.md).
