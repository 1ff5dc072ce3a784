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

The datasheet, [doc/datasheet.md](doc/datasheet.md), has every row and printed figure with its
minimum, typical and maximum, and the plots. The rows below are from `.ci/run` on a clean clone of
commit 919ca93 (2026-12-26): `signoff run signoff/basq.toml` and `signoff run
signoff/basq_refpair.toml`, both SIGNOFF PASS. The reference pair basq_refpair is drawn
(layout/basq_refpair.tcl) and every converter bench simulates its C-only extraction. The other
blocks are the schematic netlists of the leaf cells, with estimated wire loads on the SPICE levels.
The SNDR rows run the real-number model (model/basq_model.sv) under the controller's RTL, with
every parameter from block simulations at the corner. The worst corner is named; typical,
slow_cold (ss, 1.62 V, -40 C, high R and C), fast_hot (ff, 1.98 V, 85 C, low R and C) and
ss_cold_high (ss, 1.98 V, -40 C, typical R and C) were run unless the row says otherwise.

| row | limit | result | source | status |
|---|---|---|---|---|
| threshold_error | at most 0.5 LSB | 0.447 LSB at ss_cold_high (0.192 typical, 0.328 slow_cold, 0.274 fast_hot) | extracted pair | met |
| threshold_error_ss_cold_high (project row) | at most 0.5 LSB | 0.447 LSB | extracted pair | met |
| threshold_error_mismatch (20 samples) | at most 1 LSB | 0.19 to 0.49 LSB at typical | extracted pair | met |
| conversion (held inputs, 9 codes) | at most 1 LSB | 0 LSB at all four corners | extracted pair | met |
| conversion_ramp (16 frames) | at most 1 LSB | 1 LSB, typical only | extracted pair | met |
| wake_code | at most 1 LSB | 0 LSB at all four corners | extracted pair | met |
| wake_time | at most 5 us | 4.05 us | extracted pair | met |
| sleep_current (CLK running at 32 MHz, controller on the kit's cell netlists) | at most 5 uA | 4.15 uA at fast_hot, of which 2.81 uA analog and 1.34 uA controller (1.10 typical, 0.87 slow_cold, 1.11 ss_cold_high) | extracted pair | met |
| power (typical only) | at most 1.2 mW | 0.973 mW | extracted pair | met |
| buffer_stability | at least 50 deg | 61.3 deg at fast_hot (70.3 typical, 78.1 slow_cold, 72.7 ss_cold_high) | schematic | met |
| bias_startup | at most 1.5 us | 1.05 us at slow_cold | schematic | met |
| sndr_dc | at least 46 dB | 46.36 dB at fast_hot (47.28 typical, 47.86 slow_cold, 47.33 ss_cold_high), mismatch seed 1 | model | met |
| sndr_nyquist | stretch, 46 dB | 46.44 dB at fast_hot (47.32 typical, 47.80 slow_cold, 47.21 ss_cold_high) | model | printed |
| model_agreement | at most 0.1 LSB | 0.097 LSB at slow_cold (0.016 typical, 0.016 fast_hot, 0.066 ss_cold_high) | model against extracted pair | met |
| logic_bench, logic_reset | 0 | 0 failures around the model, 0 unknown outputs | RTL and model | met |
| logic_routed, logic_slack | 0, at least 0 ns | 0 violations, 0.12 ns | routed controller | met |
| pair_level (drawn pair alone) | at most 0.5 LSB | 0.241 LSB at typical (0.176 slow_cold, 0.220 fast_hot) | extracted pair | met |
| pair_cp_difference | stretch | 0.0002 % of Cu | extracted pair | printed |
| core_area, pair_area | stretch | 34364 um2 (219.4 x 156.6 um) | layout | printed |

The SNDR rows run one draw of the offsets (mismatch seed 1). The spread over 200 draws of the
model is open in `signoff/pending`, and the datasheet has it.

The convert bench also prints the worst error of the held input VS against VIN: 0.107, 0.105,
0.117 and 0.109 LSB at typical, slow_cold, fast_hot and ss_cold_high. VS error plus threshold
error stays under 0.44 LSB at the three signed-off corners and reaches 0.556 LSB at
ss_cold_high, where every code of the bench still converts right; this is open in
`signoff/pending`. The drawn pair passes both DRC decks (KLayout and Magic's full rules), LVS and
Magic's antenna check (`make layout`), and its planted fault, a unit capacitor drawn 2 % small, is
caught by LVS. The three planted faults of signoff/basq.toml are caught: the sleep synchronizer
without its asynchronous set (logic_bench), the buffer's Miller capacitor at a tenth
(buffer_stability), and one unit of a quarter's three-unit node wired to its one-unit node
(sndr_dc).

![The drawn reference pair](doc/plots/basq_refpair.png)

The pair is 4 x 4 units of MIM in the middle, with la and lb on one diagonal of the core and ra
and rb on the other, twelve dummies around them, a buffer with its write and source switch in
each quarter, and the share switches split into an NMOS half above the array and a PMOS half
below it (doc/notes/layout-refpair.md). Every switch on a charge-sharing node is built of unit
devices, two for a main device and one for each dummy (doc/notes/switch-units-cold-high.md).

Every open item, with its best figure, is in `signoff/pending`. The crossings of the ranges
are in doc/crossings.md. The switch controls of one frame, from a typical `convert` run
(schematic), are plotted in `doc/plots/frame_controls.png`.

Times in that CI run (one ngspice thread a run, 8 cores, runs side by side, nothing else running):
the spec rows of signoff/basq.toml took 3240 s and its planted faults 508 s,
signoff/basq_refpair.toml under a minute, the tests 20 s, and the whole of `.ci/run` 3823 s.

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
| model | the real-number model of the analog part, its top around the controller, and the decks of its block simulations |
| tools | the threshold, pair-level, parasitic, SNDR and linearity measurements, the model's block simulations and benches, the netlist and stimulus generators, plots |
| flow | synthesis of the controller to sky130_fd_sc_hd |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | datasheet, design review, design notes, the crossings and plots |
| tests | the measurement's tests, their cases and the planted faults |

## Building and testing

The project needs the open tools of this machine: ngspice 45 with d_cosim, xschem, Magic, Netgen, KLayout, Verilator,
Icarus Verilog, Yosys with read_slang, and the SKY130 kit under `$PDK_ROOT`. It also needs
`signoff`, the sign-off command, which judges what the project builds. Only a last line of
SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`.

    make convert    # builds everything, runs one short conversion at typical and prints the codes
    make test       # signoff run on every configuration in signoff/, then the project's tests

`make model-linearity`, `make model-spectrum` and `make model-mismatch` run the records that are
too long for CI on the model (a slow ramp for INL and DNL, a 16384-point spectrum, and 200
mismatch draws), each with the parameters of a `model` run at typical, slow_cold and fast_hot.
`make layout` draws the reference pair into build/layout and fails on any violation of Magic's
antenna check, `make design` runs the block design
benches and `make crossings` runs the shortest bench of each block and the converter at the
crossings of the supply, temperature and process ranges (doc/crossings.md). Those two are
outside CI. `.ci/run` installs the
Python packages, checks the tools, runs `make test` and prints the pending list.
