norphase switch stress in the closed loop

.param code = 60
.param iload_ma = 150
.include benches/supplies.inc
.include benches/held_code.inc
.include benches/closed_loop.inc

vsense vout sense 0
vload vout vl 0
iload vl 0 {iload_ma * 1m}

.control
* start from the settled state of this corner, hot or not
* read the .temp card, because an instance's temp is -273.15 until the first analysis
let hot = $temp gt 50
alterparam hot = $&hot
reset

* keep the switch nodes, their gates and the input over the last ten cycles
save v(vin) v(sw1) v(sw2) v(xdut.xps.x1_gp) v(xdut.xps.x1_gn) v(xdut.xps.x2_gp) v(xdut.xps.x2_gn)
tran 20p 300n 198n

* peak VIN to switch node, gate to drain and gate to source of each switch
let vin_sw1_v = vecmax(v(vin) - v(sw1))
let vin_sw2_v = vecmax(v(vin) - v(sw2))
let high_gd1_v = vecmax(v(xdut.xps.x1_gp) - v(sw1))
let high_gd2_v = vecmax(v(xdut.xps.x2_gp) - v(sw2))
let high_gs1_v = vecmax(v(vin) - v(xdut.xps.x1_gp))
let low_dg1_v = vecmax(v(sw1) - v(xdut.xps.x1_gn))
let low_dg2_v = vecmax(v(sw2) - v(xdut.xps.x2_gn))
let low_gs1_v = vecmax(v(xdut.xps.x1_gn))
let sw1_min_v = vecmin(v(sw1))
let sw1_max_v = vecmax(v(sw1))
print vin_sw1_v vin_sw2_v high_gd1_v high_gd2_v high_gs1_v low_dg1_v low_dg2_v low_gs1_v sw1_min_v sw1_max_v
.endc
.end
