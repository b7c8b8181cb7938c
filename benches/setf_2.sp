* setf_2: SET filter of inv_1, dly2_2 and cel2_1; a Messenger current on the node X at each code
.csparam supply={vdd}
vdd vdd 0 {vdd}
vxin xin 0 pwl(0 0 1 0)
vs0 s0 0 0
vs1 s1 0 0
xinv xin 0 0 vdd vdd x brick7__inv_1
xdly x s0 s1 0 0 vdd vdd b brick7__dly2_2
xcel x b 0 0 vdd vdd y brick7__cel2_1
xl1 y 0 0 vdd vdd o1 brick7__inv_1
xl2 y 0 0 vdd vdd o2 brick7__inv_1
xl3 y 0 0 vdd vdd o3 brick7__inv_1
xl4 y 0 0 vdd vdd o4 brick7__inv_1
* I0 (exp(-t/ta) - exp(-t/tb)) from 1 ns on, with ta = 150 ps and tb = 10 ps
iset 0 x exp(0 0 1n 10p 1n 150p)

.control
* every tran makes a new plot, so what a search keeps lives in these vectors of the first one:
* search holds log10(I0) at the low end, the high end and the middle, flags whether each end upset Y
let half = supply / 2
let low_limit = 0.1 * supply
let high_limit = 0.9 * supply
let search = vector(3)
let flags = vector(2)
let step = vector(2)
foreach code 0 1 2 3
  let s0 = supply * ($code % 2)
  let s1 = supply * floor($code / 2)
  alter vs0 dc = $&s0
  alter vs1 dc = $&s1

  * the delay cell's own delay, from a clean edge on X; at the widest filtered glitch below, its
  * delay from the glitch's edge on X, or -1 where B stays on the near side of VDD/2
  alter @iset[exp] = [ 0 0 1n 10p 1n 150p ]
  alter @vxin[pwl] = [ 0 0 1n 0 1.1n $&supply 9n $&supply 9.1n 0 18n 0 ]
  tran 5p 18n 0 5p
  meas tran dly_fall trig v(x) val=$&half fall=1 targ v(b) val=$&half fall=1
  meas tran dly_rise trig v(x) val=$&half rise=1 targ v(b) val=$&half rise=1
  let delay_ps_c$code = (dly_fall + dly_rise) / 2 * 1e12
  print delay_ps_c$code

  * a glitch up from X low (xin high): bisect log10(I0) over -5 to -1.5, 14 steps, keeping Y within 10 % of its rail
  alter @vxin[pwl] = [ 0 $&supply 1 $&supply ]
  let search[0] = -5
  let search[1] = -1.5
  let amplitude = exp(search[0] * ln(10))
  alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
  tran 5p 10n 0 5p
  meas tran extreme max v(y) from=1n to=10n
  let flags[0] = extreme gt low_limit
  let amplitude = exp(search[1] * ln(10))
  alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
  tran 5p 10n 0 5p
  meas tran extreme max v(y) from=1n to=10n
  let flags[1] = extreme gt low_limit
  let step[0] = 0
  while step[0] < 14
    let search[2] = (search[0] + search[1]) / 2
    let amplitude = exp(search[2] * ln(10))
    alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
    tran 5p 10n 0 5p
    meas tran extreme max v(y) from=1n to=10n
    if extreme gt low_limit
      let search[1] = search[2]
    else
      let search[0] = search[2]
    end
    let step[0] = step[0] + 1
  end
  let amplitude = exp(search[0] * ln(10))
  alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
  tran 5p 10n 0 5p
  meas tran width trig v(x) val=$&half rise=1 targ v(x) val=$&half fall=1
  meas tran peak max v(x) from=1n to=10n
  meas tran reach max v(b) from=1n to=10n
  let glitch_delay_ps_up_c$code = -1
  if reach gt half
    meas tran glitch_delay trig v(x) val=$&half rise=1 targ v(b) val=$&half rise=1
    let glitch_delay_ps_up_c$code = glitch_delay * 1e12
  end
  let peak_v_up_c$code = peak
  print glitch_delay_ps_up_c$code peak_v_up_c$code
  let lo_upset_up_c$code = flags[0]
  let hi_upset_up_c$code = flags[1]
  let width_ps_up_c$code = width * 1e12
  let i0_ua_up_c$code = exp(search[0] * ln(10)) * 1e6
  print lo_upset_up_c$code hi_upset_up_c$code width_ps_up_c$code i0_ua_up_c$code

  * a glitch down from X high (xin low): bisect log10(I0) over -5 to -1.5, 14 steps, keeping Y within 10 % of its rail
  alter @vxin[pwl] = [ 0 0 1 0 ]
  let search[0] = -5
  let search[1] = -1.5
  let amplitude = -exp(search[0] * ln(10))
  alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
  tran 5p 10n 0 5p
  meas tran extreme min v(y) from=1n to=10n
  let flags[0] = extreme lt high_limit
  let amplitude = -exp(search[1] * ln(10))
  alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
  tran 5p 10n 0 5p
  meas tran extreme min v(y) from=1n to=10n
  let flags[1] = extreme lt high_limit
  let step[0] = 0
  while step[0] < 14
    let search[2] = (search[0] + search[1]) / 2
    let amplitude = -exp(search[2] * ln(10))
    alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
    tran 5p 10n 0 5p
    meas tran extreme min v(y) from=1n to=10n
    if extreme lt high_limit
      let search[1] = search[2]
    else
      let search[0] = search[2]
    end
    let step[0] = step[0] + 1
  end
  let amplitude = -exp(search[0] * ln(10))
  alter @iset[exp] = [ 0 $&amplitude 1n 10p 1n 150p ]
  tran 5p 10n 0 5p
  meas tran width trig v(x) val=$&half fall=1 targ v(x) val=$&half rise=1
  meas tran peak min v(x) from=1n to=10n
  meas tran reach min v(b) from=1n to=10n
  let glitch_delay_ps_down_c$code = -1
  if reach lt half
    meas tran glitch_delay trig v(x) val=$&half fall=1 targ v(b) val=$&half fall=1
    let glitch_delay_ps_down_c$code = glitch_delay * 1e12
  end
  let peak_v_down_c$code = peak
  print glitch_delay_ps_down_c$code peak_v_down_c$code
  let lo_upset_down_c$code = flags[0]
  let hi_upset_down_c$code = flags[1]
  let width_ps_down_c$code = width * 1e12
  let i0_ua_down_c$code = exp(search[0] * ln(10)) * 1e6
  print lo_upset_down_c$code hi_upset_down_c$code width_ps_down_c$code i0_ua_down_c$code
end
.endc
.end
