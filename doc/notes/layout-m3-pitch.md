# Layout: third-metal lines at the pair's edges

The first whole basq_refpair failed both DRC decks (`signoff run` on the scratch configuration of the pair, `--only drc,lvs`): m3.2 (12 in KLayout, 96 in Magic) and m3.6 (6 and 18). The block lines ran down the left and right edges on third metal 0.6 um apart, and their via2 pads (0.38 um wide) left 0.26 um to the next line. Two via stacks ended on nothing larger than their own pads: the VSS landing of the source switch, placed above the end of its vertical, and the fourth-metal VSS drop of each share switch.

The edge lines are now 0.8 um apart, which is also the pitch of the buffer's control stubs. The source switch's VSS vertical runs up to its landing, and each lone via stack gets a 0.6 x 0.5 um third-metal pad.
