# basq_dac: write switches opening together on a bare bus

Once every switch driver drove its own net (see levels-folded-names), the converter's thresholds rose by
about 0.25 LSB a cycle, to 0.95 LSB in cycle 4 at typical (convert, schematic). Printing the reference nodes
around every switch edge of one frame showed a step of +0.40 to +0.52 mV on each node within 0.3 ns of its
write switch opening, at 0.85 V and at 1.35 V alike, while the share openings left less than 0.1 mV. The
basq_tg charge bench, one switch on a 1 pF bus, gives at most 0.11 mV.

In the converter six to eight write switches open on BUS_T or BUS_B in the same edge, and the bus itself
had only about 85 fF of wire and switch capacitance behind a source switch of about 1 kOhm. Their channel
charge moved the bus while the switches were still partly on, and the nodes kept part of that step. The
design bench tg_bus, six switches on one bus, gives 0.21 to 0.47 mV on the bare bus and 0.04 to 0.11 mV
with 1 pF added, over the three corners.

Each bus now carries a 1 pF cap_mim_m3_1. buffer_loop loads each follower with a bus behind its closed
source switch, and its lowest margin fell from 63.6 to 53.1 degrees at fast_hot.
