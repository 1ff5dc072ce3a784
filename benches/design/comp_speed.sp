basq_comp decision time for 0.2 mV overdrive

.param level=1.1 step=0.2m

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* control lines with driver-like edges, sampler open at 437.5 ns, strobes at 625, 687.5 and 750 ns
Vaz az_s 0 pulse(0 {vdd} 0 0.5n 0.5n 375n 2u)
Vazb azb_s 0 pulse({vdd} 0 0 0.5n 0.5n 375n 2u)
* SAMPLEB starts high, as after the previous frame, so GN sits on INN at the operating point
Vsmb smb_s 0 pulse({vdd} 0 0 0.5n 0.5n 437n 2u)
Vst st_s 0 pulse(0 {vdd} 625n 0.5n 0.5n 31.25n 62.5n 3)
Raz az_s az 300
Razb azb_s azb 300
Rst st_s st 300
Rsmb smb_s smb 300
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* input below, above, then below the reference by the overdrive
Vinp sp 0 pwl(0 {level} 599n {level} 600n {level-step} 662n {level-step} 663n {level+step} 724n {level+step} 725n {level-step})
Rinp sp inp 1k
Cinp inp 0 2p
Vinn sn 0 {level}
Rinn sn inn 200
Cinn inn 0 1p

Xdut inp inn st az azb smb out ibias pd pdb vdd 0 basq_comp
Cout out 0 10f

.control
set num_threads=1
save v(out) v(st) v(vdd)
let worst = 0
foreach tag 085 110 135
  let input = $tag / 100
  alterparam level = $&input
  reset
  tran 0.05n 800n
  meas tran supply find v(vdd) at=100n
  let half = supply / 2
  meas tran before find v(out) at=680n
  meas tran rising trig v(st) val=$&half rise=2 targ v(out) val=$&half rise=1 td=660n
  meas tran falling trig v(st) val=$&half rise=3 targ v(out) val=$&half fall=1 td=720n
  meas tran second find v(out) at=715n
  meas tran third find v(out) at=777n
  if before > half
    echo "comp_speed: first decision wrong at $tag"
    quit 1
  end
  if second < half
    echo "comp_speed: second decision wrong at $tag"
    quit 1
  end
  if third > half
    echo "comp_speed: third decision wrong at $tag"
    quit 1
  end
  let slower = rising
  if falling > rising
    let slower = falling
  end
  if slower > worst
    let worst = slower
  end
  let slower_ns = slower * 1e9
  echo "decide_ns_$tag = $&slower_ns"
end
let worst_ns = worst * 1e9
echo "decide_ns = $&worst_ns"
quit
.endc
.end
