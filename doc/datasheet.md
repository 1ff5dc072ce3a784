# BASQ datasheet

BASQ is an 8-bit, 500 kS/s analog-to-digital converter macro for telemetry on a power-management
chip, built on SKY130 for a 1.8 V supply. It converts one single-ended input every 2 us against
a 0.5 V reference span, sleeps between bursts at a few microamperes, and is ready again within
5 us of waking. An external multiplexer feeds it rail voltages, load currents and die
temperature, and it may switch channels as soon as the input has been sampled.

The converter samples VIN on a 2 pF capacitor and resolves two bits in each of four cycles.
In every cycle a switched-capacitor reference generator makes the three levels that split the
current interval into quarters, three comparators decide, and two of the five levels become
the next cycle's interval. Each charge-sharing node drives its own unity buffer, so no node
sits between two buffers and the generated levels do not depend on the parasitics of the
nodes, only on the difference between the two nodes of a block.

## Block diagram

```
            +--------------+  VS   +-----------+  c_th1 ------+
 VIN ------>| basq_sampler |--+--->| basq_comp |--------------+
            +--------------+  +--->| basq_comp |  c_mid ------+--> basq_ctrl --> DOUT[7:0], DVALID, READY
                              +--->| basq_comp |  c_th2 ------+                 ^ CLK RST_N PD
                                   +-----------+                                |
                                     ^ V_TH1  ^ V_MID  ^ V_TH2                  |
 VREFP --+     +-----------------------------------------------------+          | switch, strobe and
 VREFN --+---->| basq_dac: UP quarter | LEFT/RIGHT pair | DOWN quarter|<---------+ power-down lines
               |  BUS_T and BUS_B, a split buffer on every node       |
               +-----------------------------------------------------+
 basq_bias (constant-gm, start-up, power-down) --> bias currents of every buffer and comparator
```

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V, one domain for the analog part and the controller |
| VSS | supply | ground |
| VIN | analog input | converted between VREFN and VREFP, codes clip outside; free to move from VSS to VDD after the sampling instant |
| VREFP, VREFN | analog input | reference span, 1.35 V and 0.85 V |
| CLK | input | 32 MHz, 64 cycles a conversion |
| RST_N | input | asynchronous reset, active low, released synchronously |
| PD | input | high puts the macro to sleep at once, without the clock |
| DOUT[7:0] | output | last code, straight binary, held until the next |
| DVALID | output | high for one CLK cycle with each new code |
| READY | output | high while the macro is awake and converting |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| supply VDD | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| VREFP | | 1.35 | | V |
| VREFN | | 0.85 | | V |
| span VREFP - VREFN (1 LSB = span / 256) | | 0.5 | | V |
| CLK frequency | | 32 | | MHz |
| conversion rate | | 500 | | kS/s |
| source resistance at VIN (as in every bench) | | 1 | | kOhm |
| source resistance of VREFP and VREFN, with 10 pF at the pins (as in every bench) | | 20 | | Ohm |

The benches drive CLK, RST_N and PD through 50 Ohm with 0.5 ns edges, and load every output
with 10 fF. Ratings outside this table were not simulated.
## Operation

A conversion is one frame of 64 CLK edges. The frame samples VIN, writes VREFP and VREFN into
every charge-sharing node while the buffers and comparators store their offsets, and then runs
four cycles of 14 edges each. Cycle k starts at edge b = 15 + 14 (k - 1).

| edges | what happens |
|---|---|
| 0 to 12 | every node is written from its bus, the sampler tracks VIN, the buffers and comparators store their offsets |
| 13 | the write switches open |
| 14 | the reference switches and the sampler open, so VIN is held on VS (the sampling instant) |
| b to b+5 | the generating pair and both quarters share, and the comparators strobe at b+5 |
| b+6 | the three decisions are registered and the cycle's two bits decoded |
| b+7 to b+13 | two of the five levels drive BUS_T and BUS_B, and the other nodes are written from them (b+8 to b+12) |
| 0 of the next frame | DOUT takes the code and DVALID is high for one cycle |

