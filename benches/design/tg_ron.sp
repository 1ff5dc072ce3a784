* basq_tg on-resistance across the span

vsup vdd 0 {vdd}
vctl ctl 0 {vdd}
rctl ctl ctl_r 1k
xdrv ctl_r en enb vdd 0 basq_drv
va a 0 1.1
vb b 0 1.09
xtg a b en enb vdd 0 basq_tg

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
let tau = worst*1000*200e-15*1e9
echo "ron_max_kohm = $&worst"
echo "tau_200f_ns = $&tau"
.endc
.end
