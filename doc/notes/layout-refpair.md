# Drawn reference pair

basq_refpair is drawn by one Magic script, layout/basq_refpair.tcl, with the kit's device generators. `make layout` runs it in build/layout and writes basq_refpair.mag, its subcells and basq_refpair.gds, then runs Magic's antenna check (tools/antenna.tcl) and fails on any violation. The script draws these cells:

| cell | content |
|---|---|
| basq_tg | write switch, A to the bus on the left, B to the node on the right |
| basq_tg_src | source switch (A from the buffer output, B to the bus) |
| basq_tgn, basq_tgp | NMOS and PMOS halves of a share switch basq_tg_share |
| basq_buf | split buffer |
| basq_refquad | one node's buffer, write and source switch and wiring, drawn for la |
| basq_refpair | the MIM array, four quarters, the node channels, the share switches, block lines and ports |

## Floorplan

The origin is the centre of the MIM array. The quarter cell is placed four times: la top left as drawn, rb mirrored to the top right, ra mirrored to the bottom left, and lb turned by 180 degrees to the bottom right. Each buffer sits on the outside, its write and source switch in a column between the buffer and the array. BUS_T runs down the left switch column and BUS_B down the right one, so each bus joins the two quarters of its side on the horizontal axis. VDD and VSS run on two lines 2 and 2.8 um beyond the buffers (above the top quarters, below the bottom ones), and the array's bottom plate also joins VSS of the left and right halves.

The block lines AZ, AZ_B, PD, PD_B and the share gates of LEFT leave la's quarter over the top, run down the right edge and enter lb's quarter from below, and those of RIGHT go the other way round. They are the only wires that are not images of each other.

Every port is labelled on metal in the top cell, in the order of the schematic.

## Node wiring and shielding

A charge-sharing node floats while the bus, the other block and the switch gates move, so every wire of la, lb, ra and rb runs between VSS on its own layer and under VSS on the layer above. The node's top plate leaves its core unit on fourth metal along the row gap to a channel beside the array. Between la and ra (lb and rb) the row gap holds a fourth-metal VSS line that joins the bottom-plate contacts of the two units. The other sides of each core unit already face a contact strip or a dummy.

The channel on each side of the array carries the two nodes of that side on first metal, ra outside and la inside, between three VSS lines and under a second-metal VSS plate. Each node leaves the channel on first metal to its two share-switch pins, again between VSS lines and under the plate. la reaches the channel from its buffer across ra on third metal over the plate, and ra's top plate reaches ra on fourth metal across la, so the two nodes of a side never face each other without VSS between them. The block lines and the supplies of the share switches cross the node exits on third metal over the plate.

From the buffer input the node runs to the channel on first metal between two VSS lines and under a second-metal VSS plate, beneath the write switch, the bus and the supply lines. The write switch's B leaves on first metal beside the switch, between VSS lines and under the plate. A third-metal VSS line stands between the bus and the point where la rises to third metal.

## Matching

The nodes of a block are images through the array centre. lb's quarter is la's turned by 180 degrees, and the channel and its exits on the right are images of those on the left, so lb sees la's wires point by point. The array and the share switches keep that symmetry.

