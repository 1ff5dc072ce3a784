basq_comp offset after auto-zero, binary search of the trip point

.param vos=0 level=1.1

Vdd vdd 0 {vdd}
Ibias vdd ibias 5u

* control lines with driver-like edges
* converter frame: auto-zero ends at edge 12, the sampler opens at 14, the first strobe at 20
Vaz az_s 0 pulse(0 {vdd} 0 0.5n 0.5n 375n 2u)
Vazb azb_s 0 pulse({vdd} 0 0 0.5n 0.5n 375n 2u)
* SAMPLEB starts high, as after the previous frame, so GN sits on INN at the operating point
Vsmb smb_s 0 pulse({vdd} 0 0 0.5n 0.5n 437n 2u)
Vst st_s 0 pulse(0 {vdd} 625n 0.5n 0.5n 31.25n 2u)
Raz az_s az 300
Razb azb_s azb 300
Rst st_s st 300
Rsmb smb_s smb 300
Vpd pd 0 0
Vpdb pdb 0 {vdd}

* held input on 2 pF, reference from a buffer
Vinp sp 0 {level+vos}
Rinp sp inp 1k
Cinp inp 0 2p
Vinn sn 0 {level}
Rinn sn inn 200
Cinn inn 0 1p

Xdut inp inn st az azb smb out ibias pd pdb vdd 0 basq_comp
Cout out 0 10f

.control
set num_threads=1
save v(out) v(vdd)
foreach tag 085 110 135
  let input = $tag / 100
  let low = -12m
  let high = 12m
  let flips = 0
  repeat 14
    let middle = (low + high) / 2
    alterparam level = $&input
    alterparam vos = $&middle
    reset
    tran 0.1n 680n
    meas tran decision find v(out) at=675n
    meas tran supply find v(vdd) at=675n
    if decision > supply / 2
      let high = middle
      let flips = flips + 1
    else
      let low = middle
    end
  end
  let trip = 1000 * (low + high) / 2
  if flips = 0
    echo "comp_offset: no trip point below +12 mV at $tag"
    quit 1
  end
  if flips = 14
    echo "comp_offset: no trip point above -12 mV at $tag"
    quit 1
  end
  echo "offset_mv_$tag = $&trip"
end
quit
.endc
.end
