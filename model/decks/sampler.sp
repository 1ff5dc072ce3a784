BASQ model blocks: sampler pedestal with the three comparators on the held node

* Five copies of the sampler, each with its drivers, its three comparators and their bias,
* take VIN at one level each. The references sit at VIN, so the comparators come to balance
* at the sampling instant and draw no charge that the comparator figures count again. The
* run starts one edge before the frame with the sampler open, so its bootstrap capacitor is
* charged, and the pedestal is read 180 ns after the sampling instant (edge 14), before the
* first strobe.

.param tclk=31.25n te=0.2n

VDD vdd 0 {vdd}
VSAMPLE sample 0 PWL(0 0 {tclk} 0 {tclk+te} {vdd} {15*tclk} {vdd} {15*tclk+te} 0)
VAZ az 0 PWL(0 {vdd} {13*tclk} {vdd} {13*tclk+te} 0)
VSTROBE strobe 0 0

.subckt sampled vin_src ref_src vs sample az strobe vdd vss
RVIN vin_src vin 1k
RREF ref_src ref 200
CREF ref vss 20f
XSAMP vin vs sample_d sample_b pd_s pd_s_b vdd vss basq_sampler
XDSAMP sample sample_d sample_b vdd vss basq_drv
XDPDS vss pd_s pd_s_b vdd vss basq_drv
XCTH1 vs ref strobe1 az1 az1_b smp_c_b c1 ib8 pd_c pd_c_b vdd vss basq_comp
XCMID vs ref strobe2 az2 az2_b smp_c_b c2 ib9 pd_c pd_c_b vdd vss basq_comp
XCTH2 vs ref strobe3 az3 az3_b smp_c_b c3 ib10 pd_c pd_c_b vdd vss basq_comp
XDST1 strobe strobe1 strobe1_b vdd vss basq_drv
XDST2 strobe strobe2 strobe2_b vdd vss basq_drv
XDST3 strobe strobe3 strobe3_b vdd vss basq_drv
XDAZ1 az az1 az1_b vdd vss basq_drv
XDAZ2 az az2 az2_b vdd vss basq_drv
XDAZ3 az az3 az3_b vdd vss basq_drv
XDPDC vss pd_c pd_c_b vdd vss basq_drv
XDSMC sample smp_c smp_c_b vdd vss basq_drv
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 pd_b pd_b_b vdd vss basq_bias
XDPDB vss pd_b pd_b_b vdd vss basq_drv
CWVS vs vss 20f
CO1 c1 vss 10f
CO2 c2 vss 10f
CO3 c3 vss 10f
.ends

V0 in0 0 0.85
V1 in1 0 0.975
V2 in2 0 1.10
V3 in3 0 1.225
V4 in4 0 1.35
X0 in0 in0 vs0 sample az strobe vdd 0 sampled
X1 in1 in1 vs1 sample az strobe vdd 0 sampled
X2 in2 in2 vs2 sample az strobe vdd 0 sampled
X3 in3 in3 vs3 sample az strobe vdd 0 sampled
X4 in4 in4 vs4 sample az strobe vdd 0 sampled

.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vs0 vs1 vs2 vs3 vs4 x2.xsamp.ct x2.xsamp.g
tran 0.5n 655n 0 1n
let ct = v(x2.xsamp.ct)
let gate = v(x2.xsamp.g)
wrdata held.txt vs0 vs1 vs2 vs3 vs4 ct gate
echo blocks_done
quit
.endc
.end
