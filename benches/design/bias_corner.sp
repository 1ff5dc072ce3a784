* basq_bias output and supply current running and in power-down

vbias vdd_b 0 pwl(0 0 1u {vdd})
vdrv vdd_d 0 pwl(0 0 1u {vdd})
vpd pd_in 0 pwl(0 0 4u 0 4.0002u {vdd})
rpd pd_in pd_r 1k
xpd pd_r pd pdb vdd_d 0 basq_drv

xdut iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 iout9 iout10 pd pdb vdd_b 0 basq_bias

* consumer diodes, W=2 L=2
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

.save i(vbias) i(vm0) i(vm1) i(vm2) i(vm3) i(vm4) i(vm5) i(vm6) i(vm7) i(vm8) i(vm9) i(vm10)
.save v(xdut.s) v(xdut.xb) v(iout0) v(xdut.pc)

.control
set num_threads=1
tran 1n 8u

let isum = i(vm0)
foreach k 1 2 3 4 5 6 7 8 9 10
  let isum = isum + i(vm$k)
end
let icore = -i(vbias) - isum

meas tran io_avg avg isum from=3.5u to=3.9u
meas tran io_min min i(vm0) from=3.5u to=3.9u
meas tran core avg icore from=3.5u to=3.9u
meas tran kick max v(xdut.s) from=3.5u to=3.9u
meas tran hold min v(xdut.xb) from=3.5u to=3.9u
meas tran vout avg v(iout0) from=3.5u to=3.9u
meas tran vpc avg v(xdut.pc) from=3.5u to=3.9u
meas tran ipd avg i(vbias) from=7u to=8u
meas tran iopd avg isum from=7u to=8u

let iout = 1e6*io_avg/11
let core_ua = 1e6*core
let pd_ua = -1e6*ipd
let pd_out_ua = 1e6*iopd
echo "iout_ua = $&iout"
echo "core_ua = $&core_ua"
echo "startup_gate_v = $&kick"
echo "hold_gate_v = $&hold"
echo "vout_v = $&vout"
echo "pc_v = $&vpc"
echo "pd_ua = $&pd_ua"
echo "pd_out_ua = $&pd_out_ua"
.endc
.end