- MIM array: 4 x 4 units of 10 x 10 um. The 2 x 2 core holds la and lb on one diagonal and ra and rb on the other, so both pairs have one centroid. The twelve dummies have their top plate tied to their own bottom-plate contact. The bottom plates form one VSS sheet. Units right of the axis are turned by 180 degrees, so the array is its own image. The VSS line between the core rows is drawn on both sides of the axis as images.
- Share switch: one switch cannot sit at the image point of both diagonals. Each share switch is therefore drawn as an NMOS half above the array and a PMOS half, turned, at its image below. la runs to A of the NMOS half and to B of the PMOS half, lb to the other two pins along the image wires. Both halves are mirror symmetric, so la and lb see the same devices, the same sides and the same wires. Each half holds a unit dummy on each side and the two unit main devices, the second turned over in a row above the gate tracks, so that the whole switch is two units of each type per main device and one per dummy (see the note on reference levels lifted with slow transistors at 1.98 V and -40 C). The main devices have first metal only on the contact at the far end of each stripe, and a first-metal jog leaves it at once, outwards: in the first row to the nearer dummy stripe, in the second to a riser beside the row. A body line on the axis stands between the inner stripes of the two dummies. A and B then face each other on little first metal (see the note on the held node moved by the other node of its block). The gate track nearer the first row couples more into A and B, so it is ENB in the NMOS half and EN in the PMOS half. Both gate lines of a switch start on third metal over the inner track and hop to fourth metal at one height beyond the second row, and the two halves together give each node SH and SH_B within 0.011 fF of each other.
- Write switch: each main device is one device of two unit fingers, B (the node) on the two outer stripes and A (the bus) on the middle one. B keeps its straight stripes and sits between a VSS and a VDD track. The dummies on its side are turned, so that their guard-ring metal mirrors that of A's side, and the NMOS dummies' stripes, on another pitch, join the PMOS dummies' on a first-metal bar along their track. A leaves its middle contact at once on a second-metal jog over the device to its own dummy, so A has no first metal beside B. ENB lies on the inner gate track of both rows, and the risers are VDD, ENB and EN from the inside out. B then sees EN and ENB within 0.013 fF of each other in the switch alone. In the quarter the node's VSS line beside the switch rises to the switch's VSS supply line, between B's drop and the EN riser, and a node sees WR and WR_B within 0.009 fF in the pair.
- Buffer: the main pair M1, M2 is four W = 5, L = 1 units in a row, M1 M2 M2 M1, the second half mirrored, in its own p-well in a deep n-well (the body is TAILM). The storage nodes AUXP and AUXN run side by side in every channel, between two quiet tracks and with the same length, so that the node, INN, OUT and AZ couple into both alike. In the gate channel of the bottom row the input track lies between INN and PD, two tracks from AZ_B and three from AZ. Every other device keeps the finger width of the schematic, so the extracted devices stay in the schematic's model bins.
- The buffers of a and b are images of each other through the array centre (turned by 180 degrees).

## Buffer

The buffer has five device rows from the top: P1 (output PMOS MP7 as two 12-finger devices, the offset switches' PMOS), P2 (loads, cascodes, bias PMOS), N1 (bias mirrors), N2 (tail, folded-cascode NMOS), N3 (output NMOS, auxiliary pair, switch NMOS) with the deep n-well at its right. Each device has its own guard ring. The gates of a row face one routing channel and its stripes the other, and every wire in a channel is a first-metal drop onto a second-metal track, so no two nets cross on one layer. Nets that appear in several channels join on first-metal risers at the left (bias, internal and storage nets) and right edges (signal and control nets). The three MIM capacitors and the nulling resistor sit over the bottom channel. The buffer's ports are reached at the right risers through short second-metal stubs and third-metal lines.

## Results

`signoff run signoff/basq_refpair.toml --only drc,lvs,pex` passes both DRC decks (KLayout and Magic's full rules), matches LVS and extracts the netlist. Magic's antenna check in `make layout` finds no violation: each block line and share gate line runs on third metal and hops to fourth metal near its gates, so that the long line joins the small gates only once fourth metal is etched. `signoff extract signoff/basq_refpair.toml basq_refpair` writes build/extracted/basq_refpair.spice. The capacitance of a node is the sum of every capacitor on it in that netlist (Magic, parasitics "c"). The MIM units themselves are devices and not in the sum. All figures below are from that extracted netlist.

| figure | value |
|---|---|
| basq_refpair.area_um2 | 34364 um2 (219.4 x 156.6 um) |
| la, lb | 85.408 fF, 85.408 fF |
| ra, rb | 91.856 fF, 91.856 fF |
| coupling of a node to the other block's node and lines | none in the netlist |
| AUXP, AUXN of each buffer: total, and to the node, INN and OUT | 57.76 and 57.68 fF, 1.54 and 1.44 fF |

The nodes of a block differ by 0.0004 fF, and neighbour by neighbour they agree to 0.004 fF (on the share gates). The shields add about 17 fF to la and lb and 22 fF to ra and rb, nearly all of it to VSS. The node also sees 1.77 fF of the static PD line, which now runs beside the input track in the buffer's bottom gate channel. The coupling of each node to every switched net, and the level of the pair on the extracted netlist, are in the note on charge-sharing nodes coupled to switched nets.

## Limits

- The pair is large: the buffers are drawn for clean routing, with one track per net and channel, and the area row is a stretch row.
- Each node keeps 0.31 fF to its bus and 0.163 fF to the other node of its block, both inside the switches and mostly between the source and drain stripes of their main devices. Shielding cannot reach them without other devices. The second one moves a held node by about 0.21 mV when the other node of its block is written with the largest step, which is most of what the extracted pair still adds to the converter's threshold error.
- The source switches and the buses are not matched pairwise beyond the quarter symmetry. They reach the nodes only through the write switches.
