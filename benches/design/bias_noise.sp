* basq_bias output current noise into a consumer diode

vbias vdd_b 0 {vdd} ac 1
vpd pd 0 0
vpdb pdb 0 {vdd}
xdut iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8 iout9 iout10 pd pdb vdd_b 0 basq_bias

.subckt load d vss
xm d d vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends
xl0 iout0 0 load
xl1 iout1 0 load
xl2 iout2 0 load
xl3 iout3 0 load
xl4 iout4 0 load
xl5 iout5 0 load
xl6 iout6 0 load
xl7 iout7 0 load
xl8 iout8 0 load
xl9 iout9 0 load
xl10 iout10 0 load

* the zero-current state is also a DC solution, so start the solver at the running point
.nodeset v(xdut.pg)=0.58 v(xdut.ng)=0.7 v(xdut.pc)=0.36 v(xdut.x)=0 v(xdut.xb)={vdd} v(xdut.s)=0

.control
set num_threads=1
op
let ng_op = v(xdut.ng)
echo "ng_op_v = $&ng_op"
noise v(iout0) vbias dec 10 10 100meg 1
setplot noise1

* thermal noise of the poly body must appear, the kit models it through rsh
* index 40 is 100 kHz on this grid
let rn = onoise_r.xdut.xr1.rbody_thermal[40]
let tot = onoise_spectrum[40]
let fpt = frequency[40]
echo "noise_freq_hz = $&fpt"
let rn_nv = 1e9*rn
let tot_nv = 1e9*tot
let share = 100*rn*rn/(tot*tot)
echo "r_noise_nv = $&rn_nv"
echo "out_noise_nv = $&tot_nv"
echo "r_share_pct = $&share"
.endc
.end
