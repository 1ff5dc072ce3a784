* basq_tg charge left on a 200 fF node after turn-off

* control edge as the dac_bridge gives it
vctl ctl 0 pwl(0 {vdd} 200n {vdd} 200.2n 0)
rctl ctl ctl_r 1k
xdrv ctl_r en enb vdd 0 basq_drv
xdrvs ctl_r ens enbs vdd 0 basq_drv_slow

vsup vdd 0 {vdd}

* three levels, each with its own bus and node
.subckt tgcase en enb vdd vss level=1.1
vbus src 0 {level}
rbus src bus 200
xcbus bus vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xtg bus node en enb vdd vss basq_tg
xcnode node vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
.ends
xlo en enb vdd 0 tgcase level=0.85
xmid en enb vdd 0 tgcase level=1.10
xhi en enb vdd 0 tgcase level=1.35

* the same opened through the slow turn-off driver
xslo ens enbs vdd 0 tgcase level=0.85
xsmid ens enbs vdd 0 tgcase level=1.10
xshi ens enbs vdd 0 tgcase level=1.35

.ic v(xlo.node)=0.85 v(xmid.node)=1.10 v(xhi.node)=1.35 v(xslo.node)=0.85 v(xsmid.node)=1.10 v(xshi.node)=1.35
.save v(xlo.node) v(xmid.node) v(xhi.node) v(xslo.node) v(xsmid.node) v(xshi.node) v(en) v(enb) v(vdd)

.control
set num_threads=1
tran 0.02n 400n
let v90 = 0.9*v(vdd)[1]
let v10 = 0.1*v(vdd)[1]
meas tran lo_before find v(xlo.node) at=199n
meas tran lo_after find v(xlo.node) at=390n
meas tran mid_before find v(xmid.node) at=199n
meas tran mid_after find v(xmid.node) at=390n
meas tran hi_before find v(xhi.node) at=199n
meas tran hi_after find v(xhi.node) at=390n
meas tran slo_before find v(xslo.node) at=199n
meas tran slo_after find v(xslo.node) at=390n
meas tran smid_before find v(xsmid.node) at=199n
meas tran smid_after find v(xsmid.node) at=390n
meas tran shi_before find v(xshi.node) at=199n
meas tran shi_after find v(xshi.node) at=390n
meas tran en_fall trig v(en) val=$&v90 fall=1 targ v(en) val=$&v10 fall=1
meas tran enb_rise trig v(enb) val=$&v10 rise=1 targ v(enb) val=$&v90 rise=1
let err_085 = 1000*(lo_after - lo_before)
let err_110 = 1000*(mid_after - mid_before)
let err_135 = 1000*(hi_after - hi_before)
let worst = max(abs(err_085), max(abs(err_110), abs(err_135)))
echo "err_085_mv = $&err_085"
echo "err_110_mv = $&err_110"
echo "err_135_mv = $&err_135"
echo "err_max_mv = $&worst"
let slow_085 = 1000*(slo_after - slo_before)
let slow_110 = 1000*(smid_after - smid_before)
let slow_135 = 1000*(shi_after - shi_before)
let slow_worst = max(abs(slow_085), max(abs(slow_110), abs(slow_135)))
echo "slow_085_mv = $&slow_085"
echo "slow_110_mv = $&slow_110"
echo "slow_135_mv = $&slow_135"
echo "slow_max_mv = $&slow_worst"
let fall_ns = en_fall*1e9
let rise_ns = enb_rise*1e9
echo "en_fall_ns = $&fall_ns"
echo "enb_rise_ns = $&rise_ns"
.endc
.end
