* basq_tg and basq_tg_share hold droop of an off switch on a 200 fF node

vsup vdd 0 {vdd}
vctl ctl 0 0
rctl ctl ctl_r 1k
xdrv ctl_r en enb vdd 0 basq_drv

* node high against a low bus, and node low against a high bus
vlo buslo 0 0.85
vhi bushi 0 1.35
xtg1 buslo nodehi en enb vdd 0 basq_tg
xc1 nodehi 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xtg2 bushi nodelo en enb vdd 0 basq_tg
xc2 nodelo 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* the same two cases across an off share switch
xsh1 buslo sharehi en enb vdd 0 basq_tg_share
xc3 sharehi 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xsh2 bushi sharelo en enb vdd 0 basq_tg_share
xc4 sharelo 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1

* ngspice puts gmin (1e-12 S by default) across every junction, which alone leaks
* about 1.4 pA per n+ diffusion on a node at 1.35 V. Lower it so the droop is the devices'.
.option gmin=1e-15

.ic v(nodehi)=1.35 v(nodelo)=0.85 v(sharehi)=1.35 v(sharelo)=0.85
.save v(nodehi) v(nodelo) v(sharehi) v(sharelo) @m.xtg1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtg1.xm2.msky130_fd_pr__pfet_01v8_lvt[id]

.control
set num_threads=1
tran 1n 2.5u uic
meas tran hi0 find v(nodehi) at=0.5u
meas tran hi1 find v(nodehi) at=2.5u
meas tran lo0 find v(nodelo) at=0.5u
meas tran lo1 find v(nodelo) at=2.5u
let dhi = 1000*(hi1 - hi0)
let dlo = 1000*(lo1 - lo0)
let worst = max(abs(dhi), abs(dlo))
echo "droop_hi_mv = $&dhi"
echo "droop_lo_mv = $&dlo"
echo "droop_max_mv = $&worst"
meas tran sh_hi0 find v(sharehi) at=0.5u
meas tran sh_hi1 find v(sharehi) at=2.5u
meas tran sh_lo0 find v(sharelo) at=0.5u
meas tran sh_lo1 find v(sharelo) at=2.5u
let share_worst = 1000*max(abs(sh_hi1 - sh_hi0), abs(sh_lo1 - sh_lo0))
echo "droop_share_max_mv = $&share_worst"

* channel current of the off main devices of the node held high, pA
meas tran leak_m1_id find @m.xtg1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] at=2.5u
let leak_m1_id_pa = leak_m1_id*1e12
echo "leak_m1_id_pa = $&leak_m1_id_pa"
meas tran leak_m2_id find @m.xtg1.xm2.msky130_fd_pr__pfet_01v8_lvt[id] at=2.5u
let leak_m2_id_pa = leak_m2_id*1e12
echo "leak_m2_id_pa = $&leak_m2_id_pa"
let node_pa = 200e-15*(hi1 - hi0)/2e-6*1e12
echo "node_total_pa = $&node_pa"
.endc
.end
