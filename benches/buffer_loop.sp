basq_buf and basq_buf3 loop gain, follower and storage loops, heaviest loads
* Each loop is broken with 1 MH and 1 F at the gate it closes on. The storage switches are parked
* with both gates at the node level, which holds every transmission gate off across the span, and
* the held gates are tied to the node level by the bench.

.param lev=1.10

vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vin in 0 {lev}
vpark park 0 {lev}

* basq_buf as a follower
ib1 vdd ib1 5u
x1 in out1 park park ib1 pd pdb vdd vss basq_buf
cl1 out1 0 1.3p
* a bus behind its closed source switch
xs1 out1 bus1 vdd vss vdd vss basq_tg_src
xcb1 bus1 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
lb1 out1 x1.inn 1e6
cb1 x1.inn inj1 1
vi1 inj1 0 dc 0 ac 1
va1 x1.auxp in 0
vb1 x1.auxn in 0

* basq_buf in offset storage
ib2 vdd ib2 5u
x2 in out2 park park ib2 pd pdb vdd vss basq_buf
cl2 out2 0 1.3p
lb2 out2 x2.auxn 1e6
cb2 x2.auxn inj2 1
vi2 inj2 0 dc 0 ac 1
va2 x2.auxp in 0
vb2 x2.inn in 0

* basq_buf3 as a follower, one more comparator on OUT
ib3 vdd ib3 5u
x3 in out3 park park ib3 pd pdb vdd vss basq_buf3
cl3 out3 0 1.35p
* a bus behind its closed source switch
xs3 out3 bus3 vdd vss vdd vss basq_tg_src
xcb3 bus3 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
lb3 out3 x3.inn 1e6
cb3 x3.inn inj3 1
vi3 inj3 0 dc 0 ac 1
va3 x3.auxp in 0
vb3 x3.auxn in 0

* basq_buf3 in offset storage
ib4 vdd ib4 5u
x4 in out4 park park ib4 pd pdb vdd vss basq_buf3
cl4 out4 0 1.35p
lb4 out4 x4.auxn 1e6
cb4 x4.auxn inj4 1
vi4 inj4 0 dc 0 ac 1
va4 x4.auxp in 0
vb4 x4.inn in 0

.control
set num_threads=1
set brk = ( x1.inn x2.auxn x3.inn x4.auxn )
set pmmin = 1e3
set ugfmin = 1e12
set gainmin = 1e3
set followmin = 1e3
set missing = 0

foreach level 0.85 1.10 1.35
  alterparam lev = $level
  reset
  ac dec 40 10 2e9
  foreach k 1 2 3 4
    let loop = -v(out$k)/v($brk[$k])
    let mag = db(loop)
    let phase = 180/pi*cph(loop)

    * a missed crossing or a loop with the wrong sign leaves the sentinels below
    let g0 = -1e3
    let p0 = 1e3
    let f1 = -1
    let f2 = -1
    let ph1 = -1e3
    let ph2 = -1e3
    meas ac g0 find mag at=10
    meas ac p0 find phase at=10
    meas ac f1 when mag=0 cross=1
    meas ac f2 when mag=0 cross=last
    meas ac ph1 find phase when mag=0 cross=1
    meas ac ph2 find phase when mag=0 cross=last
    let pm = 180 + min(ph1, ph2)
    let fu = min(f1, f2)
    echo "loop $k at $level V: gain $&g0 dB, ugf $&fu Hz, pm $&pm deg"

    if (f1 > 0) & (f2 > 0) & (ph1 > -1e3) & (ph2 > -1e3) & (abs(p0) < 60) & (g0 > 0)
      if pm < $pmmin
        set pmmin = "$&pm"
      end
      if fu < $ugfmin
        set ugfmin = "$&fu"
      end
      if g0 < $gainmin
        set gainmin = "$&g0"
      end
      if ($k = 1 | $k = 3) & (g0 < $followmin)
        set followmin = "$&g0"
      end
    else
      echo "loop $k at $level V: not measured"
      set missing = 1
    end
  end
  destroy all
end

if $missing = 0
  let pm_deg = $pmmin
  let ugf_mhz = $ugfmin / 1e6
  let gain_db = $gainmin
  let gain_follower_db = $followmin
  print pm_deg ugf_mhz gain_db gain_follower_db
else
  echo "buffer_loop: a loop was not measured, no margin printed"
end
.endc
.end
