basq_comp charge drawn from a floating 2 pF input from the sampling instant through one strobe

.param level=1.1 ref=1.099

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

Vaz az_s 0 pulse(0 {vdd} 0 0.5n 0.5n 375n 2u)
Vazb azb_s 0 pulse({vdd} 0 0 0.5n 0.5n 375n 2u)
* converter frame: auto-zero ends at edge 12, the sampler opens at 14, the first strobe at 20
* SAMPLEB starts high, as after the previous frame, so GN sits on INN at the operating point
Vsmb smb_s 0 pulse({vdd} 0 0 0.5n 0.5n 437n 2u)
Vst st_s 0 pulse(0 {vdd} 625n 0.5n 0.5n 31.25n 2u)
Raz az_s az 300
Razb azb_s azb 300
Rst st_s st 300
Rsmb smb_s smb 300
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* The bench switch has no charge of its own, so every change of the floating node is the comparator's.
Vinp sp 0 {level}
Vopen hold 0 pwl(0 {vdd} 436n {vdd} 437n 0)
Sinp sp inp hold 0 track
.model track sw vt=0.9 vh=0.1 ron=1k roff=1e15
Cinp inp 0 2p
Vinn sn 0 {ref}
Rinn sn inn 200
Cinn inn 0 1p

Xdut inp inn st az azb smb out ibias pd pdb vdd 0 basq_comp
Cout out 0 10f

.control
set num_threads=1
save v(inp) v(out)

* near the trip point at both ends of the span, then with the reference at mid-span
compose levels values 0.85 1.35 0.85 1.35
compose refs values 0.849 1.349 1.1 1.1
let charge = vector(4)
let input = 0
let reference = 0
foreach k 0 1 2 3
  let input = levels[$k]
  let reference = refs[$k]
  alterparam level = $&input
  alterparam ref = $&reference
  reset
  tran 0.05n 705n
  meas tran held find v(inp) at=437.2n
  meas tran after find v(inp) at=700n
  let charge[$k] = -2e-12 * (after - held) * 1e15
end

let q_near_085 = charge[0]
let q_near_135 = charge[1]
let q_far_085 = charge[2]
let q_far_135 = charge[3]
let q_dep = abs(q_near_135 - q_near_085)
let q_far_dep = abs(q_far_135 - q_far_085)
echo "q_near_fc_085 = $&q_near_085"
echo "q_near_fc_135 = $&q_near_135"
echo "q_far_fc_085 = $&q_far_085"
echo "q_far_fc_135 = $&q_far_135"
echo "q_dep_fc = $&q_dep"
echo "q_far_dep_fc = $&q_far_dep"
quit
.endc
.end
