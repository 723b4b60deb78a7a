norphase load step from 75 to 150 mA

.param code = 60
.param iload_ma = 75
.include benches/closed_loop.inc

* 75 mA steps to 150 mA in 5 ns at 200 ns
vsense vout sense 0
vload vout vl 0
iload vl 0 pwl(0 75m 200n 75m 205n 150m)

.control
* keep the output from 150 ns on
save v(vout)
tran 20p 400n 150n
meas tran before avg v(vout) from=150n to=200n
meas tran lowest min v(vout) from=200n to=400n
meas tran after avg v(vout) from=350n to=400n
let undershoot_mv = (before - lowest) * 1000
let shift_mv = (after - before) * 1000
print undershoot_mv shift_mv
.endc
.end
