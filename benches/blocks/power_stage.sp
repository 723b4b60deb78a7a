power stage into the coupled pair at the duty for 1.2 V out

.include $ROOT/benches/network.inc

.include $ROOT/benches/blocks/stage_drive.inc
.param losses = 0

* Conditions for the measurements
vp_vin p_vin 0 {vin}
vp_load p_load 0 {iload_ma * 1m}
vp_losses p_losses 0 {losses}

* Save only the measured nodes, as cards so that they hold through each reset
.save v(p_vin) v(p_load) v(vinb) v(vout) v(sw1) v(sw2) v(xsup.src) i(v.xsup.vsrc) i(vmeter)
.save l.xpair.l1#branch l.xpair.l2#branch

.control
* Find the duty for 1.2 V out in two steps, since dVout/dD is close to the input voltage
* Each run makes a new plot, so the duty is carried between runs in a variable.
tran 20p 200n
meas tran vin_first avg v(p_vin) from=0 to=1n
meas tran vout_first avg v(vout) from=100n to=200n
let duty_next = (1.48 + 1.2 - vout_first) / vin_first
set duty_value = "$&duty_next"
echo "duty search: $&vout_first V out, next duty $duty_value"
alterparam duty = $duty_value
reset
tran 20p 200n
meas tran vin_second avg v(p_vin) from=0 to=1n
meas tran vout_second avg v(vout) from=100n to=200n
let duty_next = $duty_value + (1.2 - vout_second) / vin_second
set duty_value = "$&duty_next"
echo "duty search: $&vout_second V out, next duty $duty_value"
alterparam duty = $duty_value
reset

* Keep the gates and the high-side channel currents for the loss split, in a schematic run only
* The extracted stage renumbers its devices, so its run prints the figures of outside nodes alone.
let split = @vp_losses[dc]
if split > 0.5
  save v(p_vin) v(p_load) v(vinb) v(vout) v(sw1) v(sw2) v(xsup.src) i(v.xsup.vsrc) i(vmeter)
  save l.xpair.l1#branch l.xpair.l2#branch v(xdut.x1.gp) v(xdut.x2.gp) v(xdut.x1.gn) v(xdut.x2.gn)
  save @n.xdut.x1.xmp.nsg13_hv_pmos[ids] @n.xdut.x2.xmp.nsg13_hv_pmos[ids]
end
tran 20p 200n

* Measure over the last ten cycles
meas tran vout_avg avg v(vout) from=100n to=200n
let vout_v = vout_avg
let pin = -v(xsup.src) * i(v.xsup.vsrc)
let pout = v(vout) * v(p_load)
meas tran pin_avg avg pin from=100n to=200n
meas tran pout_avg avg pout from=100n to=200n
let efficiency_pct = 100 * pout_avg / pin_avg
let duty_pct = 100 * $duty_value
echo "duty_pct = $&duty_pct"
echo "vout_v = $&vout_v"
echo "efficiency_pct = $&efficiency_pct"

* Measure the phase currents
let il1 = l.xpair.l1#branch
let il2 = l.xpair.l2#branch
meas tran il1_max max il1 from=100n to=200n
meas tran il1_min min il1 from=100n to=200n
meas tran il1_rms rms il1 from=100n to=200n
meas tran il2_max max il2 from=100n to=200n
meas tran il2_min min il2 from=100n to=200n
meas tran il2_rms rms il2 from=100n to=200n
let peak1_ma = 1000 * il1_max
let valley1_ma = 1000 * il1_min
let peak2_ma = 1000 * il2_max
let valley2_ma = 1000 * il2_min
echo "peak1_ma = $&peak1_ma"
echo "valley1_ma = $&valley1_ma"
echo "peak2_ma = $&peak2_ma"
echo "valley2_ma = $&valley2_ma"

* Measure the time per edge with a node beyond a rail by 0.3 V
let above1 = v(sw1) gt (v(vinb) + 0.3)
let below1 = v(sw1) lt (-0.3)
let above2 = v(sw2) gt (v(vinb) + 0.3)
let below2 = v(sw2) lt (-0.3)
meas tran ta1 integ above1 from=100n to=200n
meas tran tb1 integ below1 from=100n to=200n
meas tran ta2 integ above2 from=100n to=200n
meas tran tb2 integ below2 from=100n to=200n
let diode_hs1_ps = ta1 / 10 * 1e12
let diode_ls1_ps = tb1 / 10 * 1e12
let diode_hs2_ps = ta2 / 10 * 1e12
let diode_ls2_ps = tb2 / 10 * 1e12
echo "diode_hs1_ps = $&diode_hs1_ps"
echo "diode_ls1_ps = $&diode_ls1_ps"
echo "diode_hs2_ps = $&diode_hs2_ps"
echo "diode_ls2_ps = $&diode_ls2_ps"

