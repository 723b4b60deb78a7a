norphase converter at one operating point

.param code = 60
.param iload_ma = 150
.include benches/supplies.inc
.include benches/held_code.inc
.include benches/closed_loop.inc

vsense vout sense 0
vload vout vl 0
iload vl 0 {iload_ma * 1m}

* settling time before the ten measured cycles
* The slow corners' loop crosses over below 6 MHz, and 100 ns after a start from the table the
* output at ss_cold still moved by 2.6 mV over the next 100 ns, so the slow corners settle for
* 200 ns. tt and ff_hot are settled by 100 ns.
.param settle_ns = {vdd < 1.14 ? 200 : 100}
vp_settle p_settle 0 {settle_ns}

.control
* start from the settled state of this corner, hot or not
* read the .temp card, because an instance's temp is -273.15 until the first analysis
let hot = $temp gt 50
alterparam hot = $&hot
reset

* keep the ten cycles after the settling time, and only the measured nodes
let t_stop = @vp_settle[dc] * 1n + 100n
let t_keep = t_stop - 102n
save v(vout) v(sw1) v(sw2) v(vin) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload) l.xpair.l1#branch l.xpair.l2#branch
save v(p_code) v(p_vin) v(p_vdd) v(p_vref)
tran 20p $&t_stop $&t_keep
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(vout) v(sw1) v(sw2) v(vin) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload) l.xpair.l1#branch l.xpair.l2#branch v(p_code) v(p_vin) v(p_vdd) v(p_vref)
.endc
.end
