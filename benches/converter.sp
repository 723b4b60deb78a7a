norphase converter at one operating point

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
let hot = @rref[temp] gt 50
alterparam hot = $&hot
reset

* keep the last ten cycles of 0.3 us, and only the measured nodes
save v(vout) v(sw1) v(sw2) v(vin) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload) l.xpair.l1#branch l.xpair.l2#branch
save v(p_code) v(p_vin) v(p_vdd) v(p_vref)
tran 20p 300n 198n
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(vout) v(sw1) v(sw2) v(vin) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload) l.xpair.l1#branch l.xpair.l2#branch v(p_code) v(p_vin) v(p_vdd) v(p_vref)
.endc
.end
