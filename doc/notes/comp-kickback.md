# basq_comp: latch kickback through the reference-side gate

At slow_cold with 0.85 V inputs the first preamplifier without cascodes decided 0.2 mV the wrong way
(comp_speed at slow_cold, schematic). When STROBE rises, the StrongARM inputs LA and LB drop by about 90 mV in
common mode, and CA and CB carry that step onto the preamplifier outputs. Through the drain-gate capacitance it
reached both input gates. The INP gate sits on 2 pF, but the reference-side gate GN is only a gate behind a
weak transmission gate, so GN moved and the preamplifier turned the common-mode kick into about 9 mV of
differential at the latch. We added a low-Vt cascode (M3, M4, gates on VDD) above the input pair. The
differential kick fell to about 0.5 mV at the latch input and the decision came out right at all three input
levels.