* Measure the drive power, split the loss and find the peak stress, in a schematic run only
let split = @vp_losses[dc]
if split > 0.5
  let ihs1 = @n.xdut.x1.xmp.nsg13_hv_pmos[ids] * (2 * (v(vinb) gt v(sw1)) - 1)
  let ihs2 = @n.xdut.x2.xmp.nsg13_hv_pmos[ids] * (2 * (v(vinb) gt v(sw2)) - 1)
  let pdrive = v(vinb) * (i(vmeter) - ihs1 - ihs2)
  meas tran pdrive_avg avg pdrive from=100n to=200n
  let drive_mw = 1000 * pdrive_avg
  echo "drive_mw = $&drive_mw"
  let pwind = 0.785 * (il1 * il1 + il2 * il2)
  let psrc = 0.1 * i(v.xsup.vsrc) * i(v.xsup.vsrc)
  let hs1on = v(xdut.x1.gp) lt (0.1 * v(vinb))
  let hs2on = v(xdut.x2.gp) lt (0.1 * v(vinb))
  let ls1on = v(xdut.x1.gn) gt (0.9 * v(vinb))
  let ls2on = v(xdut.x2.gn) gt (0.9 * v(vinb))
  let pcond = hs1on * (v(vinb) - v(sw1)) * il1 + hs2on * (v(vinb) - v(sw2)) * il2 - ls1on * v(sw1) * il1 - ls2on * v(sw2) * il2
  let pdiode = -below1 * v(sw1) * il1 - below2 * v(sw2) * il2 - above1 * (v(sw1) - v(vinb)) * il1 - above2 * (v(sw2) - v(vinb)) * il2
  meas tran pwind_avg avg pwind from=100n to=200n
  meas tran psrc_avg avg psrc from=100n to=200n
  meas tran pcond_avg avg pcond from=100n to=200n
  meas tran pdiode_avg avg pdiode from=100n to=200n
  let loss_mw = 1000 * (pin_avg - pout_avg)
  let winding_mw = 1000 * pwind_avg
  let source_mw = 1000 * psrc_avg
  let conduction_mw = 1000 * pcond_avg
  let diode_mw = 1000 * pdiode_avg
  let overlap_mw = loss_mw - winding_mw - source_mw - conduction_mw - diode_mw - drive_mw
  echo "loss_mw = $&loss_mw"
  echo "winding_mw = $&winding_mw"
  echo "source_mw = $&source_mw"
  echo "conduction_mw = $&conduction_mw"
  echo "diode_mw = $&diode_mw"
  echo "overlap_mw = $&overlap_mw"


  let vin_sw1 = v(vinb) - v(sw1)
  let vin_sw2 = v(vinb) - v(sw2)
  let hs_gate1 = abs(v(xdut.x1.gp) - v(sw1))
  let hs_gate2 = abs(v(xdut.x2.gp) - v(sw2))
  let ls_gate1 = abs(v(xdut.x1.gn) - v(sw1))
  let ls_gate2 = abs(v(xdut.x2.gn) - v(sw2))
  meas tran vin_sw1_max max vin_sw1 from=100n to=200n
  meas tran vin_sw2_max max vin_sw2 from=100n to=200n
  meas tran hs_gate1_max max hs_gate1 from=100n to=200n
  meas tran hs_gate2_max max hs_gate2 from=100n to=200n
  meas tran ls_gate1_max max ls_gate1 from=100n to=200n
  meas tran ls_gate2_max max ls_gate2 from=100n to=200n
  let vin_sw_max_v = max(vin_sw1_max, vin_sw2_max)
  let hs_gate_sw_max_v = max(hs_gate1_max, hs_gate2_max)
  let ls_gate_sw_max_v = max(ls_gate1_max, ls_gate2_max)
  echo "vin_sw_max_v = $&vin_sw_max_v"
  echo "hs_gate_sw_max_v = $&hs_gate_sw_max_v"
  echo "ls_gate_sw_max_v = $&ls_gate_sw_max_v"
end

* Measure the skew of the switch nodes against half a period, at half the input
meas tran vin_avg avg v(vinb) from=100n to=200n
let half = vin_avg / 2
meas tran tr1 when v(sw1)=$&half rise=1 td=181n
meas tran tr2 when v(sw2)=$&half rise=1 td=186n
meas tran tf1 when v(sw1)=$&half fall=1 td=181n
meas tran tf2 when v(sw2)=$&half fall=1 td=186n
let skew_rise_ps = floor((tr2 - tr1 - 5n) * 1e13 + 0.5) / 10
let skew_fall_ps = floor((tf2 - tf1 - 5n) * 1e13 + 0.5) / 10
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
.endc

.end
