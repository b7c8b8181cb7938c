* powerup: dly2_1 and dly2_2 powered up from 0 V in 1 ns with every node discharged and no initial condition,
* at every code, with A held low or high and moved 1 us after the ramp, each beside the same circuit started
* from its operating point; Y drives four brick7 inverters. benches/powerup.py reads the waveforms.
* Names: y<drive><code><edge><start>, edge r (A rises) or f (A falls), start u (the ramp) or o (operating point).
.csparam supply={vdd}
vup up 0 pwl(0 0 1n {vdd})
vop op 0 {vdd}
* A low on both supplies, then rising; A high with its supply, then falling
var ar 0 pwl(0 0 1001n 0 1001.1n {vdd})
vafu afu 0 pwl(0 0 1n {vdd} 1001n {vdd} 1001.1n 0)
vafo afo 0 pwl(0 {vdd} 1001n {vdd} 1001.1n 0)
* time points every 100 ps from the edge to the end, where the step limit alone would allow 5 ns
vgrid grid 0 pwl(0 0 100p 1 200p 0) r=0 td=1001n
rgrid grid 0 1k

.subckt case1 a s0 s1 sup y
xdut a s0 s1 0 0 sup sup y brick7__dly2_1
xl1 y 0 0 sup sup o1 brick7__inv_1
xl2 y 0 0 sup sup o2 brick7__inv_1
xl3 y 0 0 sup sup o3 brick7__inv_1
xl4 y 0 0 sup sup o4 brick7__inv_1
.ends

.subckt case2 a s0 s1 sup y
xdut a s0 s1 0 0 sup sup y brick7__dly2_2
xl1 y 0 0 sup sup o1 brick7__inv_1
xl2 y 0 0 sup sup o2 brick7__inv_1
xl3 y 0 0 sup sup o3 brick7__inv_1
xl4 y 0 0 sup sup o4 brick7__inv_1
.ends

* the code lines are 0 or the case's own supply, from ideal sources: no tie cell is powered up here
x10ru ar 0 0 up y10ru case1
x10fu afu 0 0 up y10fu case1
x10ro ar 0 0 op y10ro case1
x10fo afo 0 0 op y10fo case1
x11ru ar up 0 up y11ru case1
x11fu afu up 0 up y11fu case1
x11ro ar op 0 op y11ro case1
x11fo afo op 0 op y11fo case1
x12ru ar 0 up up y12ru case1
x12fu afu 0 up up y12fu case1
x12ro ar 0 op op y12ro case1
x12fo afo 0 op op y12fo case1
x13ru ar up up up y13ru case1
x13fu afu up up up y13fu case1
x13ro ar op op op y13ro case1
x13fo afo op op op y13fo case1

x20ru ar 0 0 up y20ru case2
x20fu afu 0 0 up y20fu case2
x20ro ar 0 0 op y20ro case2
x20fo afo 0 0 op y20fo case2
x21ru ar up 0 up y21ru case2
x21fu afu up 0 up y21fu case2
x21ro ar op 0 op y21ro case2
x21fo afo op 0 op y21fo case2
x22ru ar 0 up up y22ru case2
x22fu afu 0 up up y22fu case2
x22ro ar 0 op op y22ro case2
x22fo afo 0 op op y22fo case2
x23ru ar up up up y23ru case2
x23fu afu up up up y23fu case2
x23ro ar op op op y23ro case2
x23fo afo op op op y23fo case2

.control
* the step limit of 5 ns holds through the quiet microsecond; the edges are breakpoints of the sources
tran 5n 1013n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(ar) v(afu) v(afo) v(y10ru) v(y10fu) v(y10ro) v(y10fo) v(y11ru) v(y11fu) v(y11ro) v(y11fo) v(y12ru) v(y12fu) v(y12ro) v(y12fo) v(y13ru) v(y13fu) v(y13ro) v(y13fo) v(y20ru) v(y20fu) v(y20ro) v(y20fo) v(y21ru) v(y21fu) v(y21ro) v(y21fo) v(y22ru) v(y22fu) v(y22ro) v(y22fo) v(y23ru) v(y23fu) v(y23ro) v(y23fo)
.endc
.end
