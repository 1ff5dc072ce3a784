# Controller netlist: buffers on internal aliases

The first standard-cell netlist of basq_ctrl had 518 cells, 188 of them sky130_fd_sc_hd__buf_2. Yosys's
insbuf ran before opt_clean, so every internal alias of a net (controls_next and its fields, the phase and
wake counters, the code register) still had a name of its own and got a buffer. Each buffer leaks in sleep
and switches in operation. The synthesis script now runs opt_clean -purge first, and insbuf then places
buffers only where one net drives two ports: PD onto the analog power-down line, and the shared select
lines. The netlist has 330 cells with three buffers.
