# Layout: charge-sharing nodes coupled to switched nets

The charge-sharing nodes la, lb, ra and rb hold about 290 fF each (207.6 fF of Cu and 80 to 90 fF of wiring), and between writes they float. A switched net that couples C onto a floating node moves it by C times its swing over the node's capacitance. 1 fF from a 1.8 V gate line is about 6 mV, or 3 LSB, so every gate line must stay below about 0.02 fF, or be met by its complement within that, and a bus or the other block below about 0.05 fF.

## What failed

The pair bench on the first drawn pair (`signoff sim signoff/basq_refpair.toml pair pair_cp --corner CORNER`, C-only extraction) missed the specification's limit of 0.5 LSB at every corner. The runs below were made on that layout, rebuilt from its script in a scratch tree, in build/layout2/before_CORNER.

| corner | pair_level, schematic | pair_level, extracted, first pair | worst read |
|---|---|---|---|
| typical | 0.077 LSB | 3.858 LSB | la at the RIGHT share of frame 1 |
| slow_cold | 0.212 LSB | 3.362 LSB | la at the RIGHT share of frame 1 |
| fast_hot | 0.033 LSB | 4.528 LSB | la at the RIGHT share of frame 1 |

The schematic figures are from `signoff sim signoff/basq_refpair.toml pair --schematic --corner CORNER` (build/layout2/sch_CORNER). At typical even ra, written once from BUS_T and never shared, read -1.46 LSB at the LEFT share, and la lost another 1.6 LSB while its own buffer drove BUS_T and ra was written again.

## Cause

The extracted netlist (`signoff extract signoff/basq_refpair.toml basq_refpair`) showed these couplings onto each node.

- The own write gates were unequal, WR_x 0.74 fF against WR_x_B 0.32 fF on la. The node's second-metal track ran 1.2 um below the switch's EN track, and in the switch itself B saw 0.15 fF more from ENB than A did, because the guard-ring metal of every device lay on its left.
- la and ra (lb and rb) had 1.63 fF between them. Their top plates faced each other across the row gap with nothing between them, and their share lines ran side by side for 50 um, 2 um apart, where la's exits crossed ra's line.
- BUS_T gave la 1.01 fF. The bus ran beside la's share line and crossed la's track on third metal, on top of the 0.49 fF between A and B inside the write switch.
- WR_RA gave la 0.18 fF, from the other quarter's write switch, whose gate risers stood 2 um from la's share line.
- AZ gave each node 1.86 fF against 0.17 fF from AZ_B, because the input track lay next to AZ in the buffer's bottom gate channel. AZ falls while the write switch is still closed, but at slow_cold the switch settles slowly at 0.85 V. On an intermediate layout with the channel, the shields and the write-switch changes but the old buffer channel, the b nodes still read -0.45 LSB at slow_cold, and lb was 0.46 LSB off its bus when the write opened (build/layout2/pair_v3_slow_cold and a copy of that run with the node voltages saved, extracted).

## Fix

Every node wire now runs between VSS on its own layer and under VSS on the layer above, and no two nodes and no switched net face each other without VSS between them.

- A channel beside the array on each side carries la and ra on first metal between three VSS lines, under a second-metal VSS plate. The exits to the share switches run on first metal between VSS lines and under the plate. la crosses ra on third metal over the plate, and ra's top plate crosses la on fourth metal, so the crossings see only the plate.
- The link from the buffer input to the channel runs on first metal between VSS lines under a second-metal plate, beneath the write switch, the bus and the supplies. The write switch's B drops beside the switch in the same way. The bus moved 1.7 um further from the array, with a third-metal VSS line between it and the point where la rises.
- A fourth-metal VSS line between the core rows of the array separates the top plates of la and ra (lb and rb).
- In the write switch the dummies on B's side are turned, so that their guard-ring metal mirrors A's side. EN lies on the inner gate track of both rows and ENB on the inner riser. A's main stripes end on second-metal jogs to A's dummies.
- In the share-switch halves the main stripes end on second-metal jogs to the dummies. The jogs make the inner gate track couple more into A and B, so ENB is inner in the NMOS half and EN in the PMOS half, and the two halves together balance SH against SH_B.
- In the buffer's bottom gate channel the input track now lies between INN and PD, two tracks from AZ_B and three from AZ.

No device changed. The area stays at 34364 um2, and DRC (both decks) and LVS pass (`signoff run signoff/basq_refpair.toml --only drc,lvs,pex`).

## Coupling after the fix

All figures are from the extracted netlist, `signoff extract signoff/basq_refpair.toml basq_refpair`, in fF. A dash means that the netlist holds no capacitor between the two nets.

