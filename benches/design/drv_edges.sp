* basq_drv and basq_drv_slow edges into three switch gates

vsup vdd 0 {vdd}
vsups vdds 0 {vdd}
vmid mid 0 1.1
vctl ctl 0 pulse(0 {vdd} 20n 0.2n 0.2n 40n 100n)
rctl ctl ctl_r 1k
rctls ctl ctl_s 1k
xfast ctl_r out outb vdd 0 basq_drv
xslow ctl_s outs outbs vdds 0 basq_drv_slow

* three basq_tg gates on each output pair
xt1 mid mid out outb vdd 0 basq_tg
xt2 mid mid out outb vdd 0 basq_tg
xt3 mid mid out outb vdd 0 basq_tg
xs1 mid mid outs outbs vdd 0 basq_tg
xs2 mid mid outs outbs vdd 0 basq_tg
xs3 mid mid outs outbs vdd 0 basq_tg

.save v(out) v(outb) v(outs) v(outbs) i(vsup) i(vsups) v(vdd)

.control
set num_threads=1
tran 0.01n 220n
let v90 = 0.9*v(vdd)[1]
let v10 = 0.1*v(vdd)[1]
let v50 = 0.5*v(vdd)[1]
meas tran out_rise trig v(out) val=$&v10 rise=2 targ v(out) val=$&v90 rise=2
meas tran out_fall trig v(out) val=$&v90 fall=2 targ v(out) val=$&v10 fall=2
meas tran outb_rise trig v(outb) val=$&v10 rise=2 targ v(outb) val=$&v90 rise=2
meas tran outb_fall trig v(outb) val=$&v90 fall=2 targ v(outb) val=$&v10 fall=2
meas tran t_out_up when v(out)=$&v50 rise=2
meas tran t_outb_dn when v(outb)=$&v50 fall=2
let vdiff = v(out) - v(outb)
meas tran t_cross_up when vdiff=0 rise=2
meas tran v_cross_up find v(out) at=t_cross_up
meas tran t_cross_dn when vdiff=0 fall=2
meas tran v_cross_dn find v(out) at=t_cross_dn
meas tran iavg avg i(vsup) from=120n to=220n
meas tran slow_fall trig v(outs) val=$&v90 fall=2 targ v(outs) val=$&v10 fall=2
meas tran slow_rise trig v(outbs) val=$&v10 rise=2 targ v(outbs) val=$&v90 rise=2
meas tran slow_on trig v(outs) val=$&v10 rise=2 targ v(outs) val=$&v90 rise=2
meas tran islow avg i(vsups) from=120n to=220n

let r1 = out_rise*1e9
let r2 = out_fall*1e9
let r3 = outb_rise*1e9
let r4 = outb_fall*1e9
let skew = (t_out_up - t_outb_dn)*1e9
let iua = -iavg*1e6
let s1 = slow_fall*1e9
let s2 = slow_rise*1e9
let s3 = slow_on*1e9
let isua = -islow*1e6
echo "out_rise_ns = $&r1"
echo "out_fall_ns = $&r2"
echo "outb_rise_ns = $&r3"
echo "outb_fall_ns = $&r4"
echo "skew_ns = $&skew"
echo "cross_rise_v = $&v_cross_up"
echo "cross_fall_v = $&v_cross_dn"
echo "idd_10mhz_ua = $&iua"
echo "slow_off_fall_ns = $&s1"
echo "slow_off_rise_ns = $&s2"
echo "slow_on_rise_ns = $&s3"
echo "slow_idd_10mhz_ua = $&isua"
.endc
.end
