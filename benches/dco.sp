* dco: nand2_1 and four dly2_1 in a ring, output through buf_1, 13 thermometer settings in one run
.csparam supply={vdd}
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
vs0_1 s0_1 0 0
vs1_1 s1_1 0 0
vs0_2 s0_2 0 0
vs1_2 s1_2 0 0
vs0_3 s0_3 0 0
vs1_3 s1_3 0 0
vs0_4 s0_4 0 0
vs1_4 s1_4 0 0

* ring: EN on A, the last stage back on B
xnand en ring4 0 0 vdd vdd ring0 brick7__nand2_1
xstage1 ring0 s0_1 s1_1 0 0 vdd vdd ring1 brick7__dly2_1
xstage2 ring1 s0_2 s1_2 0 0 vdd vdd ring2 brick7__dly2_1
xstage3 ring2 s0_3 s1_3 0 0 vdd vdd ring3 brick7__dly2_1
xstage4 ring3 s0_4 s1_4 0 0 vdd vdd ring4 brick7__dly2_1
xout ring4 0 0 vdd vdd out brick7__buf_1

.control
let half = supply / 2
let low = supply / 10
let period = vector(13)
let start = vector(13)
* the first window holds seven periods of the slowest corner at every code 0
let stop = 100n
* zeros that a measure which finds no edge leaves in place, so a ring that never starts stops the run
let edge = 0
let settled = 0
let ended = 0

foreach setting 0 1 2 3 4 5 6 7 8 9 10 11 12
  * thermometer: one stage a step, the first stage first
  foreach stage 1 2 3 4
    let code = floor(($setting - $stage + 4) / 4)
    let s0 = supply * (code - 2 * floor(code / 2))
    let s1 = supply * floor(code / 2)
    alter vs0_$stage dc = $&s0
    alter vs1_$stage dc = $&s1
  end

  save en out
  tran 10p $&stop 0 10p
  meas tran edge trig v(en) val=$&half rise=1 targ v(out) val=$&low fall=1
  meas tran settled when v(out)=$&half rise=3
  meas tran ended when v(out)=$&half rise=7
  if edge eq 0
    echo dco: setting $setting never made a full-swing edge
    quit 1
  end
  if ended eq 0
    echo dco: setting $setting made fewer than seven rising edges
    quit 1
  end
  let period[$setting] = (ended - settled) / 4
  let start[$setting] = edge
  let period_ns_s$setting = period[$setting] * 1e9
  print period_ns_s$setting
  * the next setting may be up to 1.5 times slower; steps past that leave too few edges and fail the run.
  * the window ends on a whole nanosecond, because a stop time a sliver past the last step aborts the run
  let stop = 1n * (2 + floor(12 * period[$setting] / 1n))
  destroy all
end

let f_fast_mhz = 1e-6 / period[0]
let f_slow_mhz = 1e-6 / period[12]
let range = vecmax(period) / vecmin(period)
let step_max_pct = 0
let reversals = 0
foreach setting 0 1 2 3 4 5 6 7 8 9 10 11
  let before = period[$setting]
  let after = period[$setting + 1]
  let shorter = before + (after - before) * (after lt before)
  let step = 100 * abs(after - before) / shorter
  let step_max_pct = step_max_pct + (step - step_max_pct) * (step gt step_max_pct)
  let reversals = reversals + (after le before)
end
let start_ns = vecmax(start) * 1e9
print f_fast_mhz f_slow_mhz range step_max_pct reversals start_ns
.endc
.end
