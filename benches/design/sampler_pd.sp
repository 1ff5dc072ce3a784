basq_sampler in power-down with a track request and a moving input

Vdd vdd 0 {vdd}

* SAMPLE asks for tracking while PD holds the switch open
Vsm sm_s 0 pwl(0 0 100n 0 100.5n {vdd})
Vsmb smb_s 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
Rsm sm_s sample 300
Rsmb smb_s sampleb 300
Vpd pd 0 {vdd}
Vpdb pdb 0 0
Vin src 0 pwl(0 1.1 300n 1.1 302n 0 1000n 0 1002n {vdd})
Rin src vin 1k

Xdut vin vs sample sampleb pd pdb vdd 0 basq_sampler
Chold vs 0 30f
.ic v(vs)=1.1

.control
set num_threads=1
save i(vdd) v(vs)
tran 0.2n 2u
meas tran leakage avg i(vdd) from=1.2u to=2u
meas tran start find v(vs) at=50n
meas tran finish find v(vs) at=2u
let ipd_ua = -leakage * 1e6
let vs_move_mv = abs(finish - start) * 1000
echo "ipd_ua = $&ipd_ua"
echo "vs_move_mv = $&vs_move_mv"
quit
.endc
.end
