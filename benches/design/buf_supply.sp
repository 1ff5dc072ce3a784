basq_buf and basq_buf3 supply current, awake and in power-down
* One conversion with its storage phase and a bus write, then power-down. The bias generator's
* 5 uA is drawn from each buffer's own supply, so it counts in the buffer's figure, and it stops
* when PD rises, as basq_bias does.

.param tclk=31.25n taz={12*tclk} tedge=0.5n tpd=2.2u

vdd1 vdd1 0 {vdd}
vdd3 vdd3 0 {vdd}
vss vss 0 0

vpd pd 0 pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
vpdb pdb 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
vaz az 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
vazb azb 0 pwl(0 0 {taz} 0 {taz+tedge} {vdd})
vnode src 0 pwl(0 1.35 1000n 1.35 1001n 0.85)
vstep step 0 pwl(0 0.375 600n 0.375 601n 0 1400n 0 1401n 0.375)

ib1 vdd1 ib1 pwl(0 5u {tpd} 5u {tpd+10n} 0)
rw1 src in1 2k
xcn1 in1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x1 in1 out1 az azb ib1 pd pdb vdd1 vss basq_buf
cc1 out1 0 70f
rs1 out1 bus1 2k
cd1 bus1 step 1p

ib3 vdd3 ib3 pwl(0 5u {tpd} 5u {tpd+10n} 0)
rw3 src in3 {2k/3}
xcn3a in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3b in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn3c in3 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
x3 in3 out3 az azb ib3 pd pdb vdd3 vss basq_buf3
cc3 out3 0 120f
rs3 out3 bus3 2k
cd3 bus3 step 1p

.save i(vdd1) i(vdd3)

.control
set num_threads=1
tran 1n 5u
meas tran i1_on avg i(vdd1) from=0 to=2u
meas tran i3_on avg i(vdd3) from=0 to=2u
meas tran i1_off avg i(vdd1) from=4u to=5u
meas tran i3_off avg i(vdd3) from=4u to=5u
let idd_buf_ua = -i1_on * 1e6
let idd_buf3_ua = -i3_on * 1e6
let ipd_buf_na = -i1_off * 1e9
let ipd_buf3_na = -i3_off * 1e9
print idd_buf_ua idd_buf3_ua ipd_buf_na ipd_buf3_na
.endc
.end
