# basq_comp: SR latch load on the StrongARM outputs

The first schematic had a systematic offset of 0.9 mV with no mismatch (comp_offset at typical, schematic).
The NAND inputs of the SR latch loaded QA and QB directly, and the gate capacitance of a NAND input depends on
the state that the latch holds, so the side that had lost the last decision regenerated more slowly. We put two
minimum inverters on each StrongARM output ahead of the SR latch. Both first inverters see the same load during
evaluation whatever the held state, and the systematic offset dropped to about 0.02 mV in the same bench.
