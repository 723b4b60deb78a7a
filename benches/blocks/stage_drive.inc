* Stage drive at the duty for 1.2 V out, shared by the stage benches

.param period = 10n
.param edge = 150p
.param duty = {1.48 / vin}

* Supply, power stage, windings and pads
xsup vin 0 vin_supply value={vin}
vmeter vin vinb 0
xdut vinb 0 ph1 ph2 enh sw1 sw2 power_stage
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads
iload vout 0 {iload_ma * 1m}

* Phase commands through the level shifter's output resistance
vph1 ph1s 0 pulse(0 {vin} 1n {edge} {edge} {duty * period - edge} {period})
rph1 ph1s ph1 200
vph2 ph2s 0 pulse(0 {vin} 6n {edge} {edge} {duty * period - edge} {period})
rph2 ph2s ph2 200
ven ens 0 {vin}
ren ens enh 200

* Start from the operating point with the output at 1.2 V and each winding at half the load
.param vsw0 = {1.2 + iload_ma * 0.5m * 0.785}
.ic v(vin)={vin} v(vinb)={vin} v(vout)=1.2 v(sw1)={vsw0} v(sw2)={vsw0}
