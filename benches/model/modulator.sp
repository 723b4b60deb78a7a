modulator gain and comparator delay for the real-number model

* controller rail and its current
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
cdd vddc 0 1n
vmeas vddc vddc_dut 0

* VFF divider, 3/20 of VIN with 40 kohm Thevenin resistance
vin vin 0 {vin}
xrft vin vff 0 rhigh w=1u l=187.3u b=0
xrfb vff 0 0 rhigh w=1u l=33.06u b=0
cwvff vff 0 30f

* reference, 0.64 V through 10 ohm, with the DAC string's 5 uA as 128 kohm
vref vref_src 0 0.64
rref vref_src vref 10
rdac vref 0 128k

* enable at 5 ns and a 100 MHz clock through 50 ohm, 100 ps edges
ven en_src 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_src en 100
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_src clk 50

* COMP at 0.42 V until 440 ns, then 0.50 V and 0.58 V for 40 ns each
* The ramp amplitude loop settles within 400 ns of enable (ramp_settle), so the first step is read
* from 410 ns.
vcomp comp_src 0 pwl(0 0.42 440n 0.42 440.1n 0.50 480n 0.50 480.1n 0.58 520n 0.58)
rcomp comp_src comp 100
cwcomp comp 0 40f

* bias, ramp generator and both comparators as in the top level
xbias vddc_dut 0 en ib_ea ib_cmp1 ib_cmp2 ib_ramp bias
xlea ib_ea ib_ea 0 0 sg13_lv_nmos w=2u l=1u ng=1
xramp vddc_dut 0 en ib_ramp vref vff clk ramp1 ramp2 set1 set2 clk_ok ramp_gen
xcmp1 vddc_dut 0 en ib_cmp1 ramp1 comp set1 pwm1 pwm_comparator
xcmp2 vddc_dut 0 en ib_cmp2 ramp2 comp set2 pwm2 pwm_comparator
cwr1 ramp1 0 30f
cwr2 ramp2 0 30f
cws1 set1 0 20f
cws2 set2 0 20f
cwp1 pwm1 0 100f
cwp2 pwm2 0 100f

.control
save v(clk) v(comp) v(ramp1) v(pwm1) v(pwm2) v(vddc) vmeas#branch
tran 20p 520n

* duty of both phases over the last 30 ns of each step
meas tran rail avg v(vddc) from=410n to=520n
foreach stop 440 480 520
  let from = ($stop - 30) * 1n
  let to = $stop * 1n
  meas tran on1 avg v(pwm1) from=$&from to=$&to
  meas tran on2 avg v(pwm2) from=$&from to=$&to
  let duty1 = on1 / rail
  let duty2 = on2 / rail
  echo "step $stop duty1 = $&duty1"
  echo "step $stop duty2 = $&duty2"
end

* comparator delay on the real ramp, and the on edge after the clock, at 0.50 V
let half = rail / 2
meas tran t_clock when v(clk)=$&half rise=1 td=450n
let after_clock = t_clock
meas tran t_on when v(pwm1)=$&half rise=1 td=$&after_clock
meas tran t_cross when v(ramp1)=v(comp) rise=1 td=$&after_clock
let after_cross = t_cross
meas tran t_off when v(pwm1)=$&half fall=1 td=$&after_cross
let comparator_delay_ns = (t_off - t_cross) * 1e9
let on_delay_ns = (t_on - t_clock) * 1e9
echo "comparator_delay_ns = $&comparator_delay_ns"
echo "on_delay_ns = $&on_delay_ns"

* controller current while switching
meas tran idd avg vmeas#branch from=450n to=480n
let modulator_ua = idd * 1e6
echo "modulator_ua = $&modulator_ua"
.endc
.end