The code of a frame appears at the start of the next one, so the latency from the sampling
instant to DVALID is 50 CLK cycles (1.56 us). VIN may move anywhere from VSS to VDD once it has
been sampled, so an external multiplexer can switch to its next channel from edge 15 on.

The code is straight binary, DOUT = floor((VS - VREFN) / LSB) clipped to 0 and 255, with
LSB = (VREFP - VREFN) / 256 = 1.953 mV. Two bits are decided per cycle with no redundancy, so a
wrong decision in an early cycle is not corrected later.

### Power-down and wake-up

PD acts without the clock. It opens every switch, turns the sampler off and stops the bias
generator, and with it every buffer and preamplifier. A clock gate stops every register except
a two-stage synchronizer on PD. With CLK running, the clock gate and the synchronizer still
toggle, and they draw the controller's share of the sleep current. When PD falls
the bias restarts, and the controller holds the sample phase for 64 CLK cycles so that every
node is written and every buffer and comparator stores its offset. READY then rises, and the
first DVALID follows one frame later, about 4 us after the release. The first code is a valid
conversion of the input held at its sampling instant.

RST_N low has the same effect as PD on the controller, but leaves the analog part powered.

![Wake-up after PD is released](plots/wake.png)

## Electrical characteristics

Every figure below was printed by the CI run of commit 919ca93 (`.ci/run` on a clean clone,
`signoff run signoff/basq.toml` and `signoff run signoff/basq_refpair.toml`), unless the row says
otherwise. The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, high R and C),
fast_hot (ff, 1.98 V, 85 C, low R and C) and ss_cold_high (ss, 1.98 V, -40 C, typical R and C). Min
and max are over the four corners (the drawn pair alone: the first three), with the corner that gave
each; a row with only a typical value runs at typical alone. The source says what was simulated:

- *extracted pair*: the whole converter on transistors, with the drawn LEFT/RIGHT reference pair as its
  C-only extraction and every other block from its schematic with estimated wire loads, and the
  controller as the kit's standard cells (power, sleep) or through d_cosim (the others);
