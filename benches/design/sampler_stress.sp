basq_sampler device voltage stress over track, hold and rail steps of the input

Vdd vdd 0 {vdd}

* previous sample at 0.85 V, track at 1.35 V, hold with the input at VDD then VSS, track at 0.85 V, hold with the input at VDD
Vsm sm_s 0 pwl(0 0 100n 0 100.5n {vdd} 537.5n {vdd} 538n 0 2100n 0 2100.5n {vdd} 2537.5n {vdd} 2538n 0)
Vsmb smb_s 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 537.5n 0 538n {vdd} 2100n {vdd} 2100.5n 0 2537.5n 0 2538n {vdd})
Rsm sm_s sample 300
Rsmb smb_s sampleb 300
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vin src 0 pwl(0 1.35 547.5n 1.35 549.5n {vdd} 1100n {vdd} 1102n 0 2000n 0 2002n 0.85 2547.5n 0.85 2549.5n {vdd})
Rin src vin 1k

Xdut vin vs sample sampleb pd pdb vdd 0 basq_sampler
Chold vs 0 30f
.ic v(vs)=0.85

.control
set num_threads=1
save v(pd) v(pdb) v(sample) v(sampleb) v(vdd) v(vin) v(vs) v(xdut.cb) v(xdut.ct) v(xdut.d3m) v(xdut.dl1) v(xdut.dl2) v(xdut.g) v(xdut.gc) v(xdut.mid) v(xdut.mmg) v(xdut.mms) v(xdut.nw) v(xdut.p) v(xdut.t1m) v(xdut.t2m) v(xdut.tr) v(xdut.trb)
tran 0.1n 3.1u

let worst_gs = 0
let worst_gd = 0
let worst_ds = 0

