basq_comp supply current over a frame, and in power-down

.param off=0

Vdd vdd 0 {vdd}
Ibias vdd ibias {5u * (1 - off)}

* two frames of 2 us: auto-zero, then one strobe per cycle at edges 20, 34, 48 and 62
Vaz az_s 0 pulse(0 {vdd * (1 - off)} 0 0.5n 0.5n 375n 2u)
Vazb azb_s 0 pulse({vdd} {vdd * off} 0 0.5n 0.5n 375n 2u)
Vst st_s 0 pwl(0 0
+ 625n 0 625.5n {vdd * (1 - off)} 656.25n {vdd * (1 - off)} 656.75n 0
+ 1062.5n 0 1063.0n {vdd * (1 - off)} 1093.75n {vdd * (1 - off)} 1094.25n 0
+ 1500n 0 1500.5n {vdd * (1 - off)} 1531.25n {vdd * (1 - off)} 1531.75n 0
+ 1937.5n 0 1938.0n {vdd * (1 - off)} 1968.75n {vdd * (1 - off)} 1969.25n 0
+ 2625n 0 2625.5n {vdd * (1 - off)} 2656.25n {vdd * (1 - off)} 2656.75n 0
+ 3062.5n 0 3063.0n {vdd * (1 - off)} 3093.75n {vdd * (1 - off)} 3094.25n 0
+ 3500n 0 3500.5n {vdd * (1 - off)} 3531.25n {vdd * (1 - off)} 3531.75n 0
+ 3937.5n 0 3938.0n {vdd * (1 - off)} 3968.75n {vdd * (1 - off)} 3969.25n 0)
* SAMPLEB starts high, as after the previous frame, so GN sits on INN at the operating point
Vsmb smb_s 0 pulse({vdd} {vdd * off} 0 0.5n 0.5n 437n 2u)
Raz az_s az 300
Rsmb smb_s smb 300
Razb azb_s azb 300
Rst st_s st 300
* the power-down lines come from a driver, through its output resistance
Vpd pd_s 0 {vdd * off}
Vpdb pdb_s 0 {vdd * (1 - off)}
Rpd pd_s pd 300
Rpdb pdb_s pdb 300

Vinp sp 0 1.1005
Rinp sp inp 1k
Cinp inp 0 2p
Vinn sn 0 1.1
Rinn sn inn 200
Cinn inn 0 1p

Xdut inp inn st az azb smb out ibias pd pdb vdd 0 basq_comp
Cout out 0 10f

.control
set num_threads=1
option method=gear
save i(vdd)
tran 0.1n 4u
meas tran average avg i(vdd) from=2u to=4u
let idd_ua = -average * 1e6
echo "idd_ua = $&idd_ua"

alterparam off = 1
reset
tran 1n 2u
meas tran sleeping avg i(vdd) from=1u to=2u
let ipd_ua = -sleeping * 1e6
echo "ipd_ua = $&ipd_ua"
quit
.endc
.end
