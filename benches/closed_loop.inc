* Closed-loop converter at one operating point
* The deck that includes this file ties the sense node to vout and loads vout.

.include cells/norphase.spice
.include benches/network.inc

.param vout0 = {0.02 * code}

* supplies, reference and clock through their source impedances
xvin vin 0 vin_supply value={vin}
xvdd vddc 0 vddc_supply value={vdd}
vref vrefsrc 0 0.64
rref vrefsrc vref 10
vclk clksrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rclk clksrc clk 50

* sequencer outputs, held at the code
vbias biassrc 0 {vdd}
rbias biassrc bias_en 1k
vdrv drvsrc 0 {vdd}
rdrv drvsrc drv_en 1k
vb5 b5s 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vb4 b4s 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vb3 b3s 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vb2 b2s 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vb1 b1s 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vb0 b0s 0 {vdd * (code - 2 * floor(code / 2))}
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k

xdut vin vddc 0 sw1 sw2 sense vref clk bias_en drv_en b5 b4 b3 b2 b1 b0 power_ok norphase

* coupled pair and output capacitor, each winding starting at its share of the load
xpair sw1 sw2 vout 0 coupled_pair i1={iload_ma * 0.5m} i2={iload_ma * 0.5m}

* conditions for the post scripts
vp_code p_code 0 {code}
vp_vin p_vin 0 {vin}
vp_vdd p_vdd 0 {vdd}
vp_vref p_vref 0 0.64

* initial state from the operating point's parameters
.ic v(vout)={vout0} v(sense)={vout0} v(vin)={vin} v(vddc)={vdd} v(vref)=0.64
