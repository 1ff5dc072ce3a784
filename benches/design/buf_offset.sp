basq_buf and basq_buf3 follower error after offset storage
* Storage at VREFP, then the node held at 0.85, 1.10 and 1.35 V. The node then steps to VREFN as the
* second storage starts, and is held at 1.35, 1.10 and 0.85 V.

.param tclk=31.25n taz={12*tclk} tedge=0.5n

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0 2u 0 {2u+tedge} {vdd} {2u+taz} {vdd} {2u+taz+tedge} 0)
vazb azb 0 pwl(0 0 {taz} 0 {taz+tedge} {vdd} 2u {vdd} {2u+tedge} 0 {2u+taz} 0 {2u+taz+tedge} {vdd})

* node level, written through 2 kOhm
vnode src 0 pwl(0 1.35 400n 1.35 401n 0.85 900n 0.85 901n 1.10 1400n 1.10 1401n 1.35
+ 2000n 1.35 2001n 0.85 2400n 0.85 2401n 1.35 2900n 1.35 2901n 1.10 3400n 1.10 3401n 0.85)

* basq_buf on a 1-Cu node
ib1 vdd ib1 5u
rw1 src in1 2k
xcn1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x1 in1 out1 az azb ib1 pd pdb vdd vss basq_buf
cc1 out1 0 70f
rs1 out1 bus1 2k
cb1 bus1 0 1p

* basq_buf3 on a 3-Cu node
ib3 vdd ib3 5u
rw3 src in3 {2k/3}
xcn3a in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3b in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3c in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x3 in3 out3 az azb ib3 pd pdb vdd vss basq_buf3
cc3 out3 0 120f
rs3 out3 bus3 2k
cb3 bus3 0 1p

.option reltol=1e-5 vntol=1e-9 abstol=1e-14
.save v(in1) v(out1) v(in3) v(out3)

.control
set num_threads=1
tran 0.2n 3900n
let e1 = (v(out1) - v(in1))*1e3
let e3 = (v(out3) - v(in3))*1e3

* storage at 1.35 V
meas tran e1_p085 avg e1 from=850n to=890n
meas tran e1_p110 avg e1 from=1350n to=1390n
meas tran e1_p135 avg e1 from=1950n to=1990n
meas tran e3_p085 avg e3 from=850n to=890n
meas tran e3_p110 avg e3 from=1350n to=1390n
meas tran e3_p135 avg e3 from=1950n to=1990n

* storage at 0.85 V
meas tran e1_n135 avg e1 from=2850n to=2890n
meas tran e1_n110 avg e1 from=3350n to=3390n
meas tran e1_n085 avg e1 from=3850n to=3890n
meas tran e3_n135 avg e3 from=2850n to=2890n
meas tran e3_n110 avg e3 from=3350n to=3390n
meas tran e3_n085 avg e3 from=3850n to=3890n

* residual at the stored level, and its change over the span
let residual_mv = max(max(abs(e1_p135), abs(e1_n085)), max(abs(e3_p135), abs(e3_n085)))
let g1 = max(max(abs(e1_p085 - e1_p135), abs(e1_p110 - e1_p135)), max(abs(e1_n135 - e1_n085), abs(e1_n110 - e1_n085)))
let g3 = max(max(abs(e3_p085 - e3_p135), abs(e3_p110 - e3_p135)), max(abs(e3_n135 - e3_n085), abs(e3_n110 - e3_n085)))
let span_mv = max(g1, g3)
print residual_mv span_mv
.endc
.end
