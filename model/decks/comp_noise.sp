BASQ model blocks: comparator input noise, an estimate from .noise

* The preamplifier's noise at the StrongARM inputs in the compare phase, from 1 MHz because
* auto-zero takes out what lies below, referred to the input by the gain at 1 MHz. On top
* comes the noise that MRA and MRB freeze on LA and LB when auto-zero ends, integrated at the
* LA, LB pair in the auto-zero phase over the whole band.

VDD vdd 0 {vdd}
VLOW low 0 0
VHIGH high 0 {vdd}
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias

VAZ az 0 0
VAZB az_b 0 {vdd}
VST strobe 0 0
VSMB smp_b 0 {vdd}
VINP sp 0 1.1 ac 1
RINP sp inp 1k noisy=0
CINP inp 0 2p
VINN sn 0 1.1
RINN sn inn 200 noisy=0
CINN inn 0 1p
XC inp inn strobe az az_b smp_b out ib8 low high vdd 0 basq_comp
COUT out 0 10f
.csparam vdd_cs={vdd}

.control
set num_threads=1
option klu=0
ac lin 1 1meg 1meg
let gain = mag(v(xc.la) - v(xc.lb))
noise v(xc.la, xc.lb) vinp dec 20 1meg 10g
setplot noise2
let preamp = onoise_total / ac1.gain

* auto-zero phase: LA and LB tied to IBIAS, GN to INP
alter vaz dc = $&vdd_cs
alter vazb dc = 0
alter vsmb dc = 0
noise v(xc.la, xc.lb) vinp dec 20 1k 10g
setplot noise4
let reset = onoise_total / ac1.gain
let comp_noise_mv = 1000 * sqrt(noise2.preamp^2 + reset^2)
let comp_gain = ac1.gain
let comp_noise_preamp_mv = 1000 * noise2.preamp
let comp_noise_reset_mv = 1000 * reset
echo "comp_gain = $&comp_gain"
echo "comp_noise_preamp_mv = $&comp_noise_preamp_mv"
echo "comp_noise_reset_mv = $&comp_noise_reset_mv"
echo "comp_noise_mv = $&comp_noise_mv"
echo blocks_done
quit
.endc
.end
