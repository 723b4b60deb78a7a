power stage edge timing at the falling switch node

.include $ROOT/benches/network.inc

.include $ROOT/benches/blocks/stage_drive.inc

vp_vin p_vin 0 {vin}
vp_load p_load 0 {iload_ma * 1m}

* Save the measured nodes, phase 1's low-side chain and the switch currents
.save v(p_vin) v(p_load) v(vinb) v(vout) v(sw1) v(sw2) v(ph1) v(xsup.src) i(v.xsup.vsrc) i(vmeter)
.save l.xpair.l1#branch l.xpair.l2#branch
.save v(xdut.x1.p) v(xdut.x1.pl) v(xdut.x1.ld1) v(xdut.x1.ld4) v(xdut.x1.e) v(xdut.x1.pg)
.save v(xdut.x1.gn) v(xdut.x1.gp) v(xdut.x2.gn) v(xdut.x2.gp)
.save @n.xdut.x1.xmp.nsg13_hv_pmos[ids] @n.xdut.x2.xmp.nsg13_hv_pmos[ids]
.save @n.xdut.x1.xmn.nsg13_hv_nmos[ids] @n.xdut.x2.xmn.nsg13_hv_nmos[ids]

.control
* Find the duty for 1.2 V out in one step
tran 20p 200n
meas tran vin_first avg v(p_vin) from=0 to=1n
meas tran vout_first avg v(vout) from=100n to=200n
let duty_next = (1.48 + 1.2 - vout_first) / vin_first
set duty_value = "$&duty_next"
echo "duty search: $&vout_first V out, next duty $duty_value"
alterparam duty = $duty_value
reset
tran 20p 200n

* Measure the output, efficiency and drive over the last ten cycles
meas tran vout_v avg v(vout) from=100n to=200n
let pin = -v(xsup.src) * i(v.xsup.vsrc)
let pout = v(vout) * v(p_load)
meas tran pin_avg avg pin from=100n to=200n
meas tran pout_avg avg pout from=100n to=200n
let efficiency_pct = 100 * pout_avg / pin_avg
echo "efficiency_pct = $&efficiency_pct"
let ihs1 = @n.xdut.x1.xmp.nsg13_hv_pmos[ids] * (2 * (v(vinb) gt v(sw1)) - 1)
let ihs2 = @n.xdut.x2.xmp.nsg13_hv_pmos[ids] * (2 * (v(vinb) gt v(sw2)) - 1)
let ils1 = @n.xdut.x1.xmn.nsg13_hv_nmos[ids] * (2 * (v(sw1) gt 0) - 1)
let ils2 = @n.xdut.x2.xmn.nsg13_hv_nmos[ids] * (2 * (v(sw2) gt 0) - 1)
meas tran ihs1_avg avg ihs1 from=100n to=200n
meas tran ils1_avg avg ils1 from=100n to=200n
let pdrive = v(vinb) * (i(vmeter) - ihs1 - ihs2)
meas tran pdrive_avg avg pdrive from=100n to=200n
let drive_mw = 1000 * pdrive_avg
echo "drive_mw = $&drive_mw"

* Take the shoot-through as the current that both switches of a phase carry forward at once
let through1 = (ihs1 + ils1 - abs(ihs1 - ils1)) / 2
let through2 = (ihs2 + ils2 - abs(ihs2 - ils2)) / 2
meas tran through1_max max through1 from=100n to=200n
meas tran through2_max max through2 from=100n to=200n
let shoot_through_ma = 1000 * max(through1_max, through2_max)
echo "shoot_through_ma = $&shoot_through_ma"

* Measure the time per edge below ground by 0.3 V and the least node voltage
let below1 = v(sw1) lt (-0.3)
let below2 = v(sw2) lt (-0.3)
meas tran tb1 integ below1 from=100n to=200n
meas tran tb2 integ below2 from=100n to=200n
let diode_ls1_ps = tb1 / 10 * 1e12
let diode_ls2_ps = tb2 / 10 * 1e12
echo "diode_ls1_ps = $&diode_ls1_ps"
echo "diode_ls2_ps = $&diode_ls2_ps"
meas tran sw1_min min v(sw1) from=100n to=200n
meas tran sw2_min min v(sw2) from=100n to=200n
let sw_min_v = min(sw1_min, sw2_min)
echo "sw_min_v = $&sw_min_v"
meas tran il1_max max l.xpair.l1#branch from=100n to=200n
let peak1_ma = 1000 * il1_max
echo "peak1_ma = $&peak1_ma"

* Time phase 1's low-side chain from its last command fall
meas tran vin_avg avg v(p_vin) from=0 to=1n
let half = vin_avg / 2
meas tran t_ph when v(ph1)=$&half fall=1 td=190.5n
meas tran t_p when v(xdut.x1.p)=$&half fall=1 td=190.5n
meas tran t_pl when v(xdut.x1.pl)=$&half rise=1 td=190.5n
meas tran t_ld1 when v(xdut.x1.ld1)=$&half fall=1 td=190.5n
meas tran t_ld4 when v(xdut.x1.ld4)=$&half rise=1 td=190.5n
meas tran t_e when v(xdut.x1.e)=$&half fall=1 td=190.5n
meas tran t_pg when v(xdut.x1.pg)=$&half rise=1 td=190.5n
let gp_off = vin_avg - 0.8
meas tran t_gp when v(xdut.x1.gp)=$&gp_off rise=1 td=190.5n
meas tran t_swhalf when v(sw1)=$&half fall=1 td=190.5n
meas tran t_swzero when v(sw1)=0 fall=1 td=190.5n
meas tran t_swlow when v(sw1)=-0.3 fall=1 td=190.5n
meas tran t_gn1 when v(xdut.x1.gn)=1 rise=1 td=190.5n
meas tran t_gn2 when v(xdut.x1.gn)=2 rise=1 td=190.5n
meas tran t_swback when v(sw1)=-0.3 rise=1 td=190.5n
let ps = 1e12
let pl_ps = (t_pl - t_ph) * ps
let ld1_ps = (t_ld1 - t_ph) * ps
let ld4_ps = (t_ld4 - t_ph) * ps
let e_ps = (t_e - t_ph) * ps
let pg_ps = (t_pg - t_ph) * ps
let gp_off_ps = (t_gp - t_ph) * ps
let sw_half_ps = (t_swhalf - t_ph) * ps
let sw_zero_ps = (t_swzero - t_ph) * ps
let sw_low_ps = (t_swlow - t_ph) * ps
let gn_1v_ps = (t_gn1 - t_ph) * ps
let gn_2v_ps = (t_gn2 - t_ph) * ps
let sw_back_ps = (t_swback - t_ph) * ps
echo "pl_ps = $&pl_ps"
echo "ld1_ps = $&ld1_ps"
echo "ld4_ps = $&ld4_ps"
echo "e_ps = $&e_ps"
echo "pg_ps = $&pg_ps"
echo "gp_off_ps = $&gp_off_ps"
echo "sw_half_ps = $&sw_half_ps"
echo "sw_zero_ps = $&sw_zero_ps"
echo "sw_low_ps = $&sw_low_ps"
echo "gn_1v_ps = $&gn_1v_ps"
echo "gn_2v_ps = $&gn_2v_ps"
echo "sw_back_ps = $&sw_back_ps"
.endc

.end
