Error amplifier start from RUN and closed-loop offset

* Controller rail and block current sense
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
vsense vddc vddc_dut 0

* Bias stand-in, delivering only while EN is high
ibias vddc ib pwl(0 0 50n 0 50.1n 10u)
rbias vddc ib 10meg

* EN at 50 ns, RUN at 300 ns
ven en_src 0 pwl(0 0 50n 0 50.1n {vdd})
ren en_src en 1k
vrun run_src 0 pwl(0 0 300n 0 300.1n {vdd})
rrun run_src run 1k

* REF soft start at 0.5 V/us to code 45, then to code 60
vref ref_src 0 pwl(0 0 300n 0 1.2u 0.45 2.2u 0.45 2.5u 0.60)
rref ref_src ref 30k

* Averaged converter
* The modulator gain of 6 and the 90% duty limit act on COMP, and the coupled pair's common mode drives 150 mA.
bmod sw_avg 0 v = max(0, min(0.9 * {vin}, 6 * (v(comp) - 0.3)))
lout sw_avg out_l 4.25n
rout out_l vout 1
cout vout 0 20n
rload vout 0 8

* Comparator inputs and wire
xcmp1 0 comp 0 0 sg13_lv_nmos w=2u l=2u ng=1
xcmp2 0 comp 0 0 sg13_lv_nmos w=2u l=2u ng=1
cwire comp 0 50f

xdut vddc_dut 0 en run ib vout ref comp error_amp

.control
save v(comp) v(ref) v(vout) v(xdut.fb) vsense#branch
tran 0.2n 3.5u

* Measure the idle and clamp states
meas tran en_off_a avg i(vsense) from=20n to=45n
meas tran clamp_v avg v(comp) from=250n to=300n
let en_off_ua = en_off_a * 1e6
print en_off_ua
print clamp_v

* Measure the offsets and the settled state
let offset = v(xdut.fb) - v(ref)
meas tran offset_045 avg offset from=2.0u to=2.2u
meas tran offset_060 avg offset from=3.3u to=3.5u
meas tran vout_060_v avg v(vout) from=3.3u to=3.5u
meas tran comp_060_v avg v(comp) from=3.3u to=3.5u
meas tran supply_a avg i(vsense) from=3.3u to=3.5u
meas tran vout_peak_v max v(vout) from=300n to=3.5u
let offset_045_mv = offset_045 * 1e3
let offset_060_mv = offset_060 * 1e3
let supply_ua = supply_a * 1e6
print offset_045_mv
print offset_060_mv
print vout_060_v
print comp_060_v
print vout_peak_v
print supply_ua

* Time COMP leaving the clamp after RUN rises
meas tran comp_start_s when v(comp)=0.30 rise=1 from=300n
let comp_start_ns = (comp_start_s - 300n) * 1e9
print comp_start_ns
.endc
.end
