* basq_tg charge left on 200 fF nodes when six write switches open on one bus at once

* control edge as the dac_bridge gives it, two drivers with three switches each
vctl ctl 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rctl ctl ctl_r 1k
xd1 ctl_r en1 enb1 vdd 0 basq_drv
xd2 ctl_r en2 enb2 vdd 0 basq_drv
vsup vdd 0 {vdd}

.subckt tgnode bus en enb vdd vss
xtg bus node en enb vdd vss basq_tg
xcnode node vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends

* a bare bus: wire and switch capacitance only, driven through a source switch's resistance
vbus1 src1 0 1.10
rbus1 src1 bus1 1k
cbus1 bus1 0 85f
xa0 bus1 en1 enb1 vdd 0 tgnode
xa1 bus1 en2 enb2 vdd 0 tgnode
xa2 bus1 en1 enb1 vdd 0 tgnode
xa3 bus1 en2 enb2 vdd 0 tgnode
xa4 bus1 en1 enb1 vdd 0 tgnode
xa5 bus1 en2 enb2 vdd 0 tgnode

* the same bus with the 1 pF bus capacitor of basq_dac
vbus2 src2 0 1.10
rbus2 src2 bus2 1k
cbus2 bus2 0 85f
xcb2 bus2 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xb0 bus2 en1 enb1 vdd 0 tgnode
xb1 bus2 en2 enb2 vdd 0 tgnode
xb2 bus2 en1 enb1 vdd 0 tgnode
xb3 bus2 en2 enb2 vdd 0 tgnode
xb4 bus2 en1 enb1 vdd 0 tgnode
xb5 bus2 en2 enb2 vdd 0 tgnode

.ic v(xa0.node)=1.10 v(xa1.node)=1.10 v(xa2.node)=1.10 v(xa3.node)=1.10 v(xa4.node)=1.10 v(xa5.node)=1.10
.ic v(xb0.node)=1.10 v(xb1.node)=1.10 v(xb2.node)=1.10 v(xb3.node)=1.10 v(xb4.node)=1.10 v(xb5.node)=1.10

.control
set num_threads=1
save v(xa0.node) v(xb0.node)
tran 0.02n 400n
meas tran bare_before find v(xa0.node) at=199n
meas tran bare_after find v(xa0.node) at=390n
meas tran cap_before find v(xb0.node) at=199n
meas tran cap_after find v(xb0.node) at=390n
let bare = 1000*(bare_after - bare_before)
let capped = 1000*(cap_after - cap_before)
echo "bare_bus_mv = $&bare"
echo "bus_cap_mv = $&capped"
.endc
.end
