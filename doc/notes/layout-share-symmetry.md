# Layout: share switch wires of unequal load

With one share switch per block placed above the array, the extracted node capacitance (`signoff extract` on the scratch configuration of the pair, sum of every capacitor on the node) was 59.03 fF on la and 59.19 fF on lb, and 60.31 fF on ra and 59.87 fF on rb. A second placement gave both wires of each switch the same length, and the difference grew to 0.34 fF and 0.44 fF. One switch cannot sit at the image point of both diagonals of the array, so the two wires of a switch took different paths, in first metal for one and second metal for the other, past different neighbours. basq_tg also put A next to the VDD track and B next to the VSS track, and its EN riser next to A only.

Splitting each switch into two half-width transmission gates made the layout exact, but moved the main devices into other model bins than the dummies were tuned for (see the note on transmission gate charge per turn-off), so it was dropped. Each share switch is now an NMOS half above the array and a PMOS half, turned, at its image below, with the devices of basq_tg. la runs to A of one half and to B of the other, lb along the image wires. basq_tg was made mirror symmetric at the same time. The supplies of the two halves first left in different directions (VSS of the NMOS half down to the array, VDD of the PMOS half away from it), which left 0.03 and 0.06 fF. They now leave along image paths, and the extracted nodes of a block differ by 0.002 fF or less (65.188 and 65.190 fF, 67.268 and 67.269 fF before the nodes were shielded).
