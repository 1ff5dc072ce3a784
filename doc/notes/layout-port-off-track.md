# Layout: switch ports beside their tracks

The first basq_tg failed LVS (`signoff extract` on a scratch configuration of basq_tg alone): "port A lacks 3 nfet_01v8_lvt source/drain, 3 pfet_01v8_lvt source/drain", the same for B, and two unmatched layout nets holding those devices. The A and B labels had been placed 0.8 um inside the risers, beyond the ends of the A and B tracks, so each label sat on a lone pad.

The A and B tracks now run out to the cell edge, and the labels sit on their ends. basq_tg and basq_tg_src then matched.