let stress = v(sample) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T1PA $&probe"
end
let stress = v(sample) - v(xdut.trb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T1PA $&probe"
end
let stress = v(xdut.trb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T1PA $&probe"
end
let stress = v(pdb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T1PB $&probe"
end
let stress = v(pdb) - v(xdut.trb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T1PB $&probe"
end
let stress = v(xdut.trb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T1PB $&probe"
end
let stress = v(sample) - v(xdut.t1m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T1NA $&probe"
end
let stress = v(sample) - v(xdut.trb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T1NA $&probe"
end
let stress = v(xdut.trb) - v(xdut.t1m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T1NA $&probe"
end
let stress = v(pdb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T1NB $&probe"
end
let stress = v(pdb) - v(xdut.t1m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T1NB $&probe"
end
let stress = v(xdut.t1m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T1NB $&probe"
end
let stress = v(sampleb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T2PA $&probe"
end
let stress = v(sampleb) - v(xdut.t2m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T2PA $&probe"
end
let stress = v(xdut.t2m) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T2PA $&probe"
end
let stress = v(pd) - v(xdut.t2m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T2PB $&probe"
end
let stress = v(pd) - v(xdut.tr)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T2PB $&probe"
end
let stress = v(xdut.tr) - v(xdut.t2m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T2PB $&probe"
end
let stress = v(sampleb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T2NA $&probe"
end
let stress = v(sampleb) - v(xdut.tr)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T2NA $&probe"
end
let stress = v(xdut.tr)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T2NA $&probe"
end
let stress = v(pd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: T2NB $&probe"
end
let stress = v(pd) - v(xdut.tr)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: T2NB $&probe"
end
let stress = v(xdut.tr)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: T2NB $&probe"
end
let stress = v(xdut.trb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D1P $&probe"
end
let stress = v(xdut.trb) - v(xdut.dl1)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D1P $&probe"
end
let stress = v(xdut.dl1) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D1P $&probe"
end
let stress = v(xdut.trb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D1N $&probe"
end
let stress = v(xdut.trb) - v(xdut.dl1)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D1N $&probe"
end
let stress = v(xdut.dl1)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D1N $&probe"
end
let stress = v(xdut.dl1) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D2P $&probe"
end
let stress = v(xdut.dl1) - v(xdut.dl2)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D2P $&probe"
end
let stress = v(xdut.dl2) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D2P $&probe"
end
let stress = v(xdut.dl1)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D2N $&probe"
end
let stress = v(xdut.dl1) - v(xdut.dl2)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D2N $&probe"
end
let stress = v(xdut.dl2)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D2N $&probe"
end
let stress = v(xdut.trb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D3PA $&probe"
end
let stress = v(xdut.trb) - v(xdut.mmg)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D3PA $&probe"
end
let stress = v(xdut.mmg) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D3PA $&probe"
end
let stress = v(xdut.dl2) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D3PB $&probe"
end
let stress = v(xdut.dl2) - v(xdut.mmg)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D3PB $&probe"
end
let stress = v(xdut.mmg) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D3PB $&probe"
end
let stress = v(xdut.trb) - v(xdut.d3m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D3NA $&probe"
end
let stress = v(xdut.trb) - v(xdut.mmg)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D3NA $&probe"
end
let stress = v(xdut.mmg) - v(xdut.d3m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D3NA $&probe"
end
let stress = v(xdut.dl2)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: D3NB $&probe"
end
let stress = v(xdut.dl2) - v(xdut.d3m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: D3NB $&probe"
end
let stress = v(xdut.d3m)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: D3NB $&probe"
end
let stress = v(xdut.g) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MCT $&probe"
end
let stress = v(xdut.g) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MCT $&probe"
end
let stress = v(xdut.ct) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MCT $&probe"
end
let stress = v(xdut.ct) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MW1 $&probe"
end
let stress = v(xdut.ct) - v(xdut.nw)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MW1 $&probe"
end
let stress = v(xdut.nw) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MW1 $&probe"
end
let stress = v(vdd) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MW2 $&probe"
end
let stress = v(vdd) - v(xdut.nw)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MW2 $&probe"
end
let stress = v(xdut.nw) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MW2 $&probe"
end
let stress = v(xdut.dl2)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MCB $&probe"
end
let stress = - v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MCB $&probe"
end
let stress = v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MCB $&probe"
end
let stress = v(xdut.g) - v(vin)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MT1 $&probe"
end
let stress = v(xdut.g) - v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MT1 $&probe"
end
let stress = v(xdut.cb) - v(vin)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MT1 $&probe"
end
let stress = v(xdut.p) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MT2 $&probe"
end
let stress = v(xdut.p) - v(xdut.g)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MT2 $&probe"
end
let stress = v(xdut.g) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MT2 $&probe"
end
let stress = v(xdut.g) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MPC $&probe"
end
let stress = v(xdut.g) - v(xdut.p)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MPC $&probe"
end
let stress = v(xdut.p) - v(xdut.ct)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MPC $&probe"
end
let stress = v(xdut.tr) - v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MNP1 $&probe"
end
let stress = v(xdut.tr) - v(xdut.p)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MNP1 $&probe"
end
let stress = v(xdut.p) - v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MNP1 $&probe"
end
let stress = v(xdut.g) - v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MNP2 $&probe"
end
let stress = v(xdut.g) - v(xdut.p)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MNP2 $&probe"
end
let stress = v(xdut.p) - v(xdut.cb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MNP2 $&probe"
end
let stress = v(vdd) - v(xdut.gc)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MGC $&probe"
end
let stress = v(vdd) - v(xdut.g)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MGC $&probe"
end
let stress = v(xdut.g) - v(xdut.gc)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MGC $&probe"
end
let stress = v(xdut.trb)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MGD $&probe"
end
let stress = v(xdut.trb) - v(xdut.gc)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MGD $&probe"
end
let stress = v(xdut.gc)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MGD $&probe"
end
let stress = v(xdut.trb) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MGP $&probe"
end
let stress = v(xdut.trb) - v(xdut.gc)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MGP $&probe"
end
let stress = v(xdut.gc) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MGP $&probe"
end
let stress = v(xdut.g) - v(xdut.mid)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MS1 $&probe"
end
let stress = v(xdut.g) - v(vin)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MS1 $&probe"
end
let stress = v(vin) - v(xdut.mid)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MS1 $&probe"
end
let stress = v(xdut.g) - v(vs)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MS2 $&probe"
end
let stress = v(xdut.g) - v(xdut.mid)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MS2 $&probe"
end
let stress = v(xdut.mid) - v(vs)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MS2 $&probe"
end
let stress = v(xdut.mmg) - v(xdut.mms)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MM $&probe"
end
let stress = v(xdut.mmg) - v(xdut.mid)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MM $&probe"
end
let stress = v(xdut.mid) - v(xdut.mms)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MM $&probe"
end

let stress = v(pd) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gs
  let worst_gs = probe
  echo "worst gs so far: MMP $&probe"
end
let stress = v(pd) - v(xdut.mms)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_gd
  let worst_gd = probe
  echo "worst gd so far: MMP $&probe"
end
let stress = v(xdut.mms) - v(vdd)
meas tran upper max stress from=50n
meas tran lower min stress from=50n
let probe = upper
if -lower > probe
  let probe = -lower
end
if probe > worst_ds
  let worst_ds = probe
  echo "worst ds so far: MMP $&probe"
end

let capacitor = v(xdut.ct) - v(xdut.cb)
meas tran boost max capacitor from=50n
let forward = v(vdd) - v(xdut.nw)
meas tran well max forward from=50n
echo "max_vgs = $&worst_gs"
echo "max_vgd = $&worst_gd"
echo "max_vds = $&worst_ds"
echo "max_vcap = $&boost"
echo "well_forward_v = $&well"
quit
.endc
.end
