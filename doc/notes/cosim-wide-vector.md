# Controller outputs scrambled above bit 31

The first converter run at typical gave codes that disagreed with the levels that the
reference generator had followed. DOUT also changed in the middle of a frame. The d_cosim
wrapper had one 37-bit output vector, and ngspice's Verilator shim tests each output bit
with `1 << i` on an int, so bits 32 to 36 were read as bits 0 to 4.

The wrapper now has two output vectors of 10 and 27 bits, status before controls. vlnggen
keeps them in that order, and the Makefile stops if its generated `outputs.h` lists them
otherwise. Seen in the `convert` run at typical (code 17 for an input at code 2).
