* basq_bias start-up from a supply ramp and from power-down release

* supply ramp, then power-down and release through a driver
vbias vdd_b 0 pwl(0 0 1u {vdd})
vdrv vdd_d 0 pwl(0 0 1u {vdd})
vpd pd_in 0 pwl(0 0 4u 0 4.0002u {vdd} 6u {vdd} 6.0002u 0)
rpd pd_in pd_r 1k
xpd pd_r pd pdb vdd_d 0 basq_drv

xdut iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 iout9 iout10 pd pdb vdd_b 0 basq_bias

* consumer diodes, W=2 L=2 like the buffer and comparator bias inputs
.subckt load d vss
xm d d vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
vm0 iout0 d0 0
xl0 d0 0 load
vm1 iout1 d1 0
xl1 d1 0 load
vm2 iout2 d2 0
xl2 d2 0 load
vm3 iout3 d3 0
xl3 d3 0 load
vm4 iout4 d4 0
xl4 d4 0 load
vm5 iout5 d5 0
xl5 d5 0 load
vm6 iout6 d6 0
xl6 d6 0 load
vm7 iout7 d7 0
xl7 d7 0 load
vm8 iout8 d8 0
xl8 d8 0 load
vm9 iout9 d9 0
xl9 d9 0 load
vm10 iout10 d10 0
xl10 d10 0 load

.save i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5)
.save i(vm6) i(vm7) i(vm8) i(vm9) i(vm10)

.control
set num_threads=1
tran 1n 9u

* final currents of both windows
let ka = 0
let kb = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  meas tran fa$k avg i(vm$k) from=3.8u to=3.95u
  meas tran fb$k avg i(vm$k) from=8.8u to=8.95u
end

* largest relative deviation over the outputs
let deva = abs(i(vm0)/fa0 - 1)
let devb = abs(i(vm0)/fb0 - 1)
foreach k 1 2 3 4 5 6 7 8 9 10
  let da = abs(i(vm$k)/fa$k - 1)
  let db = abs(i(vm$k)/fb$k - 1)
  let deva = (deva + da + abs(deva - da))/2
  let devb = (devb + db + abs(devb - db))/2
end

meas tran ta when deva=0.05 cross=last from=0 to=3.95u
meas tran tb when devb=0.05 cross=last from=6u to=8.95u
meas tran enda max deva from=3.5u to=3.95u
meas tran endb max devb from=8.5u to=8.95u

let iout = 1e6*fb0
echo "iout_ua = $&iout"
if enda < 0.05 & endb < 0.05
  let ramp = ta*1e6
  let pdrel = (tb - 6.0001u)*1e6
  echo "ramp_us = $&ramp"
  echo "pd_us = $&pdrel"
  if ramp > pdrel
    echo "start_us = $&ramp"
  else
    echo "start_us = $&pdrel"
  end
else
  echo "bias_start: output current never settled within 5 %"
end
.endc
.end
