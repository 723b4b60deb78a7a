power stage shutdown leakage from the input

.include $ROOT/benches/network.inc

* Supply, power stage, windings and pads, output discharged into 8 ohm
xsup vin 0 vin_supply value={vin}
vmeter vin vinb 0
xdut vinb 0 ph1 ph2 enh sw1 sw2 power_stage
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads
rload vout 0 8

* Hold the phase commands and the enable low through the level shifter's resistance
vph1 ph1s 0 0
rph1 ph1s ph1 200
vph2 ph2s 0 0
rph2 ph2s ph2 200
ven ens 0 0
ren ens enh 200

* Start from the operating point and let the internal nodes settle
.tran 1n 2u

.control
save v(vinb) v(vout) v(sw1) v(sw2) i(vmeter)
run

* Average the input current over the last microsecond, after the nodes settle
meas tran iin_avg avg i(vmeter) from=1u to=2u
meas tran vsw_max max v(sw1) from=1u to=2u
let off_ua = 1e6*iin_avg
let sw_mv = 1000*vsw_max
echo "off_ua = $&off_ua"
echo "sw_mv = $&sw_mv"
.endc

.end
