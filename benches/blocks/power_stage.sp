power stage into the coupled pair at 150 mA

.include $ROOT/benches/network.inc

.param period = 10n
.param duty = {1.48/vin}
.param edge = 150p

* Supply, power stage and windings
xsup vin 0 vin_supply value={vin}
vmeter vin vinb 0
xdut vinb 0 ph1 ph2 enh sw1 sw2 power_stage
xpair sw1 sw2 vout 0 coupled_pair
iload vout 0 150m

* Phase commands through the level shifter's output resistance
vph1 ph1s 0 pulse(0 {vin} 1n {edge} {edge} {duty*period-edge} {period})
rph1 ph1s ph1 200
vph2 ph2s 0 pulse(0 {vin} 6n {edge} {edge} {duty*period-edge} {period})
rph2 ph2s ph2 200
ven ens 0 {vin}
ren ens enh 200

* Start from the operating point with the output at 1.2 V; the winding currents build up in the first cycles
.ic v(vin)={vin} v(vinb)={vin} v(vout)=1.2
.tran 20p 240n

.control
save v(vin) v(vinb) v(vout) v(sw1) v(sw2) v(xsup.src) i(v.xsup.vsrc) i(vmeter) l.xpair.l1#branch l.xpair.l2#branch
save @n.xdut.x1.xmp.nsg13_hv_pmos[ids] @n.xdut.x2.xmp.nsg13_hv_pmos[ids]
run

* Measure efficiency over the last 20 cycles
let pin = -v(xsup.src)*i(v.xsup.vsrc)
let pout = v(vout)*0.15
meas tran pin_avg avg pin from=40n to=240n
meas tran pout_avg avg pout from=40n to=240n
meas tran vout_avg avg v(vout) from=40n to=240n
let eff_pct = 100*pout_avg/pin_avg
let pin_mw = 1000*pin_avg
let vout_v = vout_avg
echo "eff_pct = $&eff_pct"
echo "vout_v = $&vout_v"
echo "pin_mw = $&pin_mw"

* Measure the phase currents and the winding loss
let il1 = l.xpair.l1#branch
let il2 = l.xpair.l2#branch
meas tran il1_avg avg il1 from=40n to=240n
meas tran il1_max max il1 from=40n to=240n
meas tran il1_min min il1 from=40n to=240n
meas tran il1_rms rms il1 from=40n to=240n
meas tran il2_avg avg il2 from=40n to=240n
meas tran il2_max max il2 from=40n to=240n
meas tran il2_min min il2 from=40n to=240n
meas tran il2_rms rms il2 from=40n to=240n
let i1_avg_ma = 1000*il1_avg
let i1_peak_ma = 1000*il1_max
let i1_valley_ma = 1000*il1_min
let i2_avg_ma = 1000*il2_avg
let i2_peak_ma = 1000*il2_max
let i2_valley_ma = 1000*il2_min
let winding_mw = 1000*0.785*(il1_rms^2+il2_rms^2)
echo "i1_avg_ma = $&i1_avg_ma"
echo "i1_peak_ma = $&i1_peak_ma"
echo "i1_valley_ma = $&i1_valley_ma"
echo "i2_avg_ma = $&i2_avg_ma"
echo "i2_peak_ma = $&i2_peak_ma"
echo "i2_valley_ma = $&i2_valley_ma"
echo "winding_mw = $&winding_mw"

* Measure the drive power: block input less the high side channel currents
let psw = v(vinb)*(@n.xdut.x1.xmp.nsg13_hv_pmos[ids]*(2*(v(vinb) gt v(sw1))-1) + @n.xdut.x2.xmp.nsg13_hv_pmos[ids]*(2*(v(vinb) gt v(sw2))-1))
let pblk = v(vinb)*i(vmeter)
meas tran psw_avg avg psw from=40n to=240n
meas tran pblk_avg avg pblk from=40n to=240n
let drive_mw = 1000*(pblk_avg-psw_avg)
echo "drive_mw = $&drive_mw"

* Measure the body-diode time per edge, node beyond a rail by 0.3 V
let above1 = v(sw1) gt (v(vinb)+0.3)
let below1 = v(sw1) lt (-0.3)
let above2 = v(sw2) gt (v(vinb)+0.3)
let below2 = v(sw2) lt (-0.3)
meas tran ta1 integ above1 from=40n to=240n
meas tran tb1 integ below1 from=40n to=240n
meas tran ta2 integ above2 from=40n to=240n
meas tran tb2 integ below2 from=40n to=240n
let diode_hs1_ps = ta1/20*1e12
let diode_ls1_ps = tb1/20*1e12
let diode_hs2_ps = ta2/20*1e12
let diode_ls2_ps = tb2/20*1e12
echo "diode_hs1_ps = $&diode_hs1_ps"
echo "diode_ls1_ps = $&diode_ls1_ps"
echo "diode_hs2_ps = $&diode_hs2_ps"
echo "diode_ls2_ps = $&diode_ls2_ps"

* Measure the skew of the switch nodes against 5 ns, at half the input
meas tran vin_avg avg v(vinb) from=40n to=240n
let half = vin_avg/2
meas tran tr1 when v(sw1)=$&half rise=1 td=221n
meas tran tr2 when v(sw2)=$&half rise=1 td=226n
meas tran tf1 when v(sw1)=$&half fall=1 td=221n
meas tran tf2 when v(sw2)=$&half fall=1 td=226n
let skew_rise_ps = (tr2-tr1-5n)*1e12
let skew_fall_ps = (tf2-tf1-5n)*1e12
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
.endc

.end
