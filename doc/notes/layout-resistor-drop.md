# Layout: buffer stage node shorted to VSS

The first basq_buf failed LVS (`signoff extract` on a scratch configuration of basq_buf alone): "port VSS also has 2 nfet_01v8 source/drain, 1 nfet_01v8_lvt gate, 1 pfet_01v8 source/drain, 1 res_high_po end" and the schematic net ST1 was left unmatched. The nulling resistor lies below the bottom routing channel, and its ST1 drop rose through the channel to a track in the middle. On the way it ran into the first-metal stripes of MN7 that come down from the row above to the VSS track.

ST1 and CZ are now the two lowest tracks of that channel, so the resistor's drops end before any drop from the row above begins.
