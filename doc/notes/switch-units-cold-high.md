# Reference levels lifted with slow transistors at 1.98 V and -40 C

## What failed

With code 130 added to the convert bench, the whole converter with the extracted pair read 0.572 LSB of threshold error with slow transistors at 1.98 V and -40 C and typical resistors and capacitors, against the specification's 0.5 LSB (`signoff sim` on a scratch configuration with that corner, commit be86142). Code 130 came out as 129, and the other seven codes read 0.46 to 0.48 LSB. The same bench with the high passives of slow_cold, at 1.98 V, read 0.466 LSB, so the project row runs at a corner of its own with typical passives. The three signed-off corners read 0.296, 0.411 and 0.326 LSB (typical, slow_cold, fast_hot) with code 130 in the bench.

None of the benches had run slow transistors at the high supply. The crossings were ss at 1.62 V and ff at both supplies.

## Cause

The design bench benches/design/share.sp writes basq_dac from the bench reference, lets every block share once as in cycle 1, and reads how far each shared level lands above the charge-weighted mean of its two nodes. At ss, 1.98 V, -40 C the share of 1.35 V with 0.85 V lifted LEFT by +0.43 LSB, UP by +0.17 and DOWN by +0.53, against -0.10, -0.08 and -0.03 at typical (schematic, commit be86142).

A channel that is on is a nonlinear capacitor on its node. Before a share, the share switch's dummies hold channels at the two written levels. After it, the main device holds one at the shared level, and the write switches' node-side dummies, which are on whenever their switch is open, follow the node. Charge is conserved, so the shared level moves by the curvature of that channel charge over the span, which is largest where a channel is close to its threshold. With slow transistors and the n-well at 1.98 V, the PMOS near 0.85 V is close to its threshold. Scratch copies of the share bench with other switches, LEFT / UP / DOWN in LSB at ss, 1.98 V, -40 C:

| share switch | write switches | lift |
|---|---|---|
| basq_tg as it was | basq_tg as it was | +0.43 / +0.17 / +0.53 |
| ideal switch | basq_tg as it was | +0.25 / +0.11 / +0.27 |
| ideal switch | without their node-side dummies | +0.02 / +0.01 / +0.01 |

So the share switch and the write switches' dummies made about half each. The dummies also did not hold exactly half of their main device's channel. A main device of W = 0.84 or 1 um sits in another model bin than a 0.42 or 0.51 um dummy, and the old cell balanced the NMOS residue against the PMOS residue at one level and corner. A share switch with one PMOS of W = 0.84 and dummies of 0.42 um lifted every level by +0.06 to +0.26 LSB at the three signed-off corners, and one of W = 1 um with dummies trimmed to 0.46 um left steps of up to 0.12 LSB on the nodes as the share opened.

## Fix

Every switch on a charge-sharing node is now made of unit devices, NMOS W = 0.42, L = 0.35 and PMOS W = 0.42, L = 0.5. A main device is two units and each dummy one, so a dummy holds exactly half of the main channel in the same bin at every level and corner. basq_tg, the write switch, draws each main device as one device of two fingers. The share switches are basq_tg_share, with each unit as its own device, so that A and B carry equal junctions. In the share bench the opening step fell from up to 0.08 LSB to at most 0.007 LSB at the three corners (0.031 LSB at ff, 1.62 V, 85 C), and at ss, 1.98 V, -40 C the lift is +0.32 / +0.13 / +0.39 LSB. basq_tg's tg_charge is 0.025, 0.094 and 0.182 mV at typical, slow_cold and fast_hot, against 0.093, 0.108 and 0.103 mV before, and its on-resistance at slow_cold is 38.7 kOhm (37.1 before).

Two attempts were made.

1. Only the share switches as units, with the PMOS at L = 0.35, whose lower threshold gave the smallest lift (+0.25 / +0.09 / +0.31). The converter read 0.383 LSB at ss, 1.98 V, -40 C, but 0.981 LSB at ff, 1.62 V, 85 C against 0.876 before, 12 % more on a listed miss, so it was left out. The short low-Vt PMOS leaks: on a scratch bench at that crossing a 285 fF node at 1.35 V lost 0.72 mV in 200 ns across the open switch to 0.85 V, against 0.03 mV with basq_tg (0.09 mV at L = 0.42, 0.02 mV at L = 0.5). The share switch holds two levels apart while a held node is copied and its mate written.
2. Both the write and the share switches as units, PMOS at L = 0.5. The write switch's PMOS is 0.84 um in place of 1 um, so it also leaks less.

## Layout

The share-switch halves hold the two main units in two rows, the second turned over above the gate tracks, and reach A and B through risers beside the row. A body line on the axis separates the inner stripes of the two dummies, which otherwise put 0.03 fF between A and B in each half. Both gate lines of a share switch start on third metal over the inner track and hop to fourth metal at one height beyond the second row, so that A and B see the same lengths of each.

In the write switch, the first draw of the two-finger main devices ran A's middle stripe down between B's outer stripes and gave 0.47 fF between a node and its bus; the converter then read 0.582 LSB at ss, 1.98 V, -40 C. A now leaves its contact at once on a second-metal jog over the device. The risers are VDD, ENB and EN from the inside out with ENB on the inner gate tracks, and the node's VSS line beside the switch rises to the VSS supply line between B and the EN riser, which brings the difference of WR_B and WR on a node back to 0.009 fF.

Magic's antenna check found eight third-metal lines over the ratio of 400 (480 to 1450) in the layout as it was: the block lines into the buffers' small switches and the share gates. Each line now hops to fourth metal near its gates, and `make layout` runs the check and fails on any violation.

| extracted pair | before | after |
|---|---|---|
| la to lb (ra to rb) | 0.175 fF | 0.163 fF |
| node to its bus | 0.28 fF | 0.31 fF |
| WR_B less WR, on a node | 0.007 fF | 0.009 fF |
| nodes of a block, totals | within 0.002 fF | within 0.0004 fF |

## Figures after the fix

Threshold error in LSB, from `convert` with code 130 in the bench on the extracted pair (`signoff sim` on a scratch configuration with the corner for ss, 1.98 V, -40 C; the after column is also the CI run of commit 919ca93), and from `signoff sim benches/design/crossings.toml convert --corner ff_hot_low` on the schematic pair:

| corner | before (commit be86142) | attempt 1 | after |
|---|---|---|---|
| typical | 0.296 | 0.322 | 0.192 |
| slow_cold | 0.411 | 0.355 | 0.328 |
| fast_hot | 0.326 | 0.308 | 0.274 |
| ss, 1.98 V, -40 C | 0.572 | 0.383 | 0.447 |
| ff, 1.62 V, 85 C (schematic) | 0.876 | 0.981 | 0.586 |

The pair bench (pair_level, extracted, CI run of commit 919ca93) reads 0.241, 0.176 and 0.220 LSB at typical, slow_cold and fast_hot, against 0.182, 0.141 and 0.201 before, within the row's 0.5 LSB.

## What is left

The first share still lifts LEFT by +0.32 LSB at ss, 1.98 V, -40 C in the share bench. The write switches' node-side dummies, which stay on while a node holds, are a part of it that the share switch cannot take away. A shorter PMOS would lower it, but leaks at ff, 1.62 V, 85 C.
