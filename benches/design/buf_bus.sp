basq_buf writing a cycle-1 level onto a bus that still holds the far reference
* The largest recycling step of the frame: in cycle 1 with q = 3, UP's 1-Cu buffer drives 1.225 V
* onto BUS_B, which still holds VREFN (0.85 V) from the sample phase, and with q = 0 DOWN's 1-Cu
* buffer drives 0.975 V onto BUS_T, which holds VREFP. Each bus is 1 pF of MIM with its wire
* estimate, reached through the real source switch, and it writes a 1-Cu node at the pair's old
* level, a 1-Cu node at the far reference and a 3-Cu node through three switches, as in the
* converter. Control lines come through basq_drv with the edges of the controller's bridges, and
* the bias comes from basq_bias. Figures: each written node against the source node just before
* the writes open (mV), and the bus overshoot past the source level (mV).

.param tclk=31.25n tsrc={16*tclk} twr={17*tclk} two={22*tclk} tso={23*tclk} te=0.2n

vdd vdd 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
* the two buffers take two outputs of basq_bias; the other nine sink into ground
xbias ib_up ib_dn 0 0 0 0 0 0 0 0 0 pd pdb vdd 0 basq_bias

* storage until edge 12, reference switch until edge 13, source from b+7, writes b+8 to b+12
vaz az_s 0 pwl(0 {vdd} {12*tclk} {vdd} {12*tclk+te} 0)
vref ref_s 0 pwl(0 {vdd} {13*tclk} {vdd} {13*tclk+te} 0)
vsrc src_s 0 pwl(0 0 {tsrc} 0 {tsrc+te} {vdd} {tso} {vdd} {tso+te} 0)
vwr wr_s 0 pwl(0 0 {twr} 0 {twr+te} {vdd} {two} {vdd} {two+te} 0)
xdaz az_s az azb vdd 0 basq_drv
xdref ref_s refd refb vdd 0 basq_drv
xdsrc src_s srcd srcb vdd 0 basq_drv
xdwr1 wr_s wr1 wr1b vdd 0 basq_drv
xdwr2 wr_s wr2 wr2b vdd 0 basq_drv
xdwr3 wr_s wr3 wr3b vdd 0 basq_drv

* one bus, its source buffer and the nodes it writes; levels held through 1 GOhm (200 us on 200 fF)
.subckt busgroup vsrc vfar vold ib az azb refd refb srcd srcb wr1 wr1b wr2 wr2b wr3 wr3b pd pdb vdd vss
xcn n vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
rn vsrc n 1g
xbuf n out az azb ib pd pdb vdd vss basq_buf
cwo out vss 10f
xsrc out bus srcd srcb vdd vss basq_tg_src
xref vfar bus refd refb vdd vss basq_tg_src
xcb bus vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
cwb bus vss 40f
* the old level of the pair (1 Cu), the far reference (1 Cu), a 3-Cu node
xw1 bus d1 wr1 wr1b vdd vss basq_tg
xc1 d1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
r1 vold d1 1g
xw2 bus d2 wr2 wr2b vdd vss basq_tg
xc2 d2 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
r2 vfar d2 1g
xw3a bus d3 wr3 wr3b vdd vss basq_tg
xw3b bus d3 wr3 wr3b vdd vss basq_tg
xw3c bus d3 wr3 wr3b vdd vss basq_tg
xc3a d3 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc3b d3 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xc3c d3 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
r3 vfar d3 1g
.ends

* rising: 1.225 V onto a bus at VREFN; falling: 0.975 V onto a bus at VREFP
vsu su 0 1.225
vfu fu 0 0.85
vou ou 0 1.10
vsd sd 0 0.975
vfd fd 0 1.35
vod od 0 1.10
xup su fu ou ib_up az azb refd refb srcd srcb wr1 wr1b wr2 wr2b wr3 wr3b pd pdb vdd 0 busgroup
xdn sd fd od ib_dn az azb refd refb srcd srcb wr1 wr1b wr2 wr2b wr3 wr3b pd pdb vdd 0 busgroup

.control
set num_threads=1
save v(xup.n) v(xup.bus) v(xup.d1) v(xup.d2) v(xup.d3) v(xdn.n) v(xdn.bus) v(xdn.d1) v(xdn.d2) v(xdn.d3)
tran 0.2n 800n
let tend = 22*31.25e-9 - 0.5e-9
meas tran nu find v(xup.n) at=$&tend
meas tran u1 find v(xup.d1) at=$&tend
meas tran u2 find v(xup.d2) at=$&tend
meas tran u3 find v(xup.d3) at=$&tend
meas tran nd find v(xdn.n) at=$&tend
meas tran d1 find v(xdn.d1) at=$&tend
meas tran d2 find v(xdn.d2) at=$&tend
meas tran d3 find v(xdn.d3) at=$&tend
meas tran bus_max max v(xup.bus) from=500n to=$&tend
meas tran bus_min min v(xdn.bus) from=500n to=$&tend
let rise_err_mv = 1000 * max(max(abs(u1 - nu), abs(u2 - nu)), abs(u3 - nu))
let fall_err_mv = 1000 * max(max(abs(d1 - nd), abs(d2 - nd)), abs(d3 - nd))
let rise_overshoot_mv = 1000 * (bus_max - nu)
let fall_overshoot_mv = 1000 * (nd - bus_min)
echo "rise_err_mv = $&rise_err_mv"
echo "fall_err_mv = $&fall_err_mv"
echo "rise_overshoot_mv = $&rise_overshoot_mv"
echo "fall_overshoot_mv = $&fall_overshoot_mv"
wrdata bus.txt v(xup.n) v(xup.bus) v(xup.d2) v(xdn.n) v(xdn.bus) v(xdn.d2)
quit
.endc
.end
