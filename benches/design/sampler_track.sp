basq_sampler tracking error and pedestal

.param level=1.1 start=0.85

Vdd vdd 0 {vdd}

* track for 14 cycles from frame start, comparators auto-zero for 12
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

Vin src 0 {level}
Rin src vin 1k

Xdut vin vs sample sampleb pd pdb vdd 0 basq_sampler

* load: the three comparator inputs
Vth1 th1 0 {level + 0.125}
Vmid mid 0 {level}
Vth2 th2 0 {level - 0.125}
Ib1 vdd ib1 5u
Ib2 vdd ib2 5u
Ib3 vdd ib3 5u
Xc1 vs th1 st az azb sampleb out1 ib1 pd pdb vdd 0 basq_comp
Xc2 vs mid st az azb sampleb out2 ib2 pd pdb vdd 0 basq_comp
Xc3 vs th2 st az azb sampleb out3 ib3 pd pdb vdd 0 basq_comp
Co1 out1 0 10f
Co2 out2 0 10f
Co3 out3 0 10f

.ic v(vs)={start}

.control
set num_threads=1
save v(vs) v(vin)
compose levels values 0.85 1.10 1.35
compose starts values 1.35 0.85 0.85
let pedestal = vector(3)
let error = vector(3)
let input = 0
let previous = 0
foreach k 0 1 2
  let input = levels[$k]
  let previous = starts[$k]
  alterparam level = $&input
  alterparam start = $&previous
  reset
  tran 0.1n 560n
  meas tran tracked find v(vs) at=437n
  meas tran source find v(vin) at=437n
  meas tran held find v(vs) at=550n
  let error[$k] = (tracked - input) * 1000
  let pedestal[$k] = (held - source) * 1000
end

let track_err_mv_085 = error[0]
let track_err_mv_110 = error[1]
let track_err_mv_135 = error[2]
let pedestal_mv_085 = pedestal[0]
let pedestal_mv_110 = pedestal[1]
let pedestal_mv_135 = pedestal[2]
let track_err_mv = vecmax(abs(error))
let pedestal_mv = vecmax(abs(pedestal))
let pedestal_dep_mv = vecmax(pedestal) - vecmin(pedestal)
echo "track_err_mv_085 = $&track_err_mv_085"
echo "track_err_mv_110 = $&track_err_mv_110"
echo "track_err_mv_135 = $&track_err_mv_135"
echo "pedestal_mv_085 = $&pedestal_mv_085"
echo "pedestal_mv_110 = $&pedestal_mv_110"
echo "pedestal_mv_135 = $&pedestal_mv_135"
echo "track_err_mv = $&track_err_mv"
echo "pedestal_mv = $&pedestal_mv"
echo "pedestal_dep_mv = $&pedestal_dep_mv"
quit
.endc
.end
