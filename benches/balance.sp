* balance: each brick7 cell with logic, driven by a 0.1 ns ramp and loaded by four brick7 inverters
vdd vdd 0 {vdd}
va a 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)

* inv_1
xinv a 0 0 vdd vdd inv_y brick7__inv_1
xinv_l1 inv_y 0 0 vdd vdd inv_o1 brick7__inv_1
xinv_l2 inv_y 0 0 vdd vdd inv_o2 brick7__inv_1
xinv_l3 inv_y 0 0 vdd vdd inv_o3 brick7__inv_1
xinv_l4 inv_y 0 0 vdd vdd inv_o4 brick7__inv_1

* buf_1
xbuf a 0 0 vdd vdd buf_x brick7__buf_1
xbuf_l1 buf_x 0 0 vdd vdd buf_o1 brick7__inv_1
xbuf_l2 buf_x 0 0 vdd vdd buf_o2 brick7__inv_1
xbuf_l3 buf_x 0 0 vdd vdd buf_o3 brick7__inv_1
xbuf_l4 buf_x 0 0 vdd vdd buf_o4 brick7__inv_1

* cel2_1, both inputs on the ramp
xcel a a 0 0 vdd vdd cel_y brick7__cel2_1
xcel_l1 cel_y 0 0 vdd vdd cel_o1 brick7__inv_1
xcel_l2 cel_y 0 0 vdd vdd cel_o2 brick7__inv_1
xcel_l3 cel_y 0 0 vdd vdd cel_o3 brick7__inv_1
xcel_l4 cel_y 0 0 vdd vdd cel_o4 brick7__inv_1

* inv_2
xinv2 a 0 0 vdd vdd inv2_y brick7__inv_2
xinv2_l1 inv2_y 0 0 vdd vdd inv2_o1 brick7__inv_1
xinv2_l2 inv2_y 0 0 vdd vdd inv2_o2 brick7__inv_1
xinv2_l3 inv2_y 0 0 vdd vdd inv2_o3 brick7__inv_1
xinv2_l4 inv2_y 0 0 vdd vdd inv2_o4 brick7__inv_1

* buf_2
xbuf2 a 0 0 vdd vdd buf2_x brick7__buf_2
xbuf2_l1 buf2_x 0 0 vdd vdd buf2_o1 brick7__inv_1
xbuf2_l2 buf2_x 0 0 vdd vdd buf2_o2 brick7__inv_1
xbuf2_l3 buf2_x 0 0 vdd vdd buf2_o3 brick7__inv_1
xbuf2_l4 buf2_x 0 0 vdd vdd buf2_o4 brick7__inv_1

* dff_1, on a clock of its own: the edge at 1 ns clears Q, the edge at 3 ns raises it and the one at 5 ns lowers it
vdff_clk dff_clk 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 3n 0 3.1n {vdd} 4n {vdd} 4.1n 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0)
vdff_d dff_d 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0)
xdff dff_clk dff_d dff_q 0 0 vdd vdd brick7__dff_1
xdff_l1 dff_q 0 0 vdd vdd dff_o1 brick7__inv_1
xdff_l2 dff_q 0 0 vdd vdd dff_o2 brick7__inv_1
xdff_l3 dff_q 0 0 vdd vdd dff_o3 brick7__inv_1
xdff_l4 dff_q 0 0 vdd vdd dff_o4 brick7__inv_1

* nand2_1, each input on the ramp with the other held high
xnanda a vdd 0 0 vdd vdd nanda_y brick7__nand2_1
xnanda_l1 nanda_y 0 0 vdd vdd nanda_o1 brick7__inv_1
xnanda_l2 nanda_y 0 0 vdd vdd nanda_o2 brick7__inv_1
xnanda_l3 nanda_y 0 0 vdd vdd nanda_o3 brick7__inv_1
xnanda_l4 nanda_y 0 0 vdd vdd nanda_o4 brick7__inv_1
xnandb vdd a 0 0 vdd vdd nandb_y brick7__nand2_1
xnandb_l1 nandb_y 0 0 vdd vdd nandb_o1 brick7__inv_1
xnandb_l2 nandb_y 0 0 vdd vdd nandb_o2 brick7__inv_1
xnandb_l3 nandb_y 0 0 vdd vdd nandb_o3 brick7__inv_1
xnandb_l4 nandb_y 0 0 vdd vdd nandb_o4 brick7__inv_1

