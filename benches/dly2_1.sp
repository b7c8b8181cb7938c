* dly2_1: the delay cell loaded by four brick7 inverters, driven by a 0.1 ns ramp, all four codes in one run
.csparam supply={vdd}
vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd} 8n {vdd} 8.1n 0)
vs0 s0 0 0
vs1 s1 0 0
xdut a s0 s1 0 0 vdd vdd y brick7__dly2_1
xl1 y 0 0 vdd vdd o1 brick7__inv_1
xl2 y 0 0 vdd vdd o2 brick7__inv_1
xl3 y 0 0 vdd vdd o3 brick7__inv_1
xl4 y 0 0 vdd vdd o4 brick7__inv_1

.control
let half = supply / 2
let mean = vector(4)
foreach code 0 1 2 3
  let s0 = supply * ($code % 2)
  let s1 = supply * floor($code / 2)
  alter vs0 dc = $&s0
  alter vs1 dc = $&s1
  tran 5p 15n 0 5p
  meas tran rise trig v(a) val=$&half rise=1 targ v(y) val=$&half rise=1
  meas tran fall trig v(a) val=$&half fall=1 targ v(y) val=$&half fall=1
  let rise_ps_c$code = rise * 1e12
  let fall_ps_c$code = fall * 1e12
  let mismatch_pct_c$code = 200 * abs(rise - fall) / (rise + fall)
  let mean[$code] = (rise + fall) / 2
  print rise_ps_c$code fall_ps_c$code mismatch_pct_c$code
end
let span = mean[3] / mean[0]
let step_least = min(mean[1] - mean[0], min(mean[2] - mean[1], mean[3] - mean[2]))
let step_most = max(mean[1] - mean[0], max(mean[2] - mean[1], mean[3] - mean[2]))
let step_min_pct = 100 * step_least / mean[0]
let step_ratio = step_most / step_least
print span step_min_pct step_ratio
.endc
.end
