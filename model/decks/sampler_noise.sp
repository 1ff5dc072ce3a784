BASQ model blocks: noise frozen on the held input, an estimate from .noise

* The sampler tracks with its three comparators in auto-zero on the held node. Its bootstrap
* capacitor is an open circuit at the operating point, so its top plate is held through
* 1 GOhm, which adds no noise, at the level that the sampler deck reads while tracking.
* The bootstrap's gate latch has a second operating point with the switch off (the gate low,
* the top plate pulled toward VDD), which ngspice found at slow_cold despite the nodeset.
* A noiseless 10 kOhm from the same level holds the gate on the top plate, as in tracking,
* and the deck stops if the held node is not on the input.

VDD vdd 0 {vdd}
VLOW low 0 0
VHIGH high 0 {vdd}
VVIN vin_src 0 1.1 ac 1
RVIN vin_src vin 1k
XSAMP vin vs high low low high vdd 0 basq_sampler
RCT ct xsamp.ct 1g noisy=0
RG ct xsamp.g 10k noisy=0
VCT ct 0 {ct_level}
.nodeset v(xsamp.g)={ct_level} v(xsamp.ct)={ct_level} v(vs)=1.1
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias
VREF ref_src 0 1.1
RREF ref_src ref 200 noisy=0
CREF ref 0 20f
XCTH1 vs ref low high low low c1 ib8 low high vdd 0 basq_comp
XCMID vs ref low high low low c2 ib9 low high vdd 0 basq_comp
XCTH2 vs ref low high low low c3 ib10 low high vdd 0 basq_comp
CWVS vs 0 20f
CO1 c1 0 10f
CO2 c2 0 10f
CO3 c3 0 10f

.control
set num_threads=1
option klu=0
op
let sampler_gate_v = v(xsamp.g)
let held_v = v(vs)
echo "sampler_gate_v = $&sampler_gate_v"
echo "sampler_held_v = $&held_v"
if abs(held_v - 1.1) > 1m
  echo "sampler_noise: the held node sits at $&held_v V against 1.1 V on the input, so the switch is off"
  quit 1
end
noise v(vs) vvin dec 10 1k 100g
setplot noise2
let sampler_noise_mv = 1000 * onoise_total
echo "sampler_noise_mv = $&sampler_noise_mv"
echo blocks_done
quit
.endc
.end
