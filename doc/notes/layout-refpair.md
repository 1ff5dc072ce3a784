# Drawn reference pair

basq_refpair is drawn by one Magic script, layout/basq_refpair.tcl, with the kit's device generators. `make layout` runs it in build/layout and writes basq_refpair.mag, its subcells and basq_refpair.gds. The script draws these cells:

| cell | content |
|---|---|
| basq_tg | write switch, mirror symmetric about its axis (A left, B right) |
| basq_tg_src | source switch (A from the buffer output, B to the bus) |
| basq_tgn, basq_tgp | NMOS and PMOS halves of a share switch, with the devices of basq_tg unchanged |
| basq_buf | split buffer |
| basq_refquad | one node's buffer, write and source switch and wiring, drawn for la |
| basq_refpair | the MIM array, four quarters, the share switches, block lines and ports |

## Floorplan

The origin is the centre of the MIM array. The quarter cell is placed four times: la top left as drawn, rb mirrored to the top right, ra mirrored to the bottom left, and lb turned by 180 degrees to the bottom right. Each buffer sits on the outside, its write and source switch in a column between the buffer and the array. The node's top plate leaves the array on fourth metal and lands on second metal just outside it, on the level of the buffer's input track. BUS_T runs down the left switch column and BUS_B down the right one, so each bus joins the two quarters of its side on the horizontal axis. VDD and VSS run on two lines 2 and 2.8 um beyond the buffers (above the top quarters, below the bottom ones), and the array's bottom plate also joins VSS of the left and right halves.

The block lines AZ, AZ_B, PD, PD_B and the share gates of LEFT leave la's quarter over the top, run down the right edge and enter lb's quarter from below; those of RIGHT go the other way round. They are the only wires that are not images of each other.

Every port is labelled on metal in the top cell, in the order of the schematic.

## Matching

The nodes of a block are images through the array centre: lb's quarter is la's turned by 180 degrees, so its buffer, switches, landing and wires are la's, point by point. The array and the share switches keep that symmetry.

- MIM array: 4 x 4 units of 10 x 10 um. The 2 x 2 core holds la and lb on one diagonal and ra and rb on the other, so both pairs have one centroid. The twelve dummies have their top plate tied to their own bottom-plate contact. The bottom plates form one VSS sheet. Units right of the axis are turned by 180 degrees, so the array is its own image. Each core unit's top plate leaves on fourth metal along the row gap next to it.
- Share switch: one switch cannot sit at the image point of both diagonals. Each share switch is therefore drawn as an NMOS half above the array and a PMOS half, turned, at its image below. la runs to A of the NMOS half and to B of the PMOS half, lb to the other two pins along the image wires. Both halves are mirror symmetric, so la and lb see the same devices, the same sides and the same wires. The supplies of the halves leave away from the array along image paths (VSS of the NMOS half up, VDD of the PMOS half down). Both keep the device sizes of basq_tg (NMOS 0.84 um with two 0.42 um dummies, PMOS 1 um with two 0.51 um dummies), whose dummy widths are tuned per model bin (see the note on transmission gate charge per turn-off).
- Write switch: basq_tg keeps each node track between a VDD and the VSS track, with the gate and VDD risers on both sides, so A and B see the same neighbours.
- Buffer: the main pair M1, M2 is four W = 5, L = 1 units in a row, M1 M2 M2 M1, the second half mirrored, in its own p-well in a deep n-well (the body is TAILM). The storage nodes AUXP and AUXN run side by side in every channel, between two quiet tracks and with the same length, so that the node, INN, OUT and AZ couple into both alike. Every other device keeps the finger width of the schematic, so the extracted devices stay in the schematic's model bins.
- The buffers of a and b are images of each other through the array centre (turned by 180 degrees).

## Buffer

The buffer has five device rows from the top: P1 (output PMOS MP7 as two 12-finger devices, the offset switches' PMOS), P2 (loads, cascodes, bias PMOS), N1 (bias mirrors), N2 (tail, folded-cascode NMOS), N3 (output NMOS, auxiliary pair, switch NMOS) with the deep n-well at its right. Each device has its own guard ring. The gates of a row face one routing channel and its stripes the other, and every wire in a channel is a first-metal drop onto a second-metal track, so no two nets cross on one layer. Nets that appear in several channels join on first-metal risers at the left (bias, internal and storage nets) and right edges (signal and control nets). The three MIM capacitors and the nulling resistor sit over the bottom channel. The buffer's ports are reached at the right risers through short second-metal stubs and third-metal lines.

## Results

On the scratch configuration below, `signoff run CONFIG --only drc,lvs,pex` passes both DRC decks (KLayout and Magic's full rules), matches LVS and extracts the netlist. `signoff extract CONFIG basq_refpair` writes build/extracted/basq_refpair.spice. The capacitance of a node is the sum of every capacitor on it in that netlist (Magic, parasitics "c"); the MIM units themselves are devices and not in the sum.

| figure | value |
|---|---|
| basq_refpair.area_um2 | 34364 um2 (219.4 x 156.6 um) |
| la, lb | 65.188 fF, 65.190 fF |
| ra, rb | 67.268 fF, 67.269 fF |
| largest coupling of a node to the other block (la to ra, lb to rb) | 1.63 fF |
| AUXP, AUXN of each buffer: total, and to the node, INN and OUT | 57.76 and 57.68 fF, 1.38 and 1.43 fF |

The nodes of a block differ by 0.002 fF or less, 0.001 % of the 207.6 fF unit. Neighbour by neighbour they agree too, except that ra sees 0.06 fF more VDD and 0.06 fF less VSS than rb, where the supply lines of the two share-switch halves run along image paths. The scratch configuration is kind analog, kit sky130, includes signoff/basq_refpair.limits.toml, lists basq_refpair, basq_buf, basq_tg and basq_tg_src with schematic build/netlist/{cell}.spice and mag_path build/layout, and gives basq_refpair its schematic spice/basq_refpair.spice, its layout build/layout/basq_refpair.mag and parasitics "c".

The pair's level and parasitic rows need the pair bench on the extracted netlist, which was not run here.

## Limits

- The pair is large: the buffers are drawn for clean routing, with one track per net and channel, and the area row is a stretch row.
- la and ra (lb and rb) run side by side along the array edge for 50 um, 2 um apart. That coupling is the same on both nodes of a block.
- The source switches and the buses are not matched pairwise beyond the quarter symmetry; they do not touch the nodes.
