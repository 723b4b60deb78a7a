norphase load step from 75 to 150 mA

.param code = 60
.param iload_ma = 75
.include benches/closed_loop.inc

* 75 mA steps to 150 mA in 5 ns at 100 ns; the run starts from the 75 mA operating state
vsense vout sense 0
vload vout vl 0
iload vl 0 pwl(0 75m 100n 75m 105n 150m)

.control
* keep the output from 60 ns on
save v(vout)
tran 20p 260n 60n
meas tran before avg v(vout) from=60n to=100n
meas tran lowest min v(vout) from=100n to=260n
meas tran after avg v(vout) from=220n to=260n
let undershoot_mv = (before - lowest) * 1000
let shift_mv = (after - before) * 1000
print undershoot_mv shift_mv
.endc
.end
