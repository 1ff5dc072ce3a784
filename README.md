# BASQ

BASQ is an 8-bit, 500 kS/s telemetry ADC hard macro for a power-management chip, on SKY130 at
1.8 V (1.62 to 1.98 V, -40 to 85 C). It samples a single-ended input on a 2 pF capacitor and
resolves two bits per cycle over four cycles. In every cycle, switched-capacitor reference
blocks split the span between V_TOP and V_BOT into quarters, three comparators decide, and
two of the five levels are copied into the next cycle's V_TOP and V_BOT. Each charge-sharing
node drives its own unity buffer, so no node sits between two buffers, the error of one
cycle is not accumulated by the next, and only the mismatch between the parasitics of the
two nodes of a block remains.

```
            +--------------+  VS   +-----------+  c_th1 ------+
 VIN ------>| basq_sampler |--+--->| basq_comp |--------------+
            +--------------+  +--->| basq_comp |  c_mid ------+--> basq_ctrl --> DOUT[7:0], DVALID, READY
                              +--->| basq_comp |  c_th2 ------+    (SystemVerilog,   ^ CLK RST_N PD
                                   +-----------+                    d_cosim in ngspice)
                                     ^ V_TH1  ^ V_MID  ^ V_TH2                |
 VREFP --+     +-----------------------------------------------------+       | switch, strobe and
 VREFN --+---->| basq_dac: UP quarter | LEFT/RIGHT pair | DOWN quarter|<------+ power-down lines
               |  BUS_T and BUS_B, a split buffer on every node       |         through basq_drv
               +-----------------------------------------------------+
 basq_bias (constant-gm, start-up, power-down) --> bias currents of every buffer and comparator
```

## Results

Figures from `signoff run signoff/basq.toml` in the CI run on a clean clone of commit 7e81f47 (2026-12-25), on
the schematic netlists of the leaf cells with estimated wire loads on the SPICE levels. No
layout is drawn yet, so no figure comes from an extracted netlist, and the model is not built.
The worst corner is named; typical, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V,
85 C) were run unless the row says otherwise.

| row | limit | result | source | status |
|---|---|---|---|---|
| conversion (held inputs, 8 codes) | at most 1 LSB | 1 LSB at all three corners | schematic | met |
| conversion_ramp (16 frames) | at most 1 LSB | 1 LSB, typical only | schematic | met |
| threshold_error | at most 0.5 LSB | 0.273 LSB at slow_cold (0.139 typical, 0.069 fast_hot) | schematic | open: the row holds the drawn basq_refpair |
| threshold_error_mismatch (20 samples) | at most 1 LSB | 0.23 to 0.71 LSB at typical | schematic | open: the row holds the drawn basq_refpair |
| wake_code | at most 1 LSB | 0 LSB at all three corners | schematic | met |
| wake_time | at most 5 us | 4.05 us | schematic | met |
| sleep_current | at most 5 uA | 4.23 uA at fast_hot (1.10 typical, 0.87 slow_cold) | schematic | met |
| power (typical only) | at most 1.2 mW | 0.97 mW; fast_hot is not judged (1.34 mW in a `signoff sim` run before the larger class-A load, doc/notes/power-fast-hot.md) | schematic | met |
| buffer_stability | at least 50 deg | 61.3 deg at fast_hot (70.3 typical, 78.1 slow_cold) | schematic | met |
| bias_startup | at most 1.5 us | 1.05 us at slow_cold | schematic | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | RTL | met |
| logic_routed, logic_slack | 0, at least 0 ns | 0 violations, 0.12 ns | routed controller | met |
| sndr_dc, sndr_nyquist, model_agreement | 46 dB, 46 dB, 0.1 LSB | not built | model | open |
| core_area | stretch | not drawn | layout | open |

Every open item, with its best figure, is in `signoff/pending`. The switch controls of one
frame, from a typical `convert` run (schematic), are plotted in `doc/plots/frame_controls.png`.

Bench times in that CI run (one ngspice thread a run, 8 cores, runs side by side): convert
4.5 to 5 minutes a corner, ramp 8.5 minutes, refgen_mc 3.5 to 4.5 minutes a sample, power 13
minutes, sleep 3.5 minutes and wake 3 minutes a corner, ctrl_flow 2.5 minutes, buffer_loop,
bias_start and the controller benches a few seconds. The sign-off check took 1511 s and the
whole of `.ci/run` 1531 s.

## Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| VIN | analog in | converted within VREFN to VREFP, free to move from VSS to VDD after the sampling instant |
| VREFP, VREFN | analog in | 1.35 V and 0.85 V from the bench, so the LSB is 1.953 mV |
| CLK | in | 32 MHz, 64 cycles a conversion |
| RST_N | in | asynchronous reset, low active, released synchronously |
| PD | in | high puts the macro to sleep at once, without the clock |
| DOUT[7:0] | out | last code, binary, held until the next |
| DVALID | out | one CLK cycle high for each new code |
| READY | out | high while awake and converting |

After RST_N or PD is released, the controller waits 64 cycles (2 us) for the bias and the
buffers, with the switches in the sample phase so that every node is written and every buffer
stores its offset, then raises READY and starts converting. The first DVALID follows about 4 us after
the release.

## Frame

A conversion is one frame of 64 CLK edges, numbered from the edge that starts it. Cycle k of
the four starts at edge b = 15 + 14 (k - 1).

| edges | what happens |
|---|---|
| 0 to 12 | every node is written from its bus, the sampler tracks VIN, the comparators auto-zero until edge 12 |
| 13 | the write switches open |
| 14 | the reference and sampler switches open, VS is held |
| b to b+5 | the generating pair and both quarters share; the comparators strobe at b+5 |
| b+6 | the three decisions are registered, and q is decoded from the registers alone |
| b+7 to b+13 | two levels are driven onto BUS_T and BUS_B; the buses stay driven one edge past the writes |
| b+8 to b+12 | the other nodes are written from the buses |
| 0 of the next frame | DOUT takes the code and DVALID is high for one cycle |

## Layout of the repository

| folder | content |
|---|---|
| cells | xschem leaf cells (buffers, switches, drivers, comparator, sampler, bias), drawn by hand |
| spice | hand-written SPICE levels above the leaf cells, and the controller's two netlists |
| rtl | the controller in SystemVerilog, its clock gate and its d_cosim wrapper |
| benches | ngspice decks of the sign-off rows, design benches in benches/design, controller benches in benches/ctrl |
| layout | the Magic script of the drawn reference pair, basq_refpair |
| tools | the threshold, pair-level and parasitic measurements, the netlist and stimulus generators, plots |
| flow | synthesis of the controller to sky130_fd_sc_hd |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review, design notes, the crossings and plots |
| tests | the measurement's tests, their cases and the planted faults |

## Building and testing

The project needs the open tools of this machine: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator,
Icarus Verilog, Yosys with read_slang, and the SKY130 kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command, which judges what the project builds. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`.

    make convert    # builds everything, runs one short conversion at typical and prints the codes
    make test       # signoff run on every configuration in signoff/, then the project's tests

`make layout` draws the reference pair into build/layout, `make design` runs the block design
benches and `make crossings` runs the shortest bench of each block and the converter at the
crossings of the supply, temperature and process ranges (doc/crossings.md). Those two are
outside CI. `.ci/run` installs the
Python packages, checks the tools, runs `make test` and prints the pending list.
