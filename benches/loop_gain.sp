norphase loop gain by injection at the divider top

.param code = 60
.param iload_ma = 150
.param tone = 0
.include benches/supplies.inc
.include benches/held_code.inc
.include benches/closed_loop.inc

* tones in series between the output and the sense input
* Four tones of 4 mV at 6, 14, 24 and 40 MHz, on the 2 MHz grid of the 500 ns window. No sum,
* difference, harmonic or third-order product of them lands on a tone. The run is made twice,
* first with the tones at zero, and the post script subtracts the two point by point, so the
* start's drift and the switching ripple drop out before the Fourier terms are taken.
vtone1 vout t1 sin(0 {tone} 6meg)
vtone2 t1 t2 sin(0 {tone} 14meg)
vtone3 t2 t3 sin(0 {tone} 24meg)
vtone4 t3 sense sin(0 {tone} 40meg)
vload vout vl 0
iload vl 0 {iload_ma * 1m}

.control
* start from the settled state of this corner, hot or not
* read the .temp card, because an instance's temp is -273.15 until the first analysis
let hot = $temp gt 50
alterparam hot = $&hot
reset

* run without the tones, keeping both sides of the injection over the last 500 ns
save v(vout) v(sense) v(xdut.comp) v(xdut.pwm1) v(xdut.pwm2) v(sw1) v(sw2) v(vin) v(vddc)
tran 20p 550n 50n
linearize v(vout) v(sense) v(xdut.comp) v(xdut.pwm1) v(xdut.pwm2) v(sw1) v(sw2) v(vin) v(vddc)
set wr_singlescale
set wr_vecnames
wrdata loop_quiet.txt v(vout) v(sense) v(xdut.comp) v(xdut.pwm1) v(xdut.pwm2) v(sw1) v(sw2) v(vin) v(vddc)

* run again with the tones
alterparam tone = 4m
reset
save v(vout) v(sense) v(xdut.comp) v(xdut.pwm1) v(xdut.pwm2) v(sw1) v(sw2) v(vin) v(vddc)
tran 20p 550n 50n
linearize v(vout) v(sense) v(xdut.comp) v(xdut.pwm1) v(xdut.pwm2) v(sw1) v(sw2) v(vin) v(vddc)
wrdata loop_tones.txt v(vout) v(sense) v(xdut.comp) v(xdut.pwm1) v(xdut.pwm2) v(sw1) v(sw2) v(vin) v(vddc)
.endc
.end
