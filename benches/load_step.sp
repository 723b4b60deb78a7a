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
let hot = @rref[temp] > 50
alterparam hot = $&hot
reset

* keep the output from 40 ns on
save v(vout)
tran 20p 260n 40n
meas tran before avg v(vout) from=60n to=100n
meas tran lowest min v(vout) from=100n to=260n
meas tran after avg v(vout) from=220n to=260n
let undershoot_mv = (before - lowest) * 1000
let shift_mv = (after - before) * 1000

* drift of the 75 mA state over the three cycles before the step against the three before those
meas tran early avg v(vout) from=40n to=70n
meas tran late avg v(vout) from=70n to=100n
let drift_mv = (late - early) * 1000
print undershoot_mv shift_mv drift_mv
.endc
.end
