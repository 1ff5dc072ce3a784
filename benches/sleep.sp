BASQ sleep: supply current in power-down with CLK running, controller as standard cells

.include $ROOT/build/synth/basq_logic_cells.spice
.include $ROOT/benches/converter_split.spice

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