- *schematic*: the block's own bench on its schematic netlist;
- *model*: the real-number model driven by the controller's RTL, with every parameter from block
  simulations at the corner (schematics, and the extracted pair for its nodes' capacitances);
- *RTL* and *routed*: the controller alone.

| quantity | spec row | min | typical | max | limit | source |
|---|---|---|---|---|---|---|
| threshold error, every level of four cycles, 9 held inputs | threshold_error | 0.192 LSB (typical) | 0.192 LSB | 0.447 LSB (ss_cold_high) | at most 0.5 LSB | extracted pair (convert) |
| the same with slow transistors at 1.98 V and -40 C, typical R and C | threshold_error_ss_cold_high |  | 0.447 LSB |  | at most 0.5 LSB | extracted pair (convert) |
| error of the held input VS | printed | 0.105 LSB (slow_cold) | 0.107 LSB | 0.117 LSB (fast_hot) | none | extracted pair (convert) |
| drift of VS over the four cycles | printed | 0.195 mV (slow_cold) | 0.212 mV | 0.239 mV (fast_hot) | none | extracted pair (convert) |
| threshold error over mismatch, 20 samples | threshold_error_mismatch | 0.190 LSB (sample 1) |  | 0.488 LSB (sample 10) | at most 1 LSB | extracted pair, kit's mismatch (refgen_mc) |
| code error, 9 held inputs | conversion | 0 LSB, all | 0 LSB | 0 LSB, all | at most 1 LSB | extracted pair (convert) |
| code error, slow ramp of 16 frames | conversion_ramp |  | 1 LSB |  | at most 1 LSB | extracted pair (ramp) |
| threshold error on the ramp | printed |  | 0.209 LSB |  | none | extracted pair (ramp) |
| error of VS on the ramp | printed |  | 0.204 LSB |  | none | extracted pair (ramp) |
| level error of the drawn pair alone | pair_level | 0.176 LSB (slow_cold) | 0.241 LSB | 0.241 LSB (typical) | at most 0.5 LSB | extracted pair alone (pair) |
| difference of the pair's node parasitics | pair_cp_difference | 0.0002 % of Cu, all | 0.0002 % of Cu | 0.0002 % of Cu, all | stretch | extraction of the drawn pair (pair_cp) |
| first code after PD is released, error | wake_code | 0 LSB, all | 0 LSB | 0 LSB, all | at most 1 LSB | extracted pair (wake) |
| PD release to the first DVALID | wake_time | 4.05 us, all | 4.05 us | 4.05 us, all | at most 5 us | extracted pair (wake) |
| supply current in power-down, CLK running at 32 MHz, controller on the kit's cell netlists | sleep_current | 0.87 uA (slow_cold) | 1.10 uA | 4.15 uA (fast_hot) | at most 5 uA | extracted pair (sleep) |
| of which the analog part, same conditions | printed | 0.001 uA (slow_cold) | 0.019 uA | 2.813 uA (fast_hot) | none | extracted pair (sleep) |
| of which the controller, same conditions | printed | 0.87 uA (slow_cold) | 1.08 uA | 1.34 uA (fast_hot) | none | extracted pair (sleep) |
| power at 500 kS/s, supply and references | power |  | 0.973 mW |  | at most 1.2 mW | extracted pair (power) |
| of which the analog part | printed |  | 0.912 mW |  | none | extracted pair (power) |
| of which the controller | printed |  | 0.061 mW |  | none | extracted pair (power) |
| of which VREFP and VREFN | printed |  | 0.0007 mW |  | none | extracted pair (power) |
| buffer loop phase margin, heaviest load | buffer_stability | 61.3 deg (fast_hot) | 70.3 deg | 78.1 deg (slow_cold) | at least 50 deg | schematic (buffer_loop) |
| buffer loop unity-gain frequency | printed | 3.91 MHz (slow_cold) | 4.15 MHz | 4.58 MHz (fast_hot) | none | schematic (buffer_loop) |
| buffer open-loop gain | printed | 86.5 dB (fast_hot) | 89.8 dB | 90.8 dB (ss_cold_high) | none | schematic (buffer_loop) |
| bias start-up, the later of supply ramp and PD release | bias_startup | 0.77 us (fast_hot) | 0.88 us | 1.05 us (slow_cold) | at most 1.5 us | schematic (bias_start) |
| bias start-up from PD release | printed | 0.19 us (fast_hot) | 0.22 us | 0.26 us (slow_cold) | none | schematic (bias_start) |
| bias current of each output | printed | 3.52 uA (slow_cold) | 5.09 uA | 7.19 uA (fast_hot) | none | schematic (bias_start) |
| SNDR, full-scale sine near DC, 1024 codes, 7 cycles | sndr_dc | 46.36 dB (fast_hot) | 47.28 dB | 47.86 dB (slow_cold) | at least 46 dB | model (model) |
| SNDR, full-scale sine near Nyquist, 1024 codes, 509 cycles | sndr_nyquist | 46.44 dB (fast_hot) | 47.32 dB | 47.80 dB (slow_cold) | stretch, at least 46 dB | model (model) |
| largest threshold difference, model against transistors | model_agreement | 0.016 LSB (fast_hot) | 0.016 LSB | 0.097 LSB (slow_cold) | at most 0.1 LSB | model and extracted pair (model_agree) |
| worst threshold error of the transistors in that run | printed | 0.192 LSB (typical) | 0.192 LSB | 0.407 LSB (ss_cold_high) | none | extracted pair (model_agree) |
| comparator residual offset after auto-zero, rms of 12 draws | printed | 0.51 mV (typical) | 0.51 mV | 0.60 mV (fast_hot) | none | schematic, kit's mismatch (model) |
| comparator decision noise, estimate from .noise | printed | 0.119 mV (ss_cold_high) | 0.136 mV | 0.142 mV (fast_hot) | none | schematic (model) |
| buffer noise frozen on a write, pair node | printed | 0.22 mV (slow_cold) | 0.30 mV | 0.42 mV (fast_hot) | none | schematic (model) |
| buffer residual offset, rms of 12 draws | printed | 0.022 mV (ss_cold_high) | 0.029 mV | 0.034 mV (fast_hot) | none | schematic, kit's mismatch (model) |
| sampler noise on the held input, estimate from .noise | printed | 0.035 mV (slow_cold) | 0.042 mV | 0.049 mV (fast_hot) | none | schematic (model) |
| hold capacitance on VS | printed | 1777 fF (fast_hot) | 2031 fF | 2303 fF (slow_cold) | none | schematic (model) |
| failures of the controller's self-checking bench around the model | logic_bench |  | 0 |  | 0 | RTL and model (ctrl_tb) |
| unknown outputs after reset | logic_reset |  | 0 |  | 0 | RTL (ctrl_reset) |
| routing violations of the controller | logic_routed |  | 0 |  | 0 | routed (ctrl_flow) |
| worst setup or hold slack, slow and fast corners, 5% derate | logic_slack |  | 0.12 ns |  | at least 0 ns | routed (ctrl_flow) |
| area of the drawn reference pair | core_area, pair_area |  | 34364 um2 |  | stretch | layout |

The SNDR rows run one mismatch draw (seed 1) of the comparators' and buffers' offsets; the spread
over 200 draws is below. Figures named 'printed' have no limit in the specification; the bench
prints them beside the row they explain.

## Linearity and spectrum

The model converts a slow ramp of 16384 points across the span (63 hits per code) and a
16384-point coherent sine at each corner, with noise on and the offsets of mismatch seed 1.
Its parameters are those that the model bench of the CI run of commit 919ca93 made at each
corner (block simulations on the schematics and the drawn pair's extraction), and `make model-linearity`
and `make model-spectrum` ran the model of that commit on them, outside CI.

| corner | DNL | INL | missing codes | SNDR near DC (31 cycles) | SNDR near Nyquist (8191 cycles) |
|---|---|---|---|---|---|
| typical | +0.41 LSB | -0.40 LSB | 0 | 47.50 dB | 47.47 dB |
| slow_cold | +0.41 LSB | +0.47 LSB | 0 | 48.06 dB | 48.02 dB |
| fast_hot | +0.54 LSB | -0.45 LSB | 0 | 46.30 dB | 46.30 dB |

The worst DNL and INL are the largest magnitudes over the codes, with noise on, so part of
them is the noise of a finite histogram. fast_hot is the worst corner: the comparators' noise
and the buffer noise frozen on each write (0.42 mV there against 0.30 mV at typical) are
largest, and with this draw the SNDR keeps 0.30 dB over the 46 dB of the specification.

### Over mismatch

The SNDR rows take one draw of the comparators' and buffers' offsets (seed 1). `make
model-mismatch` ran the same near-DC sine (1024 codes, 7 cycles, noise on) on 200 draws, seeds 1
to 200, at each corner, with the parameters of the same CI run; each draw takes the three
comparators' offsets and the buffers' offsets from the spread that the corner's block simulations
measured.

| corner | least | 10th percentile | median | 90th percentile | best | share at or above 46 dB |
|---|---|---|---|---|---|---|
| typical | 43.34 dB (seed 176) | 45.38 dB | 46.80 dB | 47.73 dB | 48.06 dB | 72.0 % |
| slow_cold | 42.83 dB (seed 176) | 45.09 dB | 46.95 dB | 48.12 dB | 48.43 dB | 72.5 % |
| fast_hot | 42.34 dB (seed 176) | 44.28 dB | 45.76 dB | 46.67 dB | 47.07 dB | 38.5 % |

Seed 1, which the SNDR rows use, is a better draw than most: 52 of the 200 draws are better at
fast_hot, 60 at typical and 43 at slow_cold. Over mismatch the macro does not meet 46 dB at every
corner: 38.5 % of the draws reach it at fast_hot, 72.0 % at typical and 72.5 % at slow_cold. The draws
differ only in their offsets, the noise being drawn from the same fixed seed, and the comparators'
residual offset (0.51 to 0.60 mV rms, against 0.03 mV for the buffers and the 0.3 mV that the
design review allows the comparators) sets the spread. This is an open item.

![INL and DNL of the model](plots/model_linearity.png)

![Spectrum near DC at the worst corner](plots/model_spectrum.png)

## Reference accuracy

The convert bench holds nine inputs, one a frame, at the centres of codes 2, 27, 62, 108, 177,
193, 198, 253 and 130, and reads the three levels that the reference generator makes in each of
the four cycles against their ideal values (`tools/basq_measure.py`). Each cycle's levels are
shared from nodes written with two levels of the cycle before, so the errors of shares and writes
add up, and the spread grows from cycle 1 to cycle 4. The largest is 0.447 LSB, with slow
transistors at 1.98 V and -40 C, against 0.5 LSB, and 0.328 LSB at the signed-off corners
(slow_cold). With slow transistors and a high supply the first share of a frame lifts its levels
by up to 0.38 LSB, from the channel charge of the write switches' dummies near VREFN
(doc/notes/switch-units-cold-high.md). The worst VS error and the worst threshold error then add
up to 0.556 LSB, where every held code of the bench still converts right.

![Threshold error by cycle, extracted pair](plots/threshold_by_cycle.png)

## Power

The power bench converts at 500 kS/s at typical with the controller as the kit's standard cells
on transistors, and reads the analog part, the controller and the two references on their own
ammeters (benches/converter_split.spice). The analog part is split further below from the blocks'
own supply benches at typical (schematic, ``signoff sim`` on the netlists of commit e667bec), which
count in each buffer and comparator the bias current that it takes from basq_bias.

| part | count | current each | power | source |
|---|---|---|---|---|
| unity buffers basq_buf (pair nodes and the quarters' single nodes) | 6 | 50.4 uA | 0.544 mW | buf_supply, schematic |
| unity buffers basq_buf3 (the quarters' three-unit nodes) | 2 | 65.7 uA | 0.237 mW | buf_supply, schematic |
| comparators basq_comp | 3 | 15.0 uA | 0.081 mW | comp_current, schematic |
| bias core of basq_bias | 1 | 15.8 uA | 0.028 mW | bias_corner, schematic |
| sum of the blocks above | | | 0.890 mW | |
| analog part in the converter | | | 0.912 mW | power, extracted pair, CI run |
| controller | | | 0.061 mW | power, extracted pair, CI run |
| VREFP and VREFN | | | 0.0007 mW | power, extracted pair, CI run |
| total | | | 0.973 mW | power, extracted pair, CI run |

The 0.022 mW between the sum of the blocks and the analog part is not split further: it holds the
switch drivers and the sampler, which have no supply bench of their own, and whatever the
converter's loads change in the other blocks against their own benches. The buffers take 80 % of the total:
they run in every phase, since each charge-sharing node keeps its own buffer.

![Power by block at typical](plots/power.png)

## Layout

The drawn core is the LEFT and RIGHT reference pair with its split buffers and switches,
34364 um2 (219.4 x 156.6 um). Its charge-sharing nodes are drawn symmetric on the diagonals of a
4 x 4 array of MIM units with twelve dummies around them, and every converter bench simulates
its C-only extraction. The other blocks are schematics with estimated wire loads.

![The drawn reference pair](plots/basq_refpair.png)

## About the figures and plots

The plots are generated: wake.png, power.png and threshold_by_cycle.png by tools/plot_datasheet.py
from the wake, power and convert run folders of the CI run of commit 919ca93; model_linearity.png
and model_spectrum.png by tools/model_sweeps.py (`make model-linearity`, `make model-spectrum`);
basq_refpair.png is the drawn pair. The table's figures were read from the logs of that CI run
(build/signoff/basq and build/signoff/basq_refpair), and the power split from the blocks' own
supply benches as named there.
