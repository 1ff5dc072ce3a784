BASQ power: two conversions after wake-up, controller as standard cells

.include $ROOT/build/synth/basq_logic_cells.spice
.include $ROOT/benches/converter_split.spice

* reset released early, no power-down
VRST rst_src 0 PWL(0 0 100n 0 101n {vdd})
RRST rst_src rst_n 50
VPD pd 0 0

* mid-span input
VVIN vin_src 0 1.100977


* KLU solves the converter's matrix in two thirds of the time of the default solver.
.option klu

.control
set num_threads=1
save vdd vdd#branch vma#branch vml#branch vrefp#branch vrefn#branch dvalid
tran 0.5n 6.3u 0 4n

* the second frame, 4.145 to 6.145 us
meas tran idd_avg avg vdd#branch from=4.14525u to=6.14525u
meas tran analog_avg avg vma#branch from=4.14525u to=6.14525u
meas tran logic_avg avg vml#branch from=4.14525u to=6.14525u
meas tran irefp_avg avg vrefp#branch from=4.14525u to=6.14525u
meas tran irefn_avg avg vrefn#branch from=4.14525u to=6.14525u
meas tran codes_seen max v(dvalid) from=4.1u to=6.3u
if codes_seen > 0.9
  let supply_mw = -1e3 * idd_avg * v(vdd)[0]
  let reference_mw = 1e3 * (abs(irefp_avg) * 1.35 + abs(irefn_avg) * 0.85)
  let total_mw = supply_mw + reference_mw
  let analog_mw = 1e3 * analog_avg * v(vdd)[0]
  let logic_mw = 1e3 * logic_avg * v(vdd)[0]
  echo "supply_mw = $&supply_mw"
  echo "analog_mw = $&analog_mw"
  echo "logic_mw = $&logic_mw"
  echo "reference_mw = $&reference_mw"
  echo "total_mw = $&total_mw"
else
  echo "power: no code in the measured frame"
end
.endc
.end
