PWM comparator delay and duty

* supply and bias stand-in
vsup vsrc 0 {vdd}
rsup vsrc vddc 1
ibias vddc ib 10u
rbias vddc ib 10meg
ven en 0 {vdd}

* delay case: RAMP steps from 30 mV below COMP to 10 mV above it
vcomp1 comp1 0 0.5
vramp1 ramp1s 0 pwl(0 0.47 20n 0.47 20.1n 0.51 40n 0.51 40.1n 0.47)
rramp1 ramp1s ramp1 100
vset1 set1s 0 pwl(0 0 5n 0 5.1n {vdd} 6n {vdd} 6.1n 0)
rset1 set1s set1 100
xc1 vddc 0 en ib ramp1 comp1 set1 pwm1 pwm_comparator
* level shifter input as load
cl1 pwm1 0 20f

.control
save v(pwm1) v(ramp1) i(vsup)
tran 5p 50n
meas tran t_trip when v(ramp1)=0.5 rise=1
meas tran t_pwm when v(pwm1)=0.6 fall=1
let delay_ns = (t_pwm - t_trip) * 1e9
meas tran isup avg i(vsup) from=10n to=19n
let supply_ua = -isup * 1e6
print delay_ns supply_ua
.endc
.end
