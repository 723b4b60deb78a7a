PWM comparator delay, duty and offset

.param valley = 0.3
.param peak = {0.3 + 0.15 * vin}

* supply through its source impedance
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
cdd vddc 0 1n
vhalf half 0 {vdd / 2}

* enable with a real edge
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100

* bias cell, unused copies into diodes
xbias vddc 0 en ib_ea ib_cmp1 ib_cmp2 ib_ramp bias
xlea ib_ea ib_ea 0 0 sg13_lv_nmos w=2u l=1u ng=1
xlrm ib_ramp ib_ramp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* sense the supply pin and the bias line of each comparator
vs1 vddc vddc1 0
vb1 ib_cmp1 ib1 0
vs2 vddc vddc2 0
vb2 ib_cmp2 ib2 0

* comparator 1: RAMP steps from 30 mV below COMP to 10 mV above it at 50 ns, then ramps slowly
* through COMP from 70 ns to 170 ns for the offset
vc1 comp1_src 0 0.5
rc1 comp1_src comp1 1k
vr1 ramp1_src 0 pwl(0 0.47 50n 0.47 50.1n 0.51 60n 0.51 60.1n 0.49 70n 0.49 170n 0.51)
rr1 ramp1_src ramp1 100
vt1 set1_src 0 pwl(0 0 40n 0 40.1n {vdd} 41n {vdd} 41.1n 0 64n 0 64.1n {vdd} 65n {vdd} 65.1n 0)
rt1 set1_src set1 100
xc1 vddc1 0 en ib1 ramp1 comp1 set1 pwm1 pwm_comparator
cl1 pwm1 0 50f

* comparator 2: real ramp and SET every 10 ns from 20 ns, COMP at 0.5 V, then below the valley
* from 80 ns, then above the peak from 120 ns
vc2 comp2_src 0 pwl(0 0.5 80n 0.5 80.1n 0.28 120n 0.28 120.1n 0.9)
rc2 comp2_src comp2 1k
vr2 ramp2_src 0 pulse({peak} {valley} 20n 0.2n 8.9n 0.8n 10n)
rr2 ramp2_src ramp2 100
vt2 set2_src 0 pulse(0 {vdd} 20n 0.1n 0.1n 0.8n 10n)
rt2 set2_src set2 100
xc2 vddc2 0 en ib2 ramp2 comp2 set2 pwm2 pwm_comparator
cl2 pwm2 0 50f

.control
save v(half) v(ramp1) v(comp1) v(pwm1) v(ramp2) v(comp2) v(pwm2) vs1#branch vb1#branch vs2#branch vb2#branch
tran 5p 170n
echo "simulation done"

* current while disabled
meas tran ioff1 avg vs1#branch from=3n to=4.5n
meas tran iboff1 avg vb1#branch from=3n to=4.5n
let off_na = (ioff1 + iboff1) * 1e9

* supply current, RAMP below and above COMP, and switching at 100 MHz
meas tran ilow avg vs1#branch from=45n to=49n
meas tran iblow avg vb1#branch from=45n to=49n
meas tran ihigh avg vs1#branch from=55n to=59n
meas tran ibhigh avg vb1#branch from=55n to=59n
meas tran isw avg vs2#branch from=50n to=80n
meas tran ibsw avg vb2#branch from=50n to=80n
let idle_low_ua = (ilow + iblow) * 1e6
let idle_high_ua = (ihigh + ibhigh) * 1e6
let switching_ua = (isw + ibsw) * 1e6
let supply_ua = idle_low_ua
if idle_high_ua > supply_ua
  let supply_ua = idle_high_ua
end
if switching_ua > supply_ua
  let supply_ua = switching_ua
end

* delay at 10 mV overdrive, from RAMP crossing the undisturbed COMP level
meas tran t_cross when v(ramp1)=0.5 rise=1 from=49n to=60n
meas tran t_fall when v(pwm1)=v(half) fall=1 from=49n to=60n
let delay_ns = (t_fall - t_cross) * 1e9

* disturbance of COMP, through its 1 kohm, from the RAMP step
meas tran comp_peak max v(comp1) from=49n to=53n
let comp_kick_mv = (comp_peak - 0.5) * 1e3

* offset from the trip of the slow ramp, at 0.2 mV/ns
meas tran t_slow when v(pwm1)=v(half) fall=1 from=66n to=170n
meas tran ramp_trip find v(ramp1) at=t_slow
meas tran comp_trip find v(comp1) at=t_slow
let offset_mv = (ramp_trip - comp_trip) * 1e3

* duty with the real ramp
meas tran pwm_mid avg v(pwm2) from=50n to=80n
meas tran pwm_low avg v(pwm2) from=90n to=120n
meas tran pwm_high avg v(pwm2) from=130n to=160n
let duty_pct = 100 * pwm_mid / v(half)[0] / 2
let zero_duty_pct = 100 * pwm_low / v(half)[0] / 2
let max_duty_pct = 100 * pwm_high / v(half)[0] / 2

* delay at the ramp's own slope, from RAMP crossing COMP to PWM falling
meas tran t_rcross when v(ramp2)=v(comp2) rise=1 from=61n to=70n
meas tran t_rfall when v(pwm2)=v(half) fall=1 from=61n to=70n
let ramp_delay_ns = (t_rfall - t_rcross) * 1e9

print delay_ns ramp_delay_ns supply_ua idle_low_ua idle_high_ua switching_ua off_na
print offset_mv duty_pct zero_duty_pct max_duty_pct comp_kick_mv
.endc
.end
