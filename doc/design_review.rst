Design review
=============

The plan was reviewed before design work by reviewers who had not written it. Each row is a
fault that they showed with a concrete case, the fix that went into the plan, and the run
that covers it now. "Open" means the covering run does not exist yet or misses its target.
Cases R20 to R22 came from a second reading of the plan and the specification, and R23 to R32
from runs of the converter.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - Code 198 at typical. The sample phase ended on the edge where cycle 1 shared, so
       VREFP reached VREFN through write, share and write switches, offset storage ended
       while a node was still moving, and cycle 4 never opened its shares.
     - serious
     - Fixed edge order: storage ends at 12, reference and write switches open at 13, the
       sampler at 14, shares close at 15, and cycle 4's shares open at 63.
     - ``ctrl_tb`` checks the frame against an ideal generator. ``convert`` writes one
       frame's controls; ``doc/plots/frame_controls.png`` plots the first frame of
       ``signoff sim signoff/basq.toml convert --corner typical`` (schematic, made by
       ``tools/plot_frame.py``).
   * - R2
     - Code 198, cycle 1. A bus source connected on the edge where UP's share opened, and
       the floating bus kicked UP lo's buffer (about 1.1 mV).
     - serious
     - Sources connect one edge after the shares open.
     - ``ctrl_tb`` (no source during a share), ``convert`` and ``refgen_mc`` thresholds.
   * - R3
     - The power row could not include the controller, because d_cosim draws no current.
     - serious
     - The power and sleep benches run the controller as the kit's standard cells.
     - ``power`` and ``sleep`` with ``build/synth/basq_logic_cells.spice``.
   * - R4
     - Code 27. The preamplifier gates take input-dependent charge from the floating VS
       when the comparators leave auto-zero (about 1 mV).
     - serious
     - 2 pF hold capacitor, at most 0.4 fC of input-dependent charge per comparator, VS
       printed at every strobe.
     - ``convert`` prints the VS drift of every frame and the worst VS error. The design bench
       ``comp_kick`` (schematic, three corners) gives 0.19 to 0.21 fC of input-dependent charge
       with the reference far from VS, after the comparator's reference input was held on VS
       until the sampling instant and its input pair narrowed to W = 1 um
       (doc/notes/comp-gate-charge.md). Met.
   * - R5
     - Code 108 at fast_hot. The budget counted three writes and no share openings, and let
       the cycle-1 parasitic error shrink. The chain summed to 1.3 to 1.6 mV.
     - serious
     - Budget by chain (4 passes, 4 writes, 3 share openings, 4 holds, the inherited
       parasitic error), 0.81 mV in all.
     - ``convert`` threshold error at every corner.
   * - R6
     - A write switch opening on a node at 1.35 V at fast_hot leaves about 2.7 mV.
     - serious
     - Half-size dummies trimmed on the bench, NMOS and PMOS charge balanced near
       1.10 V, 0.03 mV per event as the target. The planned slow turn-off made it worse
       (up to 0.25 mV), because the node-side dummies form their channel after the switch
       is open, so the writes use the fast driver.
     - The basq_tg charge bench: at most 0.025, 0.094 and 0.182 mV per event over 0.85 to
       1.35 V at typical, slow_cold and fast_hot, alone on a stiff bus, since its main devices
       are two fingers of the dummies' unit. Open, against 0.03 mV. In the converter every
       write opening left 0.40 to 0.52 mV (a typical convert run with the nodes printed),
       because six to eight switches open on one bus at once; see R26. In the drawn pair the
       writes and share openings together leave at most 0.18 to 0.24 LSB on a level
       (``pair_level``, extracted, three corners).
   * - R7
     - Sleep at fast_hot with CLK running. About 60 clocked flops draw about 50 uA, which
       d_cosim hides.
     - serious
     - PD acts without the clock, a latch clock gate stops every register but the PD
       synchronizer, and the sleep bench runs standard cells with CLK toggling.
     - ``sleep`` at every corner.
   * - R8
     - ``refgen_mc`` with 20 samples. 0.35 mV rms of random error passes about two runs in
       three.
     - serious
     - Random part held to 0.28 mV rms and the systematic part to 0.81 mV.
     - ``refgen_mc`` with 20 samples.
   * - R9
     - The model with mismatched comparators. About 4 to 5 mV rms of preamplifier offset
       gives bubbles in cycle 4 and about 35 dB SNDR.
     - serious
     - Every preamplifier is auto-zeroed in the sample phase, at most 0.3 mV rms residual.
     - The design bench ``comp_offset`` with 20 mismatch samples at typical (seed 1, schematic):
       0.45 to 0.46 mV rms at 0.85, 1.10 and 1.35 V after the latch pair went to W = 32 um.
       Open against 0.3 mV, with the attempts in doc/notes/comp-offset-mismatch.md. The model
       bench drew 0.56, 0.55 and 1.65 mV rms at typical, slow_cold and fast_hot (R37): at
       fast_hot the preamplifier's low-Vt cascodes lost their headroom with the larger bias
       current. The cascodes are now standard-Vt and the auto-zero switches of the latch inputs
       low-Vt, since the standard-Vt switches failed to pass IBIAS at slow_cold
       (doc/notes/comp-offset-fast-hot.md). The model bench now draws 0.51, 0.56 and 0.60 mV rms
       (CI run of 919ca93), and ``comp_offset`` gives 0.46 to 0.49 mV rms at
       typical over 20 samples (``signoff sim`` on the netlist of 69f64aa). Still open against 0.3 mV: sndr_dc is met at every corner with the
       bench's draw (46.36 dB at fast_hot), but over 200 draws of the model only 38.5 % reach 46 dB
       at fast_hot and 72.0 % at typical (``make model-mismatch``, doc/datasheet.md).
   * - R10
     - Code 2, cycle 4. Offset storage in the feedback path leaves the inverting input on
       the storage capacitor, so the follower's gain is 1 + Cp/C_os (about 1 mV).
     - serious
     - The buffer stays a plain follower. The offset is nulled through an auxiliary pair
       whose gates hold the correction on two equal capacitors.
     - The design bench ``buf_offset``: after storage the follower error is at most
       0.015 mV at any level of the span and corner, and it changes by at most 0.004 mV
       over the span (gain error), ``convert``.
   * - R11
     - A q = 3 write at slow_cold. At 15 MHz, settling 0.375 V to 0.03 mV takes about
       119 ns of a 125 ns write, with slewing on top.
     - serious
     - Writes last five cycles (156 ns), the buffer's unity bandwidth is at least 20 MHz.
     - ``buffer_loop`` at every corner, ``convert`` at slow_cold. The design bench
       ``buf_settle`` leaves at most 0.011 mV at the end of a write at the three corners,
       but the storage loop's unity-gain frequency is 3.9 to 4.6 MHz, below the 20 MHz of
       the plan; open as a budget, not as a miss of the write. At the five crossings
       ``buf_settle`` leaves at most 0.022 mV (doc/crossings.md).
   * - R12
     - ``buffer_loop`` covered only basq_buf as a follower.
     - minor
     - Both buffer cells in the follower and storage loops, lowest margin printed.
     - ``buffer_loop``: lowest margin 61.3 degrees at fast_hot, with a bus behind its
       source switch on each follower (design run of buf.toml, schematic, after R30).
   * - R13
     - ``model_agree`` had no transistor threshold errors to compare with.
     - minor
     - ``model_agree`` simulates basq_dac with the extracted pair on the sequences of codes 27,
       62, 108, 177, 193 and 198 itself, at reltol 1e-5 (doc/notes/model-agree-tolerance.md).
     - ``model_agree`` at every corner: 0.016, 0.097, 0.016 and 0.066 LSB at typical,
       slow_cold, fast_hot and ss_cold_high against 0.1 LSB (CI run of 919ca93). Done.
   * - R14
     - Fast and hot at low supply. An off PMOS sits only 0.27 V above a node at 1.35 V.
     - minor
     - Hold droop is run at this crossing, and the PMOS is lengthened if it misses.
     - The basq_tg hold bench: 0.011 mV in 2 us at fast_hot, 0.179 mV at ff, 85 C and
       1.62 V, and ``convert`` at that crossing gives 0.586 LSB of threshold error (schematic
       pair). The other switches tried are in doc/crossings.md. Open.
   * - R15
     - Slow_cold, nodes at 0.85 to 1.0 V. A source switch sized like a write switch gives
       about 20 ns into the bus.
     - minor
     - Source and VREFN switches sized for this point.
     - The design benches ``tg_ron`` and ``tg_src``: a write switch reaches 37 kOhm at
       slow_cold (7.4 ns on 200 fF), a source or reference switch 2.66 kOhm.
   * - R16
     - The multiplexer moves VIN to VSS during a hold at fast_hot, and the off sampler
       leaks about 3 nA.
     - minor
     - The sampler stays off against any VIN, with its stress rule stated as gate to
       channel and drain to source.
     - The design bench ``sampler_droop``: at most 0.009 mV with VIN stepped to VSS or
       VDD during a hold, at the three corners.
   * - R17
     - The bench codes missed the worst cases: (0,3,3,x) and (3,0,0,x) from the storage
       points, (1,0,0,x) and (2,3,3,x) under mismatch.
     - minor
     - ``convert`` adds codes 62 and 193, ``refgen_mc`` plays 27, 65, 108, 177, 190 and 198.
     - ``convert``, ``refgen_mc``.
   * - R18
     - At +13 both MID multiplexer selects change on one edge.
     - minor
     - The multiplexer breaks at +13 and makes at the next share edge.
     - ``ctrl_tb`` fails on a change-over in one edge.
   * - R19
     - Read at the strobe, a threshold includes the comparator's kickback.
     - minor
     - A threshold is read just before the strobe driver crosses mid-rail.
     - ``tests/test_measure.py`` (kickback after the edge is not read).
   * - R20
     - CLK stopped, PD pulsed and released, CLK restarted, or a 20 ns PD pulse between two
       edges. The synchronizer never saw PD, so the controller resumed its old frame with
       READY high and no wait, on drifted nodes and a restarting bias.
     - serious
     - PD sets the synchronizer asynchronously and its release is clocked, and the
       synchronizer holds every other register in reset, so READY falls and the full
       wait follows.
     - ``ctrl_tb``: the short pulse and the pulse with CLK stopped.
   * - R21
     - A late c_mid rises just before the read edge. The q[1] register takes 1 while the
       multiplexer for q[0] still passes c_th2, so q = 3 instead of 2 (code 192 for 128).
     - serious
     - Each comparator output is registered once at the read edge and q is decoded only
       from those registers. DOUT and DVALID update one edge later (edge 0 of the next
       frame).
     - ``ctrl_tb`` (every code through the registered decode), ``convert``.
   * - R22
     - PD arrives about two cycles before edge 63. DVALID rises at 63 and the gated clock
       never lets it fall, so the same code is taken as new for the whole of sleep.
     - serious
     - The synchronizer, set at once by PD, clears DVALID and READY asynchronously.
     - ``ctrl_tb`` raises PD in each of the 64 cycles of a frame and checks both outputs
       during sleep and after release.
   * - R23
     - Code 2 at typical. The reference switches opened on the edge where the writes opened,
       and the sources on the edge where the recycling writes opened. The released bus
       jumped by 11 to 24 mV while the writes were closing, and the nodes kept up to 4 mV.
     - serious
     - The reference switches open at 14 with the sampler, the sources one edge after their
       writes.
     - ``ctrl_tb`` fails on a bus released on the edge of its writes, ``convert``.
   * - R24
     - Codes up to 2 LSB wrong at typical with every threshold within 0.28 LSB. The
       preamplifier had a 3 MHz bandwidth, so a threshold that had just moved by a share
       still looked like its old value at the strobe 156 ns later.
     - serious
     - The capacitors between the preamplifier outputs went from 200 fF to about 35 fF:
       11 to 17 MHz, 0.12 to 0.16 mV rms of input noise.
     - The design benches ``comp_speed`` (4.6 to 6.2 ns for 0.2 mV, the input stepping
       25 ns before the strobe) and ``comp_noise``, ``convert`` (doc/notes/comp-preamp-bandwidth.md).
   * - R25
     - 1.36 mA in sleep at fast_hot. ngspice folds names to lower case, so every switch
       driver in the SPICE levels had its input shorted to its output, and in power-down the
       drivers on PD held the line at mid-rail.
     - serious
     - The driven nets carry the suffix ``_d``; ``tools/netcase.py`` finds names that fold to
       one node.
     - ``make netlists`` and ``tests/test_netcase.py``, ``sleep`` (doc/notes/levels-folded-names.md).
   * - R26
     - With the drivers separated, every threshold rose by about 0.25 LSB a cycle, to
       0.95 LSB in cycle 4 at typical. Six to eight write switches open on one bus at once,
       and their channel charge moves the bare bus while they are still partly on.
     - serious
     - A 1 pF capacitor on each bus.
     - The tg_charge bench with six switches on one bus (0.31 mV on 85 fF, 0.11 mV on 1 pF),
       ``convert``, ``buffer_loop`` with the bus behind its source switch.
   * - R27
     - Code 255 for every input at slow_cold. The start-up's sense node had its pull-up gated
       by its own inverse, so with the core off both sides were leakage, and at ss and -40 C
       the bias stayed at 2.5 pA with the kick off.
     - serious
     - The pull-up is always on (about 1 uA at fast_hot), so only core current ends the kick.
     - ``convert`` at slow_cold, ``bias_start``, a transient of basq_bias started in the stuck
       state (doc/notes/bias-false-state-cold.md).
   * - R28
     - ``refgen_mc`` sample 2 at typical, first frame 29 LSB off. The switches were all open
       during the wake-up wait, so the nodes floated at whatever they held (0.26 V here, below
       the buffers' input range) and the buffers needed more than the first sample phase to
       come back.
     - serious
     - The wait holds the sample phase of edge 0: the buses carry VREFP and VREFN into every
       node, the buffers store their offsets and the comparators auto-zero.
     - ``ctrl_tb`` fails on a wait without the sample phase, ``refgen_mc``, ``wake``
       (doc/notes/ctrl-wake-sample-phase.md).
   * - R29
     - Codes 53 LSB wrong at slow_cold. With VIN at 1.23 V or 1.35 V the sampler's boost stopped
       half-way (G at 1.71 V, CT at 2.39 V), because the NMOS that pull MT2's gate P to the
       capacitor bottom lose their drive at a high VIN while MPC still pulls P up. VS kept the
       previous frame's input.
     - serious
     - A PMOS from P to the capacitor bottom, gated by TRB, whose drive grows with VIN.
     - ``convert`` at slow_cold, the sampler design benches at three corners
       (doc/notes/sampler-bootstrap-stuck.md).
   * - R30
     - Thresholds 2.3 to 2.9 LSB low at slow_cold after q = 3 in cycle 1. UP's 1-Cu buffer
       slewed 0.375 V onto BUS_B, still at VREFN, with only its class-A load pulling up; ST1
       fell to ground, the bus overshot by 190 mV and was 6 mV short when the writes opened.
     - serious
     - The class-A load of basq_buf went from 14 to 24 mirror units (about 64 uA more for the
       six buffers at typical).
     - The design bench ``buf_bus`` (0.005 to 0.018 mV left at the three corners, was 4.7 mV at
       slow_cold), ``convert`` at slow_cold (doc/notes/buf-bus-slew.md).
   * - R31
     - Power 1.34 mW at fast_hot, above the 1.2 mW that the specification sets at typical.
       The constant-gm bias gives about 40 % more current at ff and 85 C than at typical,
       and every buffer and comparator scales with it.
     - minor
     - None tried yet; a bias resistor with a positive temperature coefficient, or a class-AB
       buffer output in place of the larger class-A load.
     - ``power`` at typical: 0.97 mW, met (after R30 and R32). The fast_hot figure is from a
       run of the same bench before R30 and gates nothing (doc/notes/power-fast-hot.md).
   * - R32
     - No code in the ``power`` bench. The controller as standard cells never left its
       wake-up wait: one dlclkp_1 drove the gated clock of about 70 flip-flops with no clock
       tree, the 1.4 ns edge let the counter's flip-flops race through, and the count never
       reached 63.
     - serious
     - A dlclkp_4 gate followed by a clkbuf_16.
     - ``power`` and ``sleep`` (doc/notes/logic-gated-clock-edge.md), ``ctrl_flow``.
   * - R33
     - Codes 2, 27, 62 and 108 at their centres, fast_hot: each one 1 LSB low. VS sat 0.09 to
       0.43 LSB below VIN at the first strobe and fell by up to 0.35 LSB more in the frame.
     - serious
     - The comparator's reference input stays on VS until the sampling instant, with
       half-size dummies, so the three input pairs are sampled already switched. The input
       pair is W = 1 um. A dummy switch on VS cancels the sampler's pedestal.
     - ``convert`` prints ``vs_err_lsb``: 0.107, 0.105, 0.117 and 0.109 LSB at typical,
       slow_cold, fast_hot and ss_cold_high, every held code converts to its own (CI run of
       commit 919ca93, extracted pair, doc/notes/sampler-pedestal.md, comp-autozero.md). Met.
   * - R34
     - Every leaf cell was a grid of devices joined by labels, typed out by a general
       schematic writer.
     - serious
     - Every leaf cell drawn by hand as a schematic, the writer removed.
     - netgen matched each redrawn cell uniquely against the netlist of commit 397b917 before
       any change, recorded in each cell's note. Done.
   * - R35
     - ``refgen_mc``'s operating point converged only by gmin stepping or the transient
       fallback, with every switch open.
     - minor
     - The bench starts with every node at 0 V as the supply switches on (``uic``), and the
       wake-up wait writes every node before the first frame.
     - ``refgen_mc`` (doc/notes/refgen-defined-start.md). Done.
   * - R36
     - ``sleep`` at fast_hot: 4.23 uA of 5 uA with no split between the analog part and the
       controller.
     - minor
     - The bench feeds the two halves through their own ammeters.
     - ``sleep`` prints ``idd_analog_ua`` and ``idd_logic_ua``: 2.81 and 1.34 uA of 4.15 uA at
       fast_hot (CI run of commit 9eb1266). Done.
   * - R37
     - The model's comparator offsets at a corner without mismatch are near zero, while the
       spread over mismatch is the largest SNDR term. signoff turns mismatch on only for a row
       with samples.
     - serious
     - The model bench runs the comparator's and the buffers' offset decks itself over four
       fixed seeds of the kit's mismatch models at the corner (``MC_MM_SWITCH`` and
       ``pre_setseed``), and the model draws its offsets from that spread with a fixed seed.
     - ``model`` at every corner (tools/model_blocks.py). The comparators' spread over 12 draws
       was 1.65 mV rms at fast_hot (doc/notes/model-comp-offset-fast-hot.md), which left sndr_dc at
       45.1 dB there, and is 0.51, 0.56 and 0.60 mV rms at typical, slow_cold and fast_hot since
       the comparator change of R9. Done.
   * - R38
     - ``model_agree`` with noise in the model differs from silent transistors by about 0.33 LSB
       at its worst threshold.
     - serious
     - ``model_agree`` makes its own block simulations, runs the model noise-free with the
       corner's nominal offsets, and plays codes 27, 62, 108, 177, 193 and 198. The block
       simulations also measure the couplings of the drawn pair's nodes, the closed and first
       shares and the sample-phase writes (doc/notes/model-event-coupling.md).
     - ``model_agree``: see R13. Done.
   * - R39
     - A code centre at slow_cold with 0.25 LSB of VS error and 0.273 LSB of threshold error
       converts one code low.
     - serious
     - One budget for the sum: worst VS error plus worst threshold error under 0.45 LSB.
     - ``convert`` in the CI run of commit 919ca93 (extracted pair, nine codes): VS error 0.107,
       0.105, 0.117 and 0.109 LSB and threshold error 0.192, 0.328, 0.274 and 0.447 LSB at
       typical, slow_cold, fast_hot and ss_cold_high, so the sum is 0.30 to 0.44 LSB at the
       signed-off corners and 0.556 LSB at ss_cold_high, where every code still converts right.
       Open at ss_cold_high. The drawn pair first gave 0.42 to 0.44 LSB of threshold error, from
       coupling between the nodes of a block inside the share switch
       (doc/notes/layout-held-node.md).
   * - R40
     - Crossings with typical transistors and both passive extremes show nothing.
     - serious
     - The passive crossings are ss, 1.62 V, -40 C with low passives and ff, 1.98 V, 85 C with
       high ones.
     - ``make crossings`` and doc/crossings.md: every block meets its targets there. The
       misses are at ff, 1.62 V, 85 C (R14, and 81.5 dB of buffer gain against 82 dB).
   * - R41
     - A layout slip of 0.3 fF on one node is caught by nothing.
     - serious
     - The layout fault is a Cu unit drawn 2 % small, which LVS refuses.
     - The fault of ``signoff/basq_refpair.toml`` (tests/faults/refpair_cu_small.patch). Done.
   * - R42
     - The datasheet said that nothing toggles in sleep with CLK running, and gave sleep and
       sampler-stress figures without their conditions.
     - minor
     - The clock gate and synchronizer toggle, and each figure states its conditions.
     - Datasheet, README and pending. Done.
   * - R43
     - Slow transistors, 1.98 V, -40 C: the first share lifts its level, and code 130 reads
       0.572 LSB of threshold error.
     - minor
     - Every node switch made of unit devices, main two and dummy one.
     - ``threshold_error_ss_cold_high`` in signoff/basq.toml
       (doc/notes/switch-units-cold-high.md). Done.
