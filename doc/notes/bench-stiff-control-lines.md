# Comparator current bench stopped at fast_hot

**Seen:** the design bench `comp_current` stopped at fast_hot with "timestep too small" on
the branch of the ideal source that held PDB, on the falling edge of the fourth strobe of the
second frame.

**Cause:** the power-down lines were ideal voltage sources straight on the comparator's gates
and wells. The strobe edge couples into those lines, and with no resistance the source's
current has to follow the edge at once; with the fast models the step cut the timestep to
nothing. In the converter these lines come from a basq_drv, which has some hundred ohms of
output resistance.

**Fix:** PD and PDB reach the comparator through 300 ohms, like the other control lines of
the bench. The bench then runs: 15.4 uA over a frame and 0.26 uA in power-down at fast_hot
(`signoff sim benches/design/comp.toml comp_current --corner fast_hot`, schematic).
