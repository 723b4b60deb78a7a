* Closed-loop converter at one operating point
* The deck that includes this file brings the supplies, drives the sequencer pins, ties the sense
* node to vout and loads vout.

.param vout0 = {0.02 * code}

xdut vin vddc 0 sw1 sw2 sense vref clk bias_en drv_en b5 b4 b3 b2 b1 b0 power_ok norphase

* coupled pair, output capacitor and switch-node pads
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads

* conditions for the post scripts
vp_code p_code 0 {code}
vp_vin p_vin 0 {vin}
vp_vdd p_vdd 0 {vdd}
vp_vref p_vref 0 0.64

* initial state from the settled table
* The run starts from its operating point with the slow states held at the values that a long run
* at the same corner settles to (benches/settled.inc, written by make settled), 0.2 ns before the
* clock edge of phase 2 with phase 1 in its on time. The table holds code 60, 150 mA and 3.3 V at
* every corner, the point of the efficiency rows, which the converter deck reads after 100 ns, so a
* start from the table must be settled by then. Other points move COMP by 0.15 V per volt of output
* and drop and by -0.12 V per volt of VIN, and the ramp generator's states by their measured slopes
* in VIN. The COMP slope is the mean of the settled runs at ss_hot (-0.151 V/V from 3.0 to 3.3 V)
* and ff_hot (-0.094 V/V from 3.3 to 3.6 V). The deck picks the corner from VDDC and, through hot,
* from the bench temperature, which it reads in its control block.
.param hot = 0
.include benches/settled.inc
.param w_tt = {vdd >= 1.14 && vdd <= 1.26 ? 1 : 0}
.param w_ss_cold = {vdd < 1.14 && hot < 0.5 ? 1 : 0}
.param w_ss_hot = {vdd < 1.14 && hot >= 0.5 ? 1 : 0}
.param w_ff_hot = {vdd > 1.26 ? 1 : 0}
.param table_vin = {w_tt * vin_tt + w_ss_cold * vin_ss_cold + w_ss_hot * vin_ss_hot + w_ff_hot * vin_ff_hot}
.param table_comp = {w_tt * comp_tt + w_ss_cold * comp_ss_cold + w_ss_hot * comp_ss_hot + w_ff_hot * comp_ff_hot}
.param table_y = {w_tt * y_tt + w_ss_cold * y_ss_cold + w_ss_hot * y_ss_hot + w_ff_hot * y_ff_hot}
.param table_integrator = {w_tt * integrator_tt + w_ss_cold * integrator_ss_cold + w_ss_hot * integrator_ss_hot + w_ff_hot * integrator_ff_hot}
.param table_fm = {w_tt * filtered_mean_tt + w_ss_cold * filtered_mean_ss_cold + w_ss_hot * filtered_mean_ss_hot + w_ff_hot * filtered_mean_ff_hot}
.param table_valley = {w_tt * valley_tt + w_ss_cold * valley_ss_cold + w_ss_hot * valley_ss_hot + w_ff_hot * valley_ff_hot}
.param table_vg = {w_tt * shunt_gate_tt + w_ss_cold * shunt_gate_ss_cold + w_ss_hot * shunt_gate_ss_hot + w_ff_hot * shunt_gate_ff_hot}

.param ishare = {iload_ma * 0.5m}
.param vsw0 = {vout0 + ishare * 0.785}
.param comp0 = {table_comp + 0.15 * (vout0 - 1.2 + (ishare - 0.075) * 2.6) - 0.12 * (vin - table_vin)}
.param ramp0 = {0.30 + 0.15 * vin * 0.35}
.param fm0 = {table_fm + 0.075 * (vin - table_vin)}
.param integrator0 = {table_integrator + 0.1 * (vin - table_vin)}
* The sense node follows the output through the bench's 0 V source or tones, so it takes no .ic
* of its own: the KLU solver cannot add the matrix entry that an .ic on it would need.
.ic v(vout)={vout0} v(sw1)={vsw0} v(sw2)={vsw0}
.ic v(xdut.comp)={comp0} v(xdut.xea.out)={comp0} v(xdut.xea.n1)={comp0} v(xdut.xea.y)={table_y}
.ic v(xdut.xea.fb)={vout0 / 2} v(xdut.xea.n3)={vout0}
.ic v(xdut.xramp.ao)={integrator0} v(xdut.xramp.aop)={integrator0} v(xdut.xramp.gc)={vdd} v(xdut.xramp.miss_c)=0
.ic v(xdut.xramp.fm)={fm0} v(xdut.xramp.hv)=0.30
.ic v(xdut.xramp.valley)={table_valley} v(xdut.xramp.vg)={table_vg} v(xdut.ramp2)={0.30 + 0.15 * vin}
.ic v(xdut.ramp1)={ramp0} v(xdut.xcmp1.a)={vdd} v(xdut.xcmp1.ab)=0 v(xdut.xcmp1.dn)=0 v(xdut.xcmp1.dnb)={vdd}
.ic v(xdut.xcmp2.a)={vdd} v(xdut.xcmp2.ab)=0 v(xdut.xcmp2.dn)={vdd} v(xdut.xcmp2.dnb)=0
.ic v(xdut.xls.uvok)={vdd} v(xdut.xls.uvbad)=0 v(xdut.xls.hold)={vdd} v(power_ok)={vdd}
