level shifters, enable, POWER_OK hold, divider and supply detectors

* levels for the control language
.csparam vinp={vin}
.csparam vddp={vdd}

* VIN dips to 2.5 V for 5 ns at 500 ns, then sweeps to 2.3 V and back for the undervoltage thresholds
vin vinsrc 0 pwl(0 {vin} 500n {vin} 500.5n 2.5 505.5n 2.5 506n {vin}
+ 900n {vin} 1400n 2.3 1900n {vin})
rvin vinsrc vin 0.2

* VDDC falls slowly to 0 V from 2 us with RUN high, for the VDDC-present threshold
vdd vddsrc 0 pwl(0 {vdd} 2000n {vdd} 3000n 0)
rvdd vddsrc vddc 1

* controls at VDDC levels with 100 ps edges, following VDDC as their gates would
vbenc benc 0 pwl(0 0 100n 0 100.1n 1)
vdrvc drvc 0 pwl(0 0 300n 0 300.1n 1 700n 1 700.1n 0 750n 0 750.1n 1)
vclkc clkc 0 1
vp1c p1c 0 pulse(0 1 400n 100p 100p 4.9n 10n 4)
vp2c p2c 0 pulse(0 1 405n 100p 100p 4.9n 10n 4)
bben bens 0 v = v(vddc) * v(benc)
bdrv drvs 0 v = v(vddc) * v(drvc)
bclk clks 0 v = v(vddc) * v(clkc)
bp1 p1s 0 v = v(vddc) * v(p1c)
bp2 p2s 0 v = v(vddc) * v(p2c)
rben bens ben 100
rdrv drvs drv 100
rclk clks clkok 100
rp1 p1s p1 100
rp2 p2s p2 100

* reference, 0.64 V through 10 ohm, with the DAC string's 5 uA as 128 kohm
vref vrefsrc 0 0.64
rvref vrefsrc vref 10
rdac vref 0 128k
vrefm vref vrefls 0

xls vin vddc 0 vrefls ben drv clkok p1 p2 ph1 ph2 enh vff pok run level_shift

* power stage inputs, ramp generator gate and sequencer input
cph1 ph1 0 100f
cph2 ph2 0 100f
cenh enh 0 100f
cvff vff 0 50f
cpok pok 0 10f

.control
save v(vin) v(vddc) v(drv) v(run) v(p1) v(p2) v(ph1) v(ph2) v(enh) v(vff) v(pok) v(xls.uvok) v(xls.uvs) v(xls.uvr) i(vin) i(vrefm)
echo "simulating 3 us"
tran 0.1n 3000n

* shutdown current with BIAS_EN low
meas tran vin_off avg i(vin) from=50n to=100n
let vin_off_ua = -vin_off * 1e6
meas tran vref_off avg i(vrefm) from=50n to=100n
let vref_off_ua = vref_off * 1e6

* enable shifter
meas tran t_drv_r when v(drv)='vddp/2' rise=1 from=290n to=350n
meas tran t_enh_r when v(enh)='vinp/2' rise=1 from=290n to=350n
meas tran t_drv_f when v(drv)='vddp/2' fall=1 from=690n to=750n
meas tran t_enh_f when v(enh)='vinp/2' fall=1 from=690n to=750n
let enh_rise_ns = (t_enh_r - t_drv_r) * 1e9
let enh_fall_ns = (t_enh_f - t_drv_f) * 1e9
meas tran vin_run avg i(vin) from=350n to=400n
let vin_run_ua = -vin_run * 1e6
meas tran vref_run avg i(vrefm) from=350n to=400n
let vref_ua = vref_run * 1e6

* PWM shifters, second pulse of each phase
meas tran t1_in_r when v(p1)='vddp/2' rise=2 from=390n to=450n
meas tran t1_out_r when v(ph1)='vinp/2' rise=2 from=390n to=450n
meas tran t1_in_f when v(p1)='vddp/2' fall=2 from=390n to=450n
meas tran t1_out_f when v(ph1)='vinp/2' fall=2 from=390n to=450n
meas tran t2_in_r when v(p2)='vddp/2' rise=2 from=390n to=450n
meas tran t2_out_r when v(ph2)='vinp/2' rise=2 from=390n to=450n
meas tran t2_in_f when v(p2)='vddp/2' fall=2 from=390n to=450n
meas tran t2_out_f when v(ph2)='vinp/2' fall=2 from=390n to=450n
let rise_ns = (t1_out_r - t1_in_r) * 1e9
let fall_ns = (t1_out_f - t1_in_f) * 1e9
let rise2_ns = (t2_out_r - t2_in_r) * 1e9
let fall2_ns = (t2_out_f - t2_in_f) * 1e9
let skew_rise_ps = (rise2_ns - rise_ns) * 1e3
let skew_fall_ps = (fall2_ns - fall_ns) * 1e3

* feedforward divider
meas tran vffv avg v(vff) from=440n to=490n
meas tran vinv avg v(vin) from=440n to=490n
let vff_ratio = vffv / vinv

* POWER_OK after the 5 ns dip
meas tran t_pok_f when v(pok)='vddp/2' fall=1 from=490n to=520n
meas tran t_pok_r when v(pok)='vddp/2' rise=1 from=490n to=700n
let pok_fall_ns = (t_pok_f - 500.25n) * 1e9
let pok_hold_ns = (t_pok_r - t_pok_f) * 1e9

* share of the dip that reaches the comparator, and its overdrive against the reference
meas tran uvs_before avg v(xls.uvs) from=480n to=500n
meas tran uvs_dip min v(xls.uvs) from=500n to=506n
meas tran uvr_before avg v(xls.uvr) from=480n to=500n
let dip_coupling = (uvs_before - uvs_dip) / (vinp - 2.5)
let dip_overdrive_mv = (uvr_before - uvs_dip) * 1e3

* undervoltage thresholds at the comparator output
meas tran t_uv_f when v(xls.uvok)='vddp/2' fall=1 from=900n to=1400n
meas tran t_uv_r when v(xls.uvok)='vddp/2' rise=1 from=1400n to=1900n
meas tran vuvf find v(vin) at=t_uv_f
meas tran vuvr find v(vin) at=t_uv_r
let uv_fall_v = vuvf
let uv_rise_v = vuvr

* VDDC-present threshold, with RUN still at VDDC
meas tran t_vddc_off when v(enh)='vinp/2' fall=1 from=2000n to=3000n
meas tran vddc_off find v(vddc) at=t_vddc_off
meas tran run_off find v(run) at=t_vddc_off
let vddc_off_v = vddc_off
let run_at_off_v = run_off

* ENH must stay low as VDDC goes on down to 0 V
meas tran enh_late max v(enh) from=2750n to=3000n
let enh_low_max_v = enh_late

print vin_off_ua vin_run_ua vref_off_ua vref_ua enh_rise_ns enh_fall_ns
print rise_ns fall_ns rise2_ns fall2_ns skew_rise_ps skew_fall_ps vff_ratio
print uv_fall_v uv_rise_v vddc_off_v run_at_off_v enh_low_max_v
print pok_fall_ns pok_hold_ns dip_coupling dip_overdrive_mv
.endc
.end
