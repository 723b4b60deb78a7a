norphase load step from 75 to 150 mA

.param code = 60
.param iload_ma = 75
.include benches/supplies.inc
.include benches/held_code.inc
.include benches/closed_loop.inc

* 75 mA steps to 150 mA in 5 ns at 100 ns; the run starts from the 75 mA operating state
vsense vout sense 0
vload vout vl 0
iload vl 0 pwl(0 75m 100n 75m 105n 150m)

.control
* start from the settled state of this corner, hot or not
* read the .temp card, because an instance's temp is -273.15 until the first analysis
let hot = $temp gt 50
alterparam hot = $&hot
reset

* keep the output and the currents from 38 ns on, for benches/post/load_step.tcl
save v(vout) i(vload) l.xpair.l1#branch l.xpair.l2#branch
tran 20p 260n 38n
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vout) i(vload) l.xpair.l1#branch l.xpair.l2#branch
.endc
.end
