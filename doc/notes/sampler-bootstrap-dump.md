# basq_sampler: bootstrap capacitor dumped into VIN at the sampling instant

The first schematic had a pedestal of about -0.94 mV at typical (sampler_track, schematic), against a
limit of 0.5 mV. When the gate pull-down started, the PMOS between the capacitor top CT and the gate G was
still on, so CT fell with G. The capacitor bottom was still tied to VIN through MT1, and VIN at the cell pin
dipped by 57 mV behind its 1 kOhm source while the main switch was closing. We made MT2 weak (W = 0.42 um,
L = 1 um) and the pull-down strong (W = 2 um), so G is low before CT has moved much, and added MPC, which
ties the gate of MT2 to CT as soon as G falls. The VIN dip vanished and the pedestal became -0.53 mV, then
-0.29 mV once the boost was limited (see sampler-overstress).