.tran 1p 7n
.meas tran inv_fall trig v(a) val={vdd/2} rise=1 targ v(inv_y) val={vdd/2} fall=1
.meas tran inv_rise trig v(a) val={vdd/2} fall=1 targ v(inv_y) val={vdd/2} rise=1
.meas tran inv_1_rise_ps param='inv_rise*1e12'
.meas tran inv_1_fall_ps param='inv_fall*1e12'
.meas tran inv_1_mismatch_pct param='200*abs(inv_rise-inv_fall)/(inv_rise+inv_fall)'
.meas tran buf_rise trig v(a) val={vdd/2} rise=1 targ v(buf_x) val={vdd/2} rise=1
.meas tran buf_fall trig v(a) val={vdd/2} fall=1 targ v(buf_x) val={vdd/2} fall=1
.meas tran buf_1_rise_ps param='buf_rise*1e12'
.meas tran buf_1_fall_ps param='buf_fall*1e12'
.meas tran buf_1_mismatch_pct param='200*abs(buf_rise-buf_fall)/(buf_rise+buf_fall)'
.meas tran cel_rise trig v(a) val={vdd/2} rise=1 targ v(cel_y) val={vdd/2} rise=1
.meas tran cel_fall trig v(a) val={vdd/2} fall=1 targ v(cel_y) val={vdd/2} fall=1
.meas tran cel2_1_rise_ps param='cel_rise*1e12'
.meas tran cel2_1_fall_ps param='cel_fall*1e12'
.meas tran cel2_1_mismatch_pct param='200*abs(cel_rise-cel_fall)/(cel_rise+cel_fall)'
.meas tran inv2_fall trig v(a) val={vdd/2} rise=1 targ v(inv2_y) val={vdd/2} fall=1
.meas tran inv2_rise trig v(a) val={vdd/2} fall=1 targ v(inv2_y) val={vdd/2} rise=1
.meas tran inv_2_rise_ps param='inv2_rise*1e12'
.meas tran inv_2_fall_ps param='inv2_fall*1e12'
.meas tran inv_2_mismatch_pct param='200*abs(inv2_rise-inv2_fall)/(inv2_rise+inv2_fall)'
.meas tran buf2_rise trig v(a) val={vdd/2} rise=1 targ v(buf2_x) val={vdd/2} rise=1
.meas tran buf2_fall trig v(a) val={vdd/2} fall=1 targ v(buf2_x) val={vdd/2} fall=1
.meas tran buf_2_rise_ps param='buf2_rise*1e12'
.meas tran buf_2_fall_ps param='buf2_fall*1e12'
.meas tran buf_2_mismatch_pct param='200*abs(buf2_rise-buf2_fall)/(buf2_rise+buf2_fall)'
.meas tran dff_rise trig v(dff_clk) val={vdd/2} rise=2 targ v(dff_q) val={vdd/2} rise=1 td=3n
.meas tran dff_fall trig v(dff_clk) val={vdd/2} rise=3 targ v(dff_q) val={vdd/2} fall=1 td=5n
.meas tran dff_1_rise_ps param='dff_rise*1e12'
.meas tran dff_1_fall_ps param='dff_fall*1e12'
.meas tran dff_1_mismatch_pct param='200*abs(dff_rise-dff_fall)/(dff_rise+dff_fall)'
.meas tran nanda_fall trig v(a) val={vdd/2} rise=1 targ v(nanda_y) val={vdd/2} fall=1
.meas tran nanda_rise trig v(a) val={vdd/2} fall=1 targ v(nanda_y) val={vdd/2} rise=1
.meas tran nandb_fall trig v(a) val={vdd/2} rise=1 targ v(nandb_y) val={vdd/2} fall=1
.meas tran nandb_rise trig v(a) val={vdd/2} fall=1 targ v(nandb_y) val={vdd/2} rise=1
.meas tran nand_a_slower param='nanda_rise+nanda_fall > nandb_rise+nandb_fall'
.meas tran nand_rise param='nand_a_slower*nanda_rise+(1-nand_a_slower)*nandb_rise'
.meas tran nand_fall param='nand_a_slower*nanda_fall+(1-nand_a_slower)*nandb_fall'
.meas tran nand2_1_a_mean_ps param='(nanda_rise+nanda_fall)*0.5e12'
.meas tran nand2_1_b_mean_ps param='(nandb_rise+nandb_fall)*0.5e12'
.meas tran nand2_1_rise_ps param='nand_rise*1e12'
.meas tran nand2_1_fall_ps param='nand_fall*1e12'
.meas tran nand2_1_mismatch_pct param='200*abs(nand_rise-nand_fall)/(nand_rise+nand_fall)'
.end
