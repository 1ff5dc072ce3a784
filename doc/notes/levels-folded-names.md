# SPICE levels: driver outputs folded onto their inputs

The sleep bench at fast_hot drew 1.36 mA (sleep, schematic, run with the controller as standard cells).
An operating point of that deck showed the power-down line at 0.94 V behind a standard-cell buffer whose
input sat at VDD, and 285 uA flowing out of that buffer into the analog part.

ngspice folds every name to lower case. In basq_mid, basq_quarter, basq_dac and basq_analog the true output
of each basq_drv was a local net spelled like the port that fed the driver, for instance
`XDPD PD pd pd_b VDD VSS basq_drv`, so every driver had its input shorted to its output. In a conversion the
bridge and the driver pulled the same way and the fault did not show. In power-down the six drivers on PD
formed a non-inverting loop, and the operating point settled with the loop at mid-rail, where their output
NMOS devices sank the buffer's current and every block was half on.

Each driven net now carries the suffix `_d` (`XDPD PD pd_d pd_b ...`), and tools/netcase.py lists names
within one subcircuit that fold to one node. It runs on every cell netlist in `make netlists` and on the
SPICE levels in the tests.
