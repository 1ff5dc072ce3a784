* basq_tg_src on-resistance across the span and side capacitance

vsup vdd 0 {vdd}
von con 0 {vdd}
ron con con_r 1k
xdon con_r en enb vdd 0 basq_drv
voff coff 0 0
roff coff coff_r 1k
xdoff coff_r enoff enboff vdd 0 basq_drv

* on switch between two sources 10 mV apart
va a 0 1.1
vb b 0 1.09
xon a b en enb vdd 0 basq_tg_src

* off switch, each side ramped in turn with the other side held
vca ca 0 pwl(0 1.1 100n 1.1 200n 1.0 300n 1.2)
vcb cb 0 pwl(0 1.0 100n 1.2 200n 1.1 300n 1.1)
xoff ca cb enoff enboff vdd 0 basq_tg_src
.save i(vca) i(vcb) i(vb)

.control
set num_threads=1
let worst = 0
foreach level 0.85 0.90 0.95 1.00 1.05 1.10 1.15 1.20 1.25 1.30 1.35
  alter va dc = $level
  let lowside = $level - 0.01
  alter vb dc = $&lowside
  op
  let r = 0.01/abs(i(vb))/1000
  echo "ron_kohm_at_$level = $&r"
  if r > worst
    let worst = r
  end
  destroy
end
echo "ron_max_kohm = $&worst"
let tau = worst*1000*1e-12*1e9
echo "tau_1p_ns = $&tau"

* C = I / (dV/dt), ramps of 2 mV/ns
alter va dc = 1.1
alter vb dc = 1.09
tran 0.5n 300n
meas tran ib_ramp avg i(vcb) from=20n to=90n
meas tran ia_ramp avg i(vca) from=220n to=290n
let cb_ff = abs(ib_ramp)/2e6*1e15
let ca_ff = abs(ia_ramp)/2e6*1e15
echo "cap_b_off_ff = $&cb_ff"
echo "cap_a_off_ff = $&ca_ff"
.endc
.end
