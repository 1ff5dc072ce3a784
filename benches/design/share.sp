* Reference blocks: level of every node after the cycle-1 share against its ideal mean

* The reference generator of basq_dac is written from the bench reference in a sample phase
* and every block shares once, as in cycle 1. Four frames take the spans 1.35/0.85,
* 1.35/1.10, 1.10/0.85 and 1.225/0.975, each node read just before the share closes, just
* before it opens and one clock after.

.include $ROOT/spice/basq_refpair.spice
.include $ROOT/spice/basq_quarter.spice
.include $ROOT/spice/basq_dac.spice

.param tclk=31.25n tframe={40*tclk} tstart=1.5u te=0.5n

* supply, bias and bench reference
VDD vdd 0 {vdd}
VPD pd 0 0
VPDB pdb 0 {vdd}
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 0 0 0 pd pdb vdd 0 basq_bias
VT vt_src 0 PWL(0 1.35 {tstart+1*tframe} 1.35 {tstart+1*tframe+te} 1.35
+ {tstart+2*tframe} 1.35 {tstart+2*tframe+te} 1.10 {tstart+3*tframe} 1.10 {tstart+3*tframe+te} 1.225)
VB vb_src 0 PWL(0 0.85 {tstart+1*tframe} 0.85 {tstart+1*tframe+te} 1.10
+ {tstart+2*tframe} 1.10 {tstart+2*tframe+te} 0.85 {tstart+3*tframe} 0.85 {tstart+3*tframe+te} 0.975)
RT vt_src vt 20
RB vb_src vb 20
CT vt 0 10p
CB vb 0 10p

* controls, a frame each: storage to edge 12, writes to 13, reference to 14, shares 15 to 20
VAZ az 0 PULSE({vdd} 0 {tstart+12*tclk} {te} {te} {28*tclk-te} {tframe})
VWR wr 0 PULSE({vdd} 0 {tstart+13*tclk} {te} {te} {27*tclk-te} {tframe})
VREF refsw 0 PULSE({vdd} 0 {tstart+14*tclk} {te} {te} {26*tclk-te} {tframe})
VSH sh 0 PULSE(0 {vdd} {tstart+15*tclk} {te} {te} {5*tclk-te} {tframe})

XDAC vt vb th1 mid th2
+ wr wr wr wr wr wr wr wr 0 0 0 0 0 0 0 0
+ sh sh sh sh 0 0 refsw az pd
+ ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 vdd 0 basq_dac

* next stage: the comparators' reference inputs
CTH1 th1 0 20f
CMID mid 0 20f
CTH2 th2 0 20f

.option klu

.control
set num_threads=1
save vt_src vb_src xdac.xpair.la xdac.xpair.lb xdac.xpair.ra xdac.xpair.rb
+ xdac.xup.big xdac.xup.small xdac.xdown.big xdac.xdown.small
tran 0.2n 6.5u 0 2n

let tclk = 31.25e-9
let tframe = 40*tclk
let lsb = 0.5/256
let worst = 0
let worst_kick = 0
let frame = 0
while frame < 4
  let tb = 1.5e-6 + frame*tframe + 14.5*tclk
  let ta = 1.5e-6 + frame*tframe + 19.5*tclk
  let to = 1.5e-6 + frame*tframe + 21.5*tclk
  meas tran vtop find v(vt_src) at=$&tb
  meas tran vbot find v(vb_src) at=$&tb
  meas tran la0 find v(xdac.xpair.la) at=$&tb
  meas tran lb0 find v(xdac.xpair.lb) at=$&tb
  meas tran la1 find v(xdac.xpair.la) at=$&ta
  meas tran lb1 find v(xdac.xpair.lb) at=$&ta
  meas tran ra0 find v(xdac.xpair.ra) at=$&tb
  meas tran rb0 find v(xdac.xpair.rb) at=$&tb
  meas tran ra1 find v(xdac.xpair.ra) at=$&ta
  meas tran rb1 find v(xdac.xpair.rb) at=$&ta
  meas tran ub0 find v(xdac.xup.big) at=$&tb
  meas tran us0 find v(xdac.xup.small) at=$&tb
  meas tran ub1 find v(xdac.xup.big) at=$&ta
  meas tran us1 find v(xdac.xup.small) at=$&ta
  meas tran db0 find v(xdac.xdown.big) at=$&tb
  meas tran ds0 find v(xdac.xdown.small) at=$&tb
  meas tran db1 find v(xdac.xdown.big) at=$&ta
  meas tran ds1 find v(xdac.xdown.small) at=$&ta
  meas tran la2 find v(xdac.xpair.la) at=$&to
  meas tran lb2 find v(xdac.xpair.lb) at=$&to
  meas tran ub2 find v(xdac.xup.big) at=$&to
  meas tran us2 find v(xdac.xup.small) at=$&to
  meas tran db2 find v(xdac.xdown.big) at=$&to
  meas tran ds2 find v(xdac.xdown.small) at=$&to

  * lift of each shared level over the mean of its nodes before the share
  let left = ((la1 + lb1)/2 - (la0 + lb0)/2)/lsb
  let right = ((ra1 + rb1)/2 - (ra0 + rb0)/2)/lsb
  let up = ((3*ub1 + us1)/4 - (3*ub0 + us0)/4)/lsb
  let down = ((3*db1 + ds1)/4 - (3*db0 + ds0)/4)/lsb
  * written levels against the bench reference
  let written = max(abs(la0 - vtop), max(abs(lb0 - vbot), max(abs(ub0 - vtop), abs(db0 - vbot))))/lsb
  * step of each node as the share opens
  let kick = max(max(abs(la2 - la1), abs(lb2 - lb1)), max(max(abs(ub2 - ub1), abs(us2 - us1)), max(abs(db2 - db1), abs(ds2 - ds1))))/lsb
  echo "frame $&frame span $&vtop $&vbot: left $&left right $&right up $&up down $&down LSB, written within $&written LSB, opening step $&kick LSB"
  let worst = max(worst, max(abs(left), max(abs(right), max(abs(up), abs(down)))))
  let worst_kick = max(worst_kick, kick)
  let frame = frame + 1
end
echo "share_lift_lsb = $&worst"
echo "open_step_lsb = $&worst_kick"
.endc
.end
