bias start-up from a VDDC ramp and from an EN edge

* supplies
* VDDC ramps up at 2 us with EN tied high, then the bias is disabled and EN rises again at 3 us.
vsup src 0 pwl(0 0 1u 0 1.1u {vdd})
rsup src vddc 1
cdec vddc 0 1n
ven ensrc 0 pwl(0 0 1u 0 1.1u {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd})
ren ensrc en 1k

xbias vddc 0 en ib1 ib2 ib3 ib4 bias

* loads like the consumers' diode inputs
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
vm4 ib4 d4 0
xl1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1
xl4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1
cl1 d1 0 100f
cl2 d2 0 100f
cl3 d3 0 100f
cl4 d4 0 100f

.control
save i(vm1) i(vm2) i(vm3) i(vm4) i(vsup)
tran 0.5n 4u
meas tran isup avg i(vsup) from=3.6u to=4u
let supply_ua = -isup*1e6
meas tran iout avg i(vm1) from=3.6u to=4u
let ib_ua = iout*1e6
print supply_ua ib_ua
set wr_singlescale
set wr_vecnames
wrdata bias_start.txt i(vm1) i(vm2) i(vm3) i(vm4)
.endc
.end
