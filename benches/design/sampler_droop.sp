basq_sampler droop with the input stepped to a rail after the sample

.param level=1.35 rail=0

Vdd vdd 0 {vdd}

Vsm sm_s 0 pwl(0 0 1n 0 1.5n {vdd} 437.5n {vdd} 438n 0)
Vsmb smb_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 437.5n 0 438n {vdd})
Vaz az_s 0 pwl(0 0 1n 0 1.5n {vdd} 375n {vdd} 375.5n 0)
Vazb azb_s 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 375n 0 375.5n {vdd})
Rsm sm_s sample 300
Rsmb smb_s sampleb 300
Raz az_s az 300
Razb azb_s azb 300
Vpd pd 0 0
Vpdb pdb 0 {vdd}
Vst st 0 0

* the multiplexer moves the input 10 ns after the sampling instant
Vin src 0 pwl(0 {level} 447.5n {level} 449.5n {rail * vdd})
Rin src vin 1k

Xdut vin vs sample sampleb pd pdb vdd 0 basq_sampler

Vref ref 0 1.1
Ib1 vdd ib1 5u
Ib2 vdd ib2 5u
Ib3 vdd ib3 5u
Xc1 vs ref st az azb sampleb out1 ib1 pd pdb vdd 0 basq_comp
Xc2 vs ref st az azb sampleb out2 ib2 pd pdb vdd 0 basq_comp
Xc3 vs ref st az azb sampleb out3 ib3 pd pdb vdd 0 basq_comp
Co1 out1 0 10f
Co2 out2 0 10f
Co3 out3 0 10f

.control
set num_threads=1
save v(vs)
compose levels values 1.35 0.85 1.35 0.85
compose toward values 0 0 1 1
let droop = vector(4)
let input = 0
let target = 0
foreach k 0 1 2 3
  let input = levels[$k]
  let target = toward[$k]
  alterparam level = $&input
  alterparam rail = $&target
  reset
  tran 0.2n 2.1u
  meas tran held find v(vs) at=445n
  meas tran late find v(vs) at=2045n
  let droop[$k] = (late - held) * 1000
end

let droop_mv_135_vss = droop[0]
let droop_mv_085_vss = droop[1]
let droop_mv_135_vdd = droop[2]
let droop_mv_085_vdd = droop[3]
let droop_mv = vecmax(abs(droop))
echo "droop_mv_135_vss = $&droop_mv_135_vss"
echo "droop_mv_085_vss = $&droop_mv_085_vss"
echo "droop_mv_135_vdd = $&droop_mv_135_vdd"
echo "droop_mv_085_vdd = $&droop_mv_085_vdd"
echo "droop_mv = $&droop_mv"
quit
.endc
.end
