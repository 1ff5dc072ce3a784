basq_comp input noise estimate from .noise of the preamplifier and the offset-storage reset

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* compare phase: auto-zero over, latch in reset
Vaz az 0 0
Vazb azb 0 {vdd}
Vst st 0 0
Vsmb smb 0 {vdd}
Vpd pd 0 0
Vpdb pdb 0 {vdd}

Vinp sp 0 1.1 ac 1
Rinp sp inp 1k
Cinp inp 0 2p
Vinn sn 0 1.1
Rinn sn inn 200
Cinn inn 0 1p

Xdut inp inn st az azb smb out ibias pd pdb vdd 0 basq_comp
Cout out 0 10f

.control
set num_threads=1
option klu=0
ac dec 10 1e5 1e10
let differential = mag(v(xdut.la) - v(xdut.lb))
meas ac gain find differential at=1e6
let level3db = gain * 0.7071
meas ac corner when differential=$&level3db fall=1

* Auto-zero removes the noise below about 1 MHz, so the integral starts there.
noise v(xdut.la, xdut.lb) vinp dec 20 1e6 1e10
setplot noise2
let gain = ac1.gain
let corner = ac1.corner
let preamp_out = onoise_total
let preamp_in_mv = preamp_out / gain * 1000

* reset noise frozen on the two 200 fF storage capacitors, taken at 85 C at every corner
let reset_in_mv = sqrt(2 * 1.380649e-23 * 358.15 / 200e-15) / gain * 1000
let total_mv = sqrt(preamp_in_mv^2 + reset_in_mv^2)
let bandwidth_mhz = corner / 1e6
echo "gain = $&gain"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "noise_preamp_mv = $&preamp_in_mv"
echo "noise_reset_mv = $&reset_in_mv"
echo "noise_mv = $&total_mv"
quit
.endc
.end
