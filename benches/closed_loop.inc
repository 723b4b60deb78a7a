* Closed-loop converter at one operating point
* The deck that includes this file ties the sense node to vout and loads vout.

.include benches/supplies.inc

.param vout0 = {0.02 * code}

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

* coupled pair and output capacitor
xpair sw1 sw2 vout 0 coupled_pair

* conditions for the post scripts
vp_code p_code 0 {code}
vp_vin p_vin 0 {vin}
vp_vdd p_vdd 0 {vdd}
vp_vref p_vref 0 0.64

* initial state from the operating point's parameters
* The run starts from its operating point with the slow states held at their expected values,
* 0.2 ns before the clock edge of phase 2 with phase 1 in its on time: the output and sense node
* at the target, each winding at half the load (set through the switch nodes), COMP where the
* ramps give the duty, the error amplifier's inner nodes and type-III capacitors at the same
* level, the ramp integrator, the valley shunt and the clock-good timer and counter settled, ramp 2
* at its peak, phase 1's comparator armed and phase 2's done. The integrator's level is the one the
* converter settles to at tt (0.47 V, lower than in the ramp generator's own bench, whose fixed
* 0.3 pF loads stand in for the comparators), with the ramp bench's spread over the corners. The
* filtered ramp mean and the valley shunt start where a 0.7 us run at tt settles (0.534 V and
* 0.280 V); a start 7 mV off in the mean gave a 25 mV drift through the measurement window.
.param ishare = {iload_ma * 0.5m}
.param vsw0 = {vout0 + ishare * 0.785}
.param comp0 = {0.30 + 0.15 * (vout0 + ishare * 1.6)}
.param ramp0 = {0.30 + 0.15 * vin * 0.35}
.param fm0 = {(0.15 * vin + 0.558) / 2 + 0.008 + 0.2 * (vdd - 1.2)}
.param integrator0 = {0.47 + 0.1 * (vin - 3.3) - 0.6 * (vdd - 1.2)}
.ic v(vout)={vout0} v(sense)={vout0} v(sw1)={vsw0} v(sw2)={vsw0}
.ic v(xdut.comp)={comp0} v(xdut.xea.out)={comp0} v(xdut.xea.n1)={comp0} v(xdut.xea.y)={vdd - 0.56}
.ic v(xdut.xea.fb)={vout0 / 2} v(xdut.xea.n3)={vout0}
.ic v(xdut.xramp.ao)={integrator0} v(xdut.xramp.aop)={integrator0} v(xdut.xramp.gc)={vdd} v(xdut.xramp.miss_c)=0
.ic v(xdut.xramp.fm)={fm0} v(xdut.xramp.hv)=0.30
.ic v(xdut.xramp.valley)=0.28 v(xdut.xramp.vg)={0.29 - 0.5 * (vdd - 1.2)} v(xdut.ramp2)={0.30 + 0.15 * vin}
.ic v(xdut.ramp1)={ramp0} v(xdut.xcmp1.a)={vdd} v(xdut.xcmp1.ab)=0 v(xdut.xcmp1.dn)=0 v(xdut.xcmp1.dnb)={vdd}
.ic v(xdut.xcmp2.a)={vdd} v(xdut.xcmp2.ab)=0 v(xdut.xcmp2.dn)={vdd} v(xdut.xcmp2.dnb)=0
