norphase settled state for the closed-loop starts

.param code = 60
.param iload_ma = 150
.include benches/supplies.inc
.include benches/held_code.inc
.include benches/closed_loop.inc

vsense vout sense 0
vload vout vl 0
iload vl 0 {iload_ma * 1m}

.control
* start from the present table for this corner, then run long enough for the ramp loop to settle
* read the .temp card, because an instance's temp is -273.15 until the first analysis
let hot = $temp gt 50
alterparam hot = $&hot
reset
save v(vout) v(p_vin) v(xdut.comp) v(xdut.xea.y) v(xdut.xramp.ao) v(xdut.xramp.fm) v(xdut.xramp.valley) v(xdut.xramp.vg)
tran 20p 1u 0.8u

* print the means over the last 10 cycles, and the output's drift over the 10 before
meas tran comp_v avg v(xdut.comp) from=0.9u to=1u
meas tran y_v avg v(xdut.xea.y) from=0.9u to=1u
meas tran integrator_v avg v(xdut.xramp.ao) from=0.9u to=1u
meas tran filtered_mean_v avg v(xdut.xramp.fm) from=0.9u to=1u
meas tran valley_v avg v(xdut.xramp.valley) from=0.9u to=1u
meas tran shunt_gate_v avg v(xdut.xramp.vg) from=0.9u to=1u
meas tran vin_v avg v(p_vin) from=0.9u to=1u
meas tran vout_late avg v(vout) from=0.9u to=1u
meas tran vout_early avg v(vout) from=0.8u to=0.9u
let drift_mv = (vout_late - vout_early) * 1000
print vin_v comp_v y_v integrator_v filtered_mean_v valley_v shunt_gate_v drift_mv
.endc
.end
