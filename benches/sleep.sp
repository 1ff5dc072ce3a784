BASQ sleep: supply current in power-down with CLK running, controller as standard cells

.include $ROOT/build/synth/basq_logic_cells.spice
.include $ROOT/benches/fixture.spice

* The macro's two halves as in basq, each fed through its own ammeter so that the analog
* and the controller's share of the sleep current can be read apart.
VMA vdd vdd_analog 0
VML vdd vdd_logic 0
XANA vin vrefp vrefn c_th1 c_mid c_th2
+ wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 refsw az pda sample strobe vdd_analog 0 basq_analog
XLOGIC clk rst_n pd c_th1 c_mid c_th2 d7 d6 d5 d4 d3 d2 d1 d0 dvalid ready
+ sample az refsw strobe wr0 wr1 wr2 wr3 wr4 wr5 wr6 wr7 src0 src1 src2 src3 src4 src5 src6 src7
+ sh0 sh1 sh2 sh3 midsel0 midsel1 pda vdd_logic 0 basq_logic
CWS sample 0 10f
CWST strobe 0 15f
CWAZ az 0 30f
CD7 d7 0 10f
CD6 d6 0 10f
CD5 d5 0 10f
CD4 d4 0 10f
CD3 d3 0 10f
CD2 d2 0 10f
CD1 d1 0 10f
CD0 d0 0 10f
CDV dvalid 0 10f
CRD ready 0 10f

* out of reset and asleep
VRST rst_src 0 PWL(0 0 100n 0 101n {vdd})
RRST rst_src rst_n 50
VPD pd_src 0 {vdd}
RPD pd_src pd 50

VVIN vin_src 0 1.1

* KLU solves the converter's matrix in two thirds of the time of the default solver.
.option klu

.control
set num_threads=1
save vdd#branch vma#branch vml#branch ready
tran 0.5n 3u 0 4n
meas tran idd_avg avg vdd#branch from=2u to=3u
meas tran analog_avg avg vma#branch from=2u to=3u
meas tran logic_avg avg vml#branch from=2u to=3u
meas tran ready_max max v(ready) from=2u to=3u
if ready_max < 0.9
  let idd_ua = -1e6 * idd_avg
  let idd_analog_ua = 1e6 * analog_avg
  let idd_logic_ua = 1e6 * logic_avg
  echo "idd_ua = $&idd_ua"
  echo "idd_analog_ua = $&idd_analog_ua"
  echo "idd_logic_ua = $&idd_logic_ua"
else
  echo "sleep: READY high in power-down"
end
.endc
.end