| net | la before | lb before | ra before | rb before | la after | lb after | ra after | rb after |
|---|---|---|---|---|---|---|---|---|
| own write gate WR_x | 0.740 | 0.740 | 0.559 | 0.559 | 0.126 | 0.126 | 0.126 | 0.126 |
| own write gate WR_x_B | 0.316 | 0.316 | 0.315 | 0.315 | 0.133 | 0.133 | 0.134 | 0.134 |
| difference of the write pair | +0.424 | +0.424 | +0.244 | +0.244 | -0.007 | -0.007 | -0.008 | -0.008 |
| bus (BUS_T for a, BUS_B for b) | 1.013 | 1.013 | 0.818 | 0.818 | 0.278 | 0.278 | 0.277 | 0.277 |
| node of the other block | 1.625 | 1.625 | 1.625 | 1.625 | - | - | - | - |
| write gates of the other block | 0.181 | 0.181 | - | - | - | - | - | - |
| share gates of the other block | - | - | 0.126 | 0.126 | - | - | - | - |
| source gates, either block | 0.014 | 0.014 | 0.005 | 0.005 | 0.003 | 0.003 | 0.003 | 0.003 |
| share gate SH | 0.073 | 0.071 | 0.073 | 0.071 | 0.116 | 0.113 | 0.116 | 0.113 |
| share gate SH_B | 0.079 | 0.083 | 0.079 | 0.083 | 0.112 | 0.115 | 0.112 | 0.115 |
| AZ | 1.858 | 1.858 | 1.858 | 1.858 | 0.145 | 0.145 | 0.145 | 0.145 |
| AZ_B | 0.170 | 0.170 | 0.170 | 0.170 | 0.229 | 0.229 | 0.229 | 0.229 |
| PD, static | 0.134 | 0.134 | 0.134 | 0.134 | 1.767 | 1.767 | 1.767 | 1.767 |
| other node of the block | 0.484 | 0.484 | 0.484 | 0.484 | 0.332 | 0.332 | 0.332 | 0.332 |
| all wiring | 65.19 | 65.19 | 67.27 | 67.27 | 82.40 | 82.40 | 88.87 | 88.87 |

The write and share pairs now differ by 0.008 fF or less, and nothing of the other block is left. The bus keeps 0.28 fF and the other node of the block 0.33 fF. Of each, 0.19 fF lies between the source and drain stripes of the two main devices of the switch, and most of the rest on the stripes' way out of it. Shielding cannot reach that without other devices. AZ and AZ_B differ by 0.084 fF. Putting AZ_B next to ST1 instead balanced them to 0.043 fF, but read 0.01 LSB worse at typical and fast_hot and the same at slow_cold (build/layout2/pair_v7_CORNER, extracted), so the order above was kept. The pair_cp row reads 0.0009 % of Cu for the difference between the nodes of a block (0.0008 % before). The share-switch halves were changed again later, which brought the capacitance between the nodes of a block to 0.175 fF and the share gates to 0.067 to 0.075 fF on each node (see the note on the held node moved by the other node of its block).

## Level after the fix

The bench on the extracted netlist (`signoff sim signoff/basq_refpair.toml pair pair_cp --corner CORNER --out build/layout2/pair_final_CORNER`) gives these levels.

| corner | pair_level, schematic | pair_level, extracted | worst read |
|---|---|---|---|
| typical | 0.077 LSB | 0.184 LSB | ra at the RIGHT share of frame 1, -0.184 LSB |
| slow_cold | 0.212 LSB | 0.141 LSB | lb at the RIGHT share of frame 1, +0.141 LSB |
| fast_hot | 0.033 LSB | 0.254 LSB | ra at the RIGHT share of frame 1, -0.254 LSB |

What is left is mostly the bus and the other node of the block. At typical, the same extracted netlist with the node-to-bus capacitors taken out reads la -0.058 LSB instead of -0.181 LSB at the RIGHT share of frame 1, and with the capacitors between the nodes of a block taken out, ra and rb read -0.11 and -0.04 LSB instead of -0.18 and -0.11 LSB (scratch runs of the first frame, build/layout2/diag_no_bus and diag_no_mate). BUS_T moves la by 0.28 fF times 0.25 V while la's buffer drives the bus, and ra then copies la. rb picks up ra's rewrite through the share switch. Both couplings sit inside the switches, so the fast_hot figure stays just above 0.25 LSB.

The reads of la and lb at the LEFT share still differ by up to 0.07 LSB at typical, where the schematic has 0.007 LSB, and the cause was not found. It is not the node's wiring as a whole. In scratch runs of the first frame at typical, taking all capacitors to the nodes out leaves la and lb 0.06 LSB apart the other way (build/layout2/diag_no_nodecaps), and taking only those to the buffer's storage nodes AUXP and AUXN out turns the difference around (build/layout2/diag_no_aux). Adding 0.1 fF from AUXN to OUT in each buffer moves it by only 0.015 LSB (build/layout2/diag_add_auxn_0.1), so it is not a plain imbalance of the storage nodes either.
