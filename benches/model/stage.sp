power stage figures for the real-number model

.include $ROOT/benches/network.inc

.param period = 10n
.param edge = 150p
.param duty = {1.48 / vin}
.param iload_ma = 150
.param static = 1

* supply, power stage, windings and pads
xsup vin 0 vin_supply value={vin}
vmeter vin vinb 0
xdut vinb 0 ph1 ph2 enh sw1 sw2 power_stage
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads
iload vout 0 {iload_ma * 1m}

* phase commands through the level shifter's output resistance
* The static case holds phase 1 high and phase 2 low, so each switch conducts a steady current.
vph1 ph1s 0 pulse(0 {vin} 1n {edge} {edge} {static > 0.5 ? 1 : duty * period - edge} {static > 0.5 ? 1 : period})
rph1 ph1s ph1 200
vph2 ph2s 0 pulse(0 {vin} 6n {edge} {edge} {duty * period - edge} {static > 0.5 ? 1 : period})
rph2 ph2s ph2 200
ven ens 0 {vin}
ren ens enh 200

* start with the output at 1.2 V and each winding at half the load
.param vsw0 = {1.2 + iload_ma * 0.5m * 0.785}
.ic v(vin)={vin} v(vinb)={vin} v(vout)=1.2 v(sw1)={vsw0} v(sw2)={vsw0}

.control
* hold the switches on: phase 1 high side and phase 2 low side
save v(vinb) v(sw1) v(sw2) l.xpair.l1#branch l.xpair.l2#branch
tran 20p 40n
let hs_node = v(vinb) - v(sw1)
meas tran hs_drop avg hs_node from=30n to=40n
meas tran hs_current avg l.xpair.l1#branch from=30n to=40n
meas tran ls_drop avg v(sw2) from=30n to=40n
meas tran ls_current avg l.xpair.l2#branch from=30n to=40n
let r_high_ohm = hs_drop / hs_current
let r_low_ohm = -ls_drop / ls_current
echo "r_high_ohm = $&r_high_ohm"
echo "r_low_ohm = $&r_low_ohm"

* switch both phases at full load, then at half load
foreach load 150 75
  alterparam static = 0
  alterparam iload_ma = $load
  reset
  save v(vinb) v(vout) v(sw1) v(sw2) v(ph1s) v(xsup.src) i(v.xsup.vsrc) l.xpair.l1#branch l.xpair.l2#branch
  save {HIGH1} {HIGH2}
  tran 20p 150n

  * output, input power and drive power over the last five cycles
  meas tran vout_avg avg v(vout) from=100n to=150n
  let pin = -v(xsup.src) * i(v.xsup.vsrc)
  meas tran pin_avg avg pin from=100n to=150n
  let ihs1 = {HIGH1} * (2 * (v(vinb) gt v(sw1)) - 1)
  let ihs2 = {HIGH2} * (2 * (v(vinb) gt v(sw2)) - 1)
  let pdrive = v(vinb) * (-i(v.xsup.vsrc) - ihs1 - ihs2)
  meas tran pdrive_avg avg pdrive from=100n to=150n
  let il1 = l.xpair.l1#branch
  let il2 = l.xpair.l2#branch
  meas tran phase_avg avg il1 from=100n to=150n

  * time per cycle with the node below ground, and its level there
  let below = v(sw1) lt (-0.3)
  let below_v = below * v(sw1)
  meas tran below_time integ below from=100n to=150n
  meas tran below_area integ below_v from=100n to=150n

  * edge delays from the phase command and the winding current at each command
  meas tran vin_avg avg v(vinb) from=100n to=150n
  let half = vin_avg / 2
  meas tran cmd_rise when v(ph1s)=$&half rise=1 td=130n
  meas tran cmd_fall when v(ph1s)=$&half fall=1 td=130n
  meas tran node_rise when v(sw1)=$&half rise=1 td=130n
  meas tran node_fall when v(sw1)=$&half fall=1 td=130n
  meas tran valley find il1 at=cmd_rise
  meas tran peak find il1 at=cmd_fall

  let vout_v = vout_avg
  let input_mw = pin_avg * 1000
  let drive_mw = pdrive_avg * 1000
  let phase_ma = phase_avg * 1000
  let diode_ps = below_time / 5 * 1e12
  let diode_v = below_area / below_time
  let rise_delay_ns = (node_rise - cmd_rise) * 1e9
  let fall_delay_ns = (node_fall - cmd_fall) * 1e9
  let valley_ma = valley * 1000
  let peak_ma = peak * 1000
  echo "stage $load vout_v = $&vout_v"
  echo "stage $load input_mw = $&input_mw"
  echo "stage $load drive_mw = $&drive_mw"
  echo "stage $load phase_ma = $&phase_ma"
  echo "stage $load diode_ps = $&diode_ps"
  echo "stage $load diode_v = $&diode_v"
  echo "stage $load rise_delay_ns = $&rise_delay_ns"
  echo "stage $load fall_delay_ns = $&fall_delay_ns"
  echo "stage $load valley_ma = $&valley_ma"
  echo "stage $load peak_ma = $&peak_ma"
end
.endc
.end
