basq_buf and basq_buf3 settling of a bus write
* A 5-Cu destination joins the bus 0.375 V away from the node level (0.375 pC, above the 0.25 pC
* of the largest real step). The destination is a 1 pF step-driven cap on the bus, which moves the
* same charge as closing a switch onto a charged cap and needs no switch in the bench.

.param tclk=31.25n taz={12*tclk} tedge=0.5n tup=600n tdn=1400n twr={5*tclk}

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
vazb azb 0 pwl(0 0 {taz} 0 {taz+tedge} {vdd})

* node level: top of the span for the rising write, bottom for the falling one
vnode src 0 pwl(0 1.35 1000n 1.35 1001n 0.85)
vstep step 0 pwl(0 0.375 {tup} 0.375 {tup+1n} 0 {tdn} 0 {tdn+1n} 0.375)

ib1 vdd ib1 5u
rw1 src in1 2k
xcn1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x1 in1 out1 az azb ib1 pd pdb vdd vss basq_buf
cc1 out1 0 70f
rs1 out1 bus1 2k
cd1 bus1 step 1p

ib3 vdd ib3 5u
rw3 src in3 {2k/3}
xcn3a in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3b in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3c in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x3 in3 out3 az azb ib3 pd pdb vdd vss basq_buf3
cc3 out3 0 120f
rs3 out3 bus3 2k
cd3 bus3 step 1p

.option reltol=1e-5 vntol=1e-9 abstol=1e-14
.save v(bus1) v(bus3) v(in1) v(in3)

.control
set num_threads=1
tran 0.1n 1900n
let err1 = (v(bus1) - v(in1)) * 1e3
let err3 = (v(bus3) - v(in3)) * 1e3

* error just before the write and 156 ns after it
meas tran ref1_up find err1 at=598n
meas tran end1_up find err1 at=756.25n
meas tran ref3_up find err3 at=598n
meas tran end3_up find err3 at=756.25n
meas tran ref1_dn find err1 at=1398n
meas tran end1_dn find err1 at=1556.25n
meas tran ref3_dn find err3 at=1398n
meas tran end3_dn find err3 at=1556.25n
let settle_buf_up_mv = abs(end1_up - ref1_up)
let settle_buf_dn_mv = abs(end1_dn - ref1_dn)
let settle_buf3_up_mv = abs(end3_up - ref3_up)
let settle_buf3_dn_mv = abs(end3_dn - ref3_dn)
let settle_mv = max(max(settle_buf_up_mv, settle_buf_dn_mv), max(settle_buf3_up_mv, settle_buf3_dn_mv))
print settle_buf_up_mv settle_buf_dn_mv settle_buf3_up_mv settle_buf3_dn_mv settle_mv
.endc
.end
