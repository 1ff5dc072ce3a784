# Buffer slewing onto a bus that holds the far reference

**Seen:** after the sampler fix (sampler-bootstrap-stuck.md), `convert` at slow_cold still had
threshold errors of -2.3 to -2.9 LSB in the frames whose first decision was q = 3. In cycle 1 of
such a frame, UP's 1-Cu buffer drives V_TH1 (1.225 V) onto BUS_B, which still holds VREFN from
the sample phase. A run with the DAC's nodes saved showed the bus rising 0.375 V at about
4 mV/ns, running on to 1.407 V, and coming back to 1.220 V just as the writes opened, so every
node written from it kept about 6 mV too little. The new design bench `buf_bus` (the buffer
with the real source switch, a 1 pF bus starting at the far reference, and 1-Cu and 3-Cu nodes
written through real switches, bias from basq_bias) gave the same: 4.7 mV left at the end of the
writes and 192 mV of overshoot at slow_cold; 0.009 mV at typical and 0.006 mV at fast_hot. The
earlier bench `buf_settle` had moved the charge of the written nodes but not the bus itself, so
it never saw a 0.375 V slew of 2 pF.

**Cause:** the pull-up of the buffer's output is its class-A PMOS load, 14 units of the bias
mirror, about 12 uA at slow_cold. On about 2 pF that is 6 mV/ns, slower than the Miller slew of
the first stage, so the first stage swung ST1 to ground while the output slewed. When the output
reached its level, ST1 took about 40 ns to come back and turn MN7 on, and the output kept
rising all that time.

**Fix:** the class-A load of basq_buf went from 14 to 24 units (basq_buf3 keeps 17: it drives at
most 0.125 V steps). In `buf_bus` the rising step leaves 0.005 to 0.006 mV at the end of the
writes at the three corners (the falling one at most 0.018 mV, at slow_cold), with 83 to 97 mV of
overshoot that is over well before the writes open. It costs 12.3 uA per basq_buf at 5 uA of bias (`buf_supply`: 38.0 to
50.4 uA at typical), about 64 uA for the six of them at typical. The lowest phase margin in
`buffer_loop` rose from 53.1 to 61.3 degrees at fast_hot, offset and settling are unchanged
(`buf_offset`, `buf_settle`). A class-AB output (a second PMOS whose gate is coupled to ST1 by a
capacitor and reset to PB in the sample phase) also met the bench at the old current, but needed
a new port to keep `buffer_loop` in the converting state, and was not taken.

Runs: `signoff sim benches/design/buf.toml buf_bus buffer_loop buf_offset buf_settle buf_supply
--corner slow_cold,typical,fast_hot` before and after (schematic).
