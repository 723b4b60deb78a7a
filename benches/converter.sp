norphase converter at one operating point

.param code = 60
.param iload_ma = 150
.include benches/closed_loop.inc

vsense vout sense 0
vload vout vl 0
iload vl 0 {iload_ma * 1m}

.control
save v(vout) v(sw1) v(sw2) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload) l.xpair.l1#branch l.xpair.l2#branch
save v(p_code) v(p_vin) v(p_vdd) v(p_vref) v(xdut.comp) v(xdut.ramp1) v(xdut.ref)
tran 50p 800n uic
set wr_singlescale
set wr_vecnames
wrdata converter.txt v(vout) v(sw1) v(sw2) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload) l.xpair.l1#branch l.xpair.l2#branch v(p_code) v(p_vin) v(p_vdd) v(p_vref)
wrdata converter_loop.txt v(xdut.comp) v(xdut.ramp1) v(xdut.ref)
.endc
.end
