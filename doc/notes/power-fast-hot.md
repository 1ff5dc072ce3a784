# Power at fast_hot above the typical limit

**Seen:** the `power` bench did not print its figure: its control block multiplied by the
supply node, which it had not saved. The supply current it had measured over the second frame,
with basq_buf's class-A load still at 14 units, was 458 uA at typical (0.83 mW at 1.8 V) and
678 uA at fast_hot (1.34 mW at 1.98 V) (`signoff sim signoff/basq.toml power --corner
fast_hot,typical`, schematic). The class-A load of 24 units (buf-bus-slew.md) adds about 70 uA
at fast_hot. The specification sets its 1.2 mW at typical, where the fixed bench gives 0.97 mW
after the changes of buf-bus-slew.md and logic-gated-clock-edge.md (CI run of `signoff run
signoff/basq.toml`, schematic). The fast_hot figure gates nothing, but a host supplied at
1.98 V and hot sees it.

**Cause:** the constant-gm bias raises its current with temperature, as it must to hold gm.
In the DC operating point of the converter with each block on its own supply source (a debug
copy of the power bench), the reference generator drew 399 uA at typical and 584 uA at
fast_hot, and basq_bias with its eleven outputs 72 uA and 102 uA: both about 40 % more at
fast_hot. The buffers are sized for their speed at slow_cold, so at fast_hot they carry about
40 % more current than they need.

**Fix:** none tried yet. Candidates: a bias resistor with a positive temperature coefficient
(an n-diffusion resistor in place of res_high_po), so that the current rises less at 85 C while
gm still holds at -40 C; or a class-AB output in basq_buf (buf-bus-slew.md), which met the bus
write at slow_cold without the ten extra class-A units.
