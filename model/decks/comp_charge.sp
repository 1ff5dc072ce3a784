BASQ model blocks: charge that a comparator draws from the held input

* Five comparators, each on a floating 2 pF node at 1.10 V with its reference d below it.
* The bench switch has no charge of its own and opens at the sampling instant (edge 14), so
* every change of a node is its comparator's. Strobes come on edges 20 and 34, and the run
* starts on edge 10 with auto-zero settled at the operating point.

.param tclk=31.25n te=0.2n

VDD vdd 0 {vdd}
VLOW low 0 0
VHIGH high 0 {vdd}
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias

* control lines
VSAMPLE sample 0 PWL(0 {vdd} {4*tclk} {vdd} {4*tclk+te} 0)
VAZ az_s 0 PWL(0 {vdd} {2*tclk} {vdd} {2*tclk+te} 0)
VSTROBE strobe_s 0 PWL(0 0 {10*tclk} 0 {10*tclk+te} {vdd} {11*tclk} {vdd} {11*tclk+te} 0
+ {24*tclk} 0 {24*tclk+te} {vdd} {25*tclk} {vdd} {25*tclk+te} 0)
XDAZ az_s az az_b vdd 0 basq_drv
XDST strobe_s strobe strobe_b vdd 0 basq_drv
XDSMC sample smp smp_b vdd 0 basq_drv
VOPEN hold 0 PWL(0 1 {4*tclk} 1 {4*tclk+10p} 0)
.model track sw vt=0.5 vh=0.1 ron=1k roff=1e15

.subckt charged vs ibias az az_b smp_b strobe hold vdd vss d=0
VHELD sp vss 1.1
SHELD sp vs hold vss track
CHELD vs vss 2p
VREF sn vss {1.1-d}
RREF sn ref 200
CREF ref vss 1p
XC vs ref strobe az az_b smp_b out ibias vss vdd vdd vss basq_comp
COUT out vss 10f
.ends
X0 vs0 ib6 az az_b smp_b strobe hold vdd 0 charged d=-0.1
X1 vs1 ib7 az az_b smp_b strobe hold vdd 0 charged d=-0.01
X2 vs2 ib8 az az_b smp_b strobe hold vdd 0 charged d=0
X3 vs3 ib9 az az_b smp_b strobe hold vdd 0 charged d=0.01
X4 vs4 ib10 az az_b smp_b strobe hold vdd 0 charged d=0.1

.option reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vs0 vs1 vs2 vs3 vs4
tran 0.5n 780n 0 1n
wrdata held.txt vs0 vs1 vs2 vs3 vs4
echo blocks_done
quit
.endc
.end
