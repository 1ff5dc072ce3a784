BASQ model blocks: comparator offset after auto-zero, binary search of the trip point

* Three comparators, each with its own held input and reference at its own level, run one
* search side by side. The lines come through basq_drv in the converter's frame from edge 10,
* with auto-zero settled at the operating point: auto-zero ends on edge 12, the sampler opens
* on 14 and the first strobe comes on 20. A decision is read 1 ns before the controller reads
* it on edge 21.

.param tclk=31.25n te=0.2n

VDD vdd 0 {vdd}
VLOW low 0 0
VHIGH high 0 {vdd}
* the bias outputs of the three comparators, the others unloaded
XBIAS ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 low high vdd 0 basq_bias

* control lines
VSAMPLE sample 0 PWL(0 {vdd} {4*tclk} {vdd} {4*tclk+te} 0)
VAZ az_s 0 PWL(0 {vdd} {2*tclk} {vdd} {2*tclk+te} 0)
VSTROBE strobe_s 0 PWL(0 0 {10*tclk} 0 {10*tclk+te} {vdd} {11*tclk} {vdd} {11*tclk+te} 0)
XDAZ az_s az az_b vdd 0 basq_drv
XDST strobe_s strobe strobe_b vdd 0 basq_drv
XDSMC sample smp smp_b vdd 0 basq_drv

* held inputs on 2 pF, references from a buffer
* The search moves the held inputs with alter, because alterparam needs a reset, and a reset
* draws the mismatch again from the seed of the header.
.subckt trial inp out ibias az az_b smp_b strobe vdd vss level=1.1
CINP inp vss 2p
VINN sn vss {level}
RINN sn inn 200
CINN inn vss 1p
XC inp inn strobe az az_b smp_b out ibias vss vdd vdd vss basq_comp
COUT out vss 10f
.ends
VINP1 sp1 0 {level1}
VINP2 sp2 0 {level2}
VINP3 sp3 0 {level3}
RINP1 sp1 inp1 1k
RINP2 sp2 inp2 1k
RINP3 sp3 inp3 1k
X1 inp1 out1 ib8 az az_b smp_b strobe vdd 0 trial level={level1}
X2 inp2 out2 ib9 az az_b smp_b strobe vdd 0 trial level={level2}
X3 inp3 out3 ib10 az az_b smp_b strobe vdd 0 trial level={level3}
.csparam level1={level1}
.csparam level2={level2}
.csparam level3={level3}

.control
set num_threads=1
save out1 out2 out3 vdd
let low1 = -5m
let low2 = -5m
let low3 = -5m
let high1 = 5m
let high2 = 5m
let high3 = 5m
let flips1 = 0
let flips2 = 0
let flips3 = 0
repeat 11
  let middle1 = (low1 + high1) / 2
  let middle2 = (low2 + high2) / 2
  let middle3 = (low3 + high3) / 2
  let input1 = level1 + middle1
  let input2 = level2 + middle2
  let input3 = level3 + middle3
  alter vinp1 dc = $&input1
  alter vinp2 dc = $&input2
  alter vinp3 dc = $&input3
  tran 0.5n 342.75n 0 0.5n
  let last = length(time) - 1
  let half = v(vdd)[last] / 2
  if v(out1)[last] > half
    let high1 = middle1
    let flips1 = flips1 + 1
  else
    let low1 = middle1
  end
  if v(out2)[last] > half
    let high2 = middle2
    let flips2 = flips2 + 1
  else
    let low2 = middle2
  end
  if v(out3)[last] > half
    let high3 = middle3
    let flips3 = flips3 + 1
  else
    let low3 = middle3
  end
end

* a search that never or always flipped has no trip point inside +-5 mV
let bracket = flips1 * flips2 * flips3 * (11 - flips1) * (11 - flips2) * (11 - flips3)
if bracket = 0
  echo "comp_offset: a trip point lies outside +-5 mV"
  quit 1
end
let offset1 = 1000 * (low1 + high1) / 2
let offset2 = 1000 * (low2 + high2) / 2
let offset3 = 1000 * (low3 + high3) / 2
echo "offset_mv_1 = $&offset1"
echo "offset_mv_2 = $&offset2"
echo "offset_mv_3 = $&offset3"
echo blocks_done
quit
.endc
.end
