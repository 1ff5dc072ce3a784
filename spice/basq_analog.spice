* basq_analog: sampler, reference generator, comparators and bias

.subckt basq_analog VIN VREFP VREFN C_TH1 C_MID C_TH2
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7
+ SH0 SH1 SH2 SH3 MIDSEL0 MIDSEL1 REFSW AZ PD SAMPLE STROBE VDD VSS

* sampler
XSAMP VIN VS sample_d sample_b pd_s pd_s_b VDD VSS basq_sampler
XDSAMP SAMPLE sample_d sample_b VDD VSS basq_drv
XDPDS PD pd_s pd_s_b VDD VSS basq_drv

* reference generator
XDAC VREFP VREFN TH1 MID TH2
+ WR0 WR1 WR2 WR3 WR4 WR5 WR6 WR7 SRC0 SRC1 SRC2 SRC3 SRC4 SRC5 SRC6 SRC7
+ SH0 SH1 SH2 SH3 MIDSEL0 MIDSEL1 REFSW AZ PD
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 VDD VSS basq_dac

* comparators, one strobe and auto-zero driver each
XCTH1 VS TH1 strobe1 az1 az1_b smp_c_b C_TH1 ib8 pd_c pd_c_b VDD VSS basq_comp
XCMID VS MID strobe2 az2 az2_b smp_c_b C_MID ib9 pd_c pd_c_b VDD VSS basq_comp
XCTH2 VS TH2 strobe3 az3 az3_b smp_c_b C_TH2 ib10 pd_c pd_c_b VDD VSS basq_comp
XDST1 STROBE strobe1 strobe1_b VDD VSS basq_drv
XDST2 STROBE strobe2 strobe2_b VDD VSS basq_drv
XDST3 STROBE strobe3 strobe3_b VDD VSS basq_drv
XDAZ1 AZ az1 az1_b VDD VSS basq_drv
XDAZ2 AZ az2 az2_b VDD VSS basq_drv
XDAZ3 AZ az3 az3_b VDD VSS basq_drv
XDPDC PD pd_c pd_c_b VDD VSS basq_drv

* The GN switch of every comparator waits for the sampling instant, so it takes its own copy of SAMPLE.
XDSMC SAMPLE smp_c smp_c_b VDD VSS basq_drv

* bias
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 pd_b pd_b_b VDD VSS basq_bias
XDPDB PD pd_b pd_b_b VDD VSS basq_drv

* wire load estimate
CWVS VS VSS 20f
.ends basq_analog
