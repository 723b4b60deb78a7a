level shifter delay, enable, dividers and undervoltage detector

* supplies
* VIN sweeps down to 2.3 V and back between 3 us and 7 us for the undervoltage thresholds.
vin vinsrc 0 pwl(0 {vin} 3u {vin} 5u 2.3 7u {vin})
rvin vinsrc vin 0.2
vdd vddsrc 0 {vdd}
rvdd vddsrc vddc 1

* controls from the sequencer and ramp generator
vben ben 0 pwl(0 0 0.2u 0 0.2001u {vdd})
vdrv drv 0 pwl(0 0 0.5u 0 0.5001u {vdd})
vclk clkok 0 {vdd}
vp1 p1s 0 pulse(0 {vdd} 1u 100p 100p 3.5n 10n)
rp1 p1s p1 100
vp2 p2s 0 pulse(0 {vdd} 1.005u 100p 100p 3.5n 10n)
rp2 p2s p2 100

xls vin vddc 0 ben drv clkok p1 p2 ph1 ph2 enh vff pok run level_shift
* power stage inputs and ramp generator load
cph1 ph1 0 100f
cph2 ph2 0 100f
cvff vff 0 50f

.control
save v(p1) v(ph1) v(ph2) v(enh) v(vff) v(pok) v(vin) i(vin)
tran 20p 8u
meas tran t_in when v(p1)=0.6 rise=1 from=1.5u
meas tran t_out when v(ph1)='v(vin)/2' rise=1 from=1.5u
meas tran t_inf when v(p1)=0.6 fall=1 from=1.5u
meas tran t_outf when v(ph1)='v(vin)/2' fall=1 from=1.5u
let rise_ns = (t_out - t_in) * 1e9
let fall_ns = (t_outf - t_inf) * 1e9
meas tran vffv find v(vff) at=2.9u
meas tran vinv find v(vin) at=2.9u
let vff_ratio = vffv / vinv
meas tran enhv find v(enh) at=2.9u
meas tran t_uvf when v(pok)=0.6 fall=1
meas tran t_uvr when v(pok)=0.6 rise=1 from=5u
let uv_fall_v = 3.3 - (t_uvf - 3u) * 0.5e6
let uv_rise_v = 2.3 + (t_uvr - 5u) * 0.5e6
print rise_ns fall_ns vff_ratio enhv uv_fall_v uv_rise_v
.endc
.end
