# Layout: finger widths of the buffer

The first basq_buf drew MTC and MN7 as ten 2 um fingers (the schematic has four of 5 um) and MP3 and MP4 as two 2 um fingers (one of 4 um), to keep every row 2 um high. LVS merges parallel fingers and matched, but the extracted devices would sit in other model bins than the schematic's, so the extracted buffer would not simulate as the frozen schematic does.

They now have the schematic's finger widths. The taller rows moved the buffer's right edge into the N1 row (met1.2 in both decks on the buffer) and its top into the block lines of the pair (LVS: SH_L shorted to AZ_L, among others). The right risers and the pair's supply line are now placed from the drawn rows and the drawn buffer instead of fixed numbers.
