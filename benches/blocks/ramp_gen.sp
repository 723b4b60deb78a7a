ramp_gen testbench

* supplies through their source impedance
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
cdd vddc 0 1n
vmeas vddc vddc_dut 0
vin vin_src 0 {vin}
rin vin_src vin 1

* VFF divider, 0.15 x VIN with 40 kohm Thevenin resistance
rfft vin vff 266.67k
rffb vff 0 47.06k

* bias stand-in, delivering only after EN
ibias vddc ib PWL(0 0 5n 0 6n 10u)
rbias vddc ib 10meg

* enable
ven en_src 0 PWL(0 0 5n 0 5.1n {vdd})
ren en_src en 100

* 100 MHz clock through 50 ohm, stopped from 409.5 ns to 1409.5 ns
vck ck_unit 0 PULSE(0 1 2n 0.1n 0.1n 4.9n 10n)
bck clk_src 0 V = {vdd} * v(ck_unit) * ((time < 409.5n) || (time > 1409.5n))
rck clk_src clk 50

xdut vddc_dut 0 en ib vff clk ramp1 ramp2 set1 set2 clk_ok ramp_gen

* next-stage loads
cr1 ramp1 0 80f
cr2 ramp2 0 80f
cs1 set1 0 30f
cs2 set2 0 30f
cok clk_ok 0 40f

.control
save ramp1 ramp2 set1 set2 clk_ok clk vff vmeas#branch
tran 20p 1480n
echo "simulation done"

* last full cycle before the clock stops
let vffv = mean(v(vff))
meas tran peak1 max v(ramp1) from=390n to=402.5n
meas tran valley1 min v(ramp1) from=393.5n to=402.5n
meas tran peak2 max v(ramp2) from=395n to=407.5n
meas tran valley2 min v(ramp2) from=398.5n to=407.5n
meas tran vffm avg v(vff) from=300n to=400n
let amp1 = peak1 - valley1
let amp2 = peak2 - valley2
let err1 = 100 * (amp1 / vffm - 1)
let err2 = 100 * (amp2 / vffm - 1)
let amplitude_error_pct = err1
if abs(err2) > abs(err1)
  let amplitude_error_pct = err2
end
let ramp_mismatch_pct = 200 * (amp1 - amp2) / (amp1 + amp2)
let valley_v = valley1
let valley2_v = valley2
let peak_v = peak1
let peak2_v = peak2
let vff_v = vffm

* set pulse widths and skew
let th = {vdd} / 2
meas tran s1r when v(set1)=th rise=1 td=381n
meas tran s1f when v(set1)=th fall=1 td=381n
meas tran s2r when v(set2)=th rise=1 td=386n
meas tran s2f when v(set2)=th fall=1 td=386n
let set_width_ns = (s1f - s1r) * 1e9
let set2_width_ns = (s2f - s2r) * 1e9
let skew_ps = (s2r - s1r - 5n) * 1e12

* supply current while regulating
meas tran idd avg vmeas#branch from=300n to=400n
let supply_ua = idd * 1e6

* amplitude settling, cycle by cycle from EN
let k = 0
let last_bad = 0
while k < 38
  let te = 12.05n + 10n * k
  let ta = te - 9.3n
  let tb = te + 0.3n
  meas tran pk max v(ramp1) from=$&ta to=$&tb
  meas tran vl min v(ramp1) from=$&ta to=$&tb
  if abs((pk - vl) / amp1 - 1) > 0.02
    let last_bad = te
  end
  let k = k + 1
end
let settle_ns = (last_bad + 10n - 5.05n) * 1e9

* missing-clock detector
meas tran okf when v(clk_ok)=th fall=1 td=380n
let clk_ok_fall_ns = (okf - 407.05n) * 1e9
meas tran okr when v(clk_ok)=th rise=1 td=1409.5n
let clk_ok_rise_cycles = (okr - 1412.05n) / 10n
meas tran oke when v(clk_ok)=th rise=1
let clk_ok_en_cycles = (oke - 5.05n) / 10n

print valley_v valley2_v peak_v peak2_v vff_v amplitude_error_pct ramp_mismatch_pct
print set_width_ns set2_width_ns skew_ps settle_ns supply_ua
print clk_ok_fall_ns clk_ok_rise_cycles clk_ok_en_cycles
.endc
.end
