# Layout: storage nodes of the buffer coupled unequally

The first extraction of basq_buf (`signoff extract` on a scratch configuration of basq_buf alone) gave AUXP 2.68 fF to AZ against 0.21 fF on AUXN, and 4.26 fF from AUXP to IN, INN and OUT against 9.65 fF from AUXN. In operation IN, INN and OUT move together with the node, and AZ swings 1.8 V when the correction is captured, so each difference lands on CAP and CAN as a differential error. The auxiliary pair divides that by about six. A few fF against 200 fF would still leave up to about 1 mV at the input. The AUXP riser stood next to the AZ riser and the AUXN riser next to INN, and in two channels the AUXN track ran beside OUT or IN.

AUXP and AUXN now run side by side in every channel between two quiet tracks (VDD or PD above, VSS below), and all four tracks have the same length. Their risers stand between the VSS and VDD risers. The same extraction gives 0.2 fF or less from each to AZ and AZ_B. In the extracted pair (`signoff extract signoff/basq_refpair.toml basq_refpair`), AUXP sees 1.54 fF and AUXN 1.44 fF from the node, INN and OUT, and they total 57.76 and 57.68 fF.

The storage capacitors moved down to the middle of the bottom channel with that change, and the first pair built from it failed capm.2a, capm.2b, capm.11 and m3 spacing on the mirror axis between the la and ra buffers. The quarter now places its buffer 1.3 um off the axis from the buffer's drawn bottom, and the node level and the switches follow from it.
