norphase shutdown current from the input

.include benches/supplies.inc

* sequencer outputs in the off state, code 0
vbias biassrc 0 0
rbias biassrc bias_en 1k
vdrv drvsrc 0 0
rdrv drvsrc drv_en 1k
rb5 b5 0 1k
rb4 b4 0 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k

xdut vin vddc 0 sw1 sw2 vout vref clk bias_en drv_en b5 b4 b3 b2 b1 b0 power_ok norphase

* switch-node pads, discharged output with a light load
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads
rload vout 0 1k
.ic v(vout)=0 v(vin)={vin} v(vddc)={vdd}

.control
* settle the latches, then average the input current
save i(v.xvin.vsrc) i(v.xvdd.vsrc)
tran 1n 1u
meas tran ivin avg i(v.xvin.vsrc) from=0.6u to=1u
meas tran ivdd avg i(v.xvdd.vsrc) from=0.6u to=1u
let input_ua = -ivin * 1e6
let controller_off_ua = -ivdd * 1e6
print input_ua controller_off_ua
.endc
.end
