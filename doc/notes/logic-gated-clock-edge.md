# Wake-up counter racing on a slow gated clock in the cell netlist

**Seen:** in the CI run, the `power` bench at typical printed no figure: no DVALID came in the
measured frame. A copy of the bench with the controller's nets saved showed READY never rising:
the controller held the sample phase of the wake-up wait for the whole run. The low bit of the
wake-up counter made a 0.8 ns pulse on some clock edges instead of toggling, the next bit
toggled at uneven intervals, and the top bits never moved, so the count never reached 63.

**Cause:** the gated clock came from one sky130_fd_sc_hd__dlclkp_1 driving about 70
flip-flops. The cell netlist that the power and sleep benches simulate is Yosys's, with no clock
tree, so that net rose in about 1.4 ns. On so slow an edge a flip-flop whose D is its own
inverse passed the new value through both latches. The placed and routed controller of
`ctrl_flow` has a clock tree and never saw this; the RTL benches have no such edge.

**Fix:** the standard-cell clock gate is a dlclkp_4 driving a clkbuf_16, which gives the gated
clock an edge of a few hundred picoseconds in the cell netlist. The placed flow keeps its own
clock tree behind it.
