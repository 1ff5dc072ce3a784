# Layout: held node moved by the other node of its block

## What failed

With the drawn pair extracted (C only) in the whole converter, `signoff sim signoff/basq.toml convert --corner typical` read threshold errors that grew with every cycle that decided q = 3. No such growth appears with the pair's schematic. To find the event we ran a scratch copy of the convert deck with two frames (codes 253 and 198), typical corner, that also saves the four nodes, the buffer outputs, both buses and the pair's control lines (build/probe/ext_t extracted, build/probe/sch_t with `--schematic`). Its threshold error was 0.416 LSB extracted against 0.099 LSB on the schematic. The full convert deck with the extracted netlist of that layout included in place of the cell, through a scratch configuration without basq_refpair in its cell list (build/drift/before_t, typical), read 0.417 LSB.

Threshold errors of code 253 (quadrants 3 3 3 1) in that run, th1 mid th2 in LSB, read before each strobe:

| pair | cycle 1 | cycle 2 | cycle 3 | cycle 4 |
|---|---|---|---|---|
| schematic | -0.06 -0.05 -0.01 | +0.00 -0.02 -0.02 | +0.05 +0.04 +0.04 | +0.10 +0.09 +0.09 |
| extracted | -0.07 -0.04 -0.01 | +0.17 +0.11 +0.03 | +0.33 +0.30 +0.24 | +0.42 +0.41 +0.37 |

## Cause

With q = 3 the holder keeps V_TOP on its a node, which floats while its buffer drives BUS_T, and its b node is written from BUS_B with V_TH1. The probes show that the floating a node steps while b is written, and only then. In cycle 1 of code 253, ra rose by 437 uV (OUT_RA by 450 uV) while rb was written from 0.850 V to 1.225 V, and it stayed there. On the schematic ra moved by -4 uV. The step follows the write of b in every cycle: 116 uV on la for a 94 mV write of lb in cycle 2, and 33 uV on ra for 24 mV in cycle 3.

The extracted netlist had 0.332 fF between la and lb, and between ra and rb. On a node of about 290 fF, 0.332 fF times 375 mV is 0.43 mV, which is the step seen. The whole capacitance sat inside the two halves of the share switch. Extracting basq_tgn and basq_tgp alone gave 0.177 fF and 0.155 fF between A and B. Most of it came from first metal, which the device generator puts over the full length of the source and drain stripes of the main device, and from the stripes' way down to their second-metal jogs. The local interconnect of the stripes accounts for about 0.04 fF in each half.

The same scratch run with those two capacitors deleted from a copy of the extracted netlist (build/probe/nomate_t) moved ra by only 12 uV in cycle 1 and read 0.142 LSB. The other couplings of the node, including the 10 fF to INN and 7.5 fF to OUT of its own buffer, do not cause the step, because those nets come back to where they were.

## Fix

The main device of each share-switch half now keeps first metal only on one contact at the bottom end of each stripe (the generator's source and drain via coverage set to the minimum, anchored at the bottom). A first-metal jog leaves that contact at once for the nearer stripe of the dummy on its side, in place of the first-metal run down to a second-metal jog. The devices, their sizes and the outline of the halves did not change, and the floorplan of the pair is the same. In the extracted pair (`signoff extract signoff/basq_refpair.toml basq_refpair`) the nodes of a block now share 0.175 fF.

| figure, extracted | before | after |
|---|---|---|
| la to lb, ra to rb | 0.332 fF | 0.175 fF |
| la, lb total wiring | 82.399, 82.400 fF | 82.024, 82.025 fF |
| ra, rb total wiring | 88.868, 88.869 fF | 88.487, 88.488 fF |
| SH and SH_B on la | 0.116, 0.112 fF | 0.075, 0.067 fF |
| SH and SH_B on lb | 0.113, 0.115 fF | 0.073, 0.070 fF |

A first step kept the second-metal jogs but moved them up to the stripes' bottom contacts. It gave 0.227 fF and 0.329 LSB in the scratch run (build/probe/ext2_t, extracted, typical). We also tried taking the stripes out on local interconnect to contacts 1.1 um apart inside the device's ring, which gave 0.181 fF in an extraction of the two halves alone, no better than the first-metal jog. What is left is mostly the stripes' local interconnect, and a 0.41 um stripe gap leaves no room for a shield.

## Figures after the fix

The scratch run on the new layout (build/probe/ext3_t, extracted, typical) moved ra by 237 uV in cycle 1 and read 0.295 LSB. Code 253 then read +0.10 +0.07 +0.01 in cycle 2 and +0.29 +0.30 +0.25 in cycle 4.

`signoff sim signoff/basq.toml convert --corner CORNER --out build/drift/convert_CORNER` on the extracted pair gave these figures (runs convert_t, convert_sc and convert_fh). The same command with `--schematic` (build/drift/convert_sch_t, convert_sch_sc and convert_sch_fh) gave the schematic column.

| corner | thresh_err_lsb, extracted | vs_err_lsb, extracted | code_err_lsb, extracted | thresh_err_lsb, schematic |
|---|---|---|---|---|
| typical | 0.294 | 0.530 | 1 | 0.146 |
| slow_cold | 0.318 | 0.359 | 1 | 0.273 |
| fast_hot | 0.305 | 0.712 | 1 | 0.115 |

Codes 2, 27 and 62 come out one low at typical and fast_hot, and code 62 at slow_cold. In those frames VS is 0.36 to 0.71 LSB low, and the threshold errors add to it. The VS error does not depend on the pair, since the scratch runs read the same VS error with the extracted and the schematic pair. `signoff run signoff/basq_refpair.toml` on the new layout ended in SIGNOFF PASS (DRC, LVS, the pair bench and the layout fault). Its pair_level row read 0.182, 0.141 and 0.201 LSB at typical, slow_cold and fast_hot (extracted), where the note on charge-sharing nodes coupled to switched nets has 0.184, 0.141 and 0.254 LSB for the layout before.

## What is left

The remaining 0.175 fF still puts about 0.24 mV on the held node for the largest write. At typical the converter reads 0.294 LSB with the extracted pair against 0.146 LSB with its schematic. Only a smaller capacitance between the two terminals of the share switch can remove it, which means other devices there. The write switch has the same structure between the node and its bus (0.28 fF), but a node that keeps its level always drives its own bus, so we did not change it here.
