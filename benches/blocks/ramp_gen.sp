ramp_gen testbench

* supplies through their source impedance
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
cdd vddc 0 1n
vmeas vddc vddc_dut 0

* VIN at the corner value, then 3.0 V and a step to 3.6 V at 550 ns
vin vin_src 0 pwl(0 {vin} 400n {vin} 410n 3.0 550n 3.0 560n 3.6)
rin vin_src vin 0.2

* VFF divider, 3/20 of VIN with 40 kohm Thevenin resistance
xrft vin vff 0 rhigh w=1u l=187.3u b=0
xrfb vff 0 0 rhigh w=1u l=33.06u b=0
cwvff vff 0 30f

* reference, 0.64 V through 10 ohm, loaded by the DAC string
vref vref_src 0 0.64
rref vref_src vref 10
rdac vref 0 128k
vrmeas vref vref_dut 0

* enable at 20 ns
ven en_src 0 pwl(0 0 20n 0 20.2n {vdd})
ren en_src en 100

* bias cell, spare copies loaded by diodes
xbias vddc 0 en ib_ea ib_cmp1 ib_cmp2 ib_ramp bias
xlea ib_ea ib_ea 0 0 sg13_lv_nmos w=2u l=1u ng=1
xlc1 ib_cmp1 ib_cmp1 0 0 sg13_lv_nmos w=2u l=1u ng=1
xlc2 ib_cmp2 ib_cmp2 0 0 sg13_lv_nmos w=2u l=1u ng=1
vib ib_ramp ib 0

* 100 MHz clock through 50 ohm, stopped low from 717 ns to 802 ns
vck clk_src 0 pwl(
+ 0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 12n 0
+ 12.1n {vdd} 17n {vdd} 17.1n 0 22n 0 22.1n {vdd} 27n {vdd}
+ 27.1n 0 32n 0 32.1n {vdd} 37n {vdd} 37.1n 0 42n 0
+ 42.1n {vdd} 47n {vdd} 47.1n 0 52n 0 52.1n {vdd} 57n {vdd}
+ 57.1n 0 62n 0 62.1n {vdd} 67n {vdd} 67.1n 0 72n 0
+ 72.1n {vdd} 77n {vdd} 77.1n 0 82n 0 82.1n {vdd} 87n {vdd}
+ 87.1n 0 92n 0 92.1n {vdd} 97n {vdd} 97.1n 0 102n 0
+ 102.1n {vdd} 107n {vdd} 107.1n 0 112n 0 112.1n {vdd} 117n {vdd}
+ 117.1n 0 122n 0 122.1n {vdd} 127n {vdd} 127.1n 0 132n 0
+ 132.1n {vdd} 137n {vdd} 137.1n 0 142n 0 142.1n {vdd} 147n {vdd}
+ 147.1n 0 152n 0 152.1n {vdd} 157n {vdd} 157.1n 0 162n 0
+ 162.1n {vdd} 167n {vdd} 167.1n 0 172n 0 172.1n {vdd} 177n {vdd}
+ 177.1n 0 182n 0 182.1n {vdd} 187n {vdd} 187.1n 0 192n 0
+ 192.1n {vdd} 197n {vdd} 197.1n 0 202n 0 202.1n {vdd} 207n {vdd}
+ 207.1n 0 212n 0 212.1n {vdd} 217n {vdd} 217.1n 0 222n 0
+ 222.1n {vdd} 227n {vdd} 227.1n 0 232n 0 232.1n {vdd} 237n {vdd}
+ 237.1n 0 242n 0 242.1n {vdd} 247n {vdd} 247.1n 0 252n 0
+ 252.1n {vdd} 257n {vdd} 257.1n 0 262n 0 262.1n {vdd} 267n {vdd}
+ 267.1n 0 272n 0 272.1n {vdd} 277n {vdd} 277.1n 0 282n 0
+ 282.1n {vdd} 287n {vdd} 287.1n 0 292n 0 292.1n {vdd} 297n {vdd}
+ 297.1n 0 302n 0 302.1n {vdd} 307n {vdd} 307.1n 0 312n 0
+ 312.1n {vdd} 317n {vdd} 317.1n 0 322n 0 322.1n {vdd} 327n {vdd}
+ 327.1n 0 332n 0 332.1n {vdd} 337n {vdd} 337.1n 0 342n 0
+ 342.1n {vdd} 347n {vdd} 347.1n 0 352n 0 352.1n {vdd} 357n {vdd}
+ 357.1n 0 362n 0 362.1n {vdd} 367n {vdd} 367.1n 0 372n 0
+ 372.1n {vdd} 377n {vdd} 377.1n 0 382n 0 382.1n {vdd} 387n {vdd}
+ 387.1n 0 392n 0 392.1n {vdd} 397n {vdd} 397.1n 0 402n 0
+ 402.1n {vdd} 407n {vdd} 407.1n 0 412n 0 412.1n {vdd} 417n {vdd}
+ 417.1n 0 422n 0 422.1n {vdd} 427n {vdd} 427.1n 0 432n 0
+ 432.1n {vdd} 437n {vdd} 437.1n 0 442n 0 442.1n {vdd} 447n {vdd}
+ 447.1n 0 452n 0 452.1n {vdd} 457n {vdd} 457.1n 0 462n 0
+ 462.1n {vdd} 467n {vdd} 467.1n 0 472n 0 472.1n {vdd} 477n {vdd}
+ 477.1n 0 482n 0 482.1n {vdd} 487n {vdd} 487.1n 0 492n 0
+ 492.1n {vdd} 497n {vdd} 497.1n 0 502n 0 502.1n {vdd} 507n {vdd}
+ 507.1n 0 512n 0 512.1n {vdd} 517n {vdd} 517.1n 0 522n 0
+ 522.1n {vdd} 527n {vdd} 527.1n 0 532n 0 532.1n {vdd} 537n {vdd}
+ 537.1n 0 542n 0 542.1n {vdd} 547n {vdd} 547.1n 0 552n 0
+ 552.1n {vdd} 557n {vdd} 557.1n 0 562n 0 562.1n {vdd} 567n {vdd}
+ 567.1n 0 572n 0 572.1n {vdd} 577n {vdd} 577.1n 0 582n 0
+ 582.1n {vdd} 587n {vdd} 587.1n 0 592n 0 592.1n {vdd} 597n {vdd}
+ 597.1n 0 602n 0 602.1n {vdd} 607n {vdd} 607.1n 0 612n 0
+ 612.1n {vdd} 617n {vdd} 617.1n 0 622n 0 622.1n {vdd} 627n {vdd}
+ 627.1n 0 632n 0 632.1n {vdd} 637n {vdd} 637.1n 0 642n 0
+ 642.1n {vdd} 647n {vdd} 647.1n 0 652n 0 652.1n {vdd} 657n {vdd}
+ 657.1n 0 662n 0 662.1n {vdd} 667n {vdd} 667.1n 0 672n 0
+ 672.1n {vdd} 677n {vdd} 677.1n 0 682n 0 682.1n {vdd} 687n {vdd}
+ 687.1n 0 692n 0 692.1n {vdd} 697n {vdd} 697.1n 0 702n 0
+ 702.1n {vdd} 707n {vdd} 707.1n 0 712n 0 712.1n {vdd} 717n {vdd}
+ 717.1n 0 802n 0 802.1n {vdd} 807n {vdd} 807.1n 0 812n 0
+ 812.1n {vdd} 817n {vdd} 817.1n 0 822n 0 822.1n {vdd} 827n {vdd}
+ 827.1n 0 832n 0 832.1n {vdd} 837n {vdd} 837.1n 0 842n 0
+ 842.1n {vdd} 847n {vdd} 847.1n 0 852n 0 852.1n {vdd} 857n {vdd}
+ 857.1n 0 862n 0 862.1n {vdd} 867n {vdd} 867.1n 0 872n 0
+ 872.1n {vdd} 877n {vdd} 877.1n 0 882n 0 882.1n {vdd} 887n {vdd}
+ 887.1n 0 892n 0 892.1n {vdd} 897n {vdd} 897.1n 0 902n 0
+ 902.1n {vdd} 907n {vdd} 907.1n 0 912n 0 912.1n {vdd} 917n {vdd}
+ 917.1n 0 922n 0 922.1n {vdd} 927n {vdd} 927.1n 0 932n 0
+ 932.1n {vdd} 937n {vdd} 937.1n 0 942n 0 942.1n {vdd} 947n {vdd}
+ 947.1n 0 952n 0 952.1n {vdd} 957n {vdd} 957.1n 0 962n 0
+ 962.1n {vdd} 967n {vdd} 967.1n 0 972n 0 972.1n {vdd} 977n {vdd}
+ 977.1n 0 982n 0 982.1n {vdd} 987n {vdd} 987.1n 0
+ )
rck clk_src clk 50

xdut vddc_dut 0 en ib vref_dut vff clk ramp1 ramp2 set1 set2 clk_ok ramp_gen

* comparator, latch and level shifter loads
cr1 ramp1 0 0.3p
cr2 ramp2 0 0.3p
cs1 set1 0 30f
cs2 set2 0 30f
cok clk_ok 0 40f

.control
save ramp1 ramp2 set1 set2 clk_ok clk vff vddc vmeas#branch vib#branch vrmeas#branch xdut.ao
tran 100p 990n
echo "simulation done"

* rail and logic threshold
meas tran vddm avg v(vddc) from=300n to=400n
let th = vddm / 2

* disabled state, before EN
meas tran idd_off avg vmeas#branch from=10n to=19n
meas tran ib_off avg vib#branch from=10n to=19n
meas tran iref_off avg vrmeas#branch from=10n to=19n
let off_current_na = (idd_off + ib_off) * 1e9
let vref_off_na = iref_off * 1e9
meas tran set1_off max v(set1) from=1n to=19n
meas tran set2_off max v(set2) from=1n to=19n
meas tran ramp_off max v(ramp1) from=1n to=19n
meas tran clk_ok_off max v(clk_ok) from=1n to=19n
let set_off_v = max(set1_off, set2_off)
let ramp_off_v = ramp_off
let clk_ok_off_v = clk_ok_off

* settled cycle before the VIN step, phase 1 from 382 ns and phase 2 from 387 ns
meas tran vffm avg v(vff) from=370n to=400n
meas tran valley1 min v(ramp1) from=382n to=391.5n
meas tran peak1 max v(ramp1) from=383.5n to=392.6n
meas tran valley2 min v(ramp2) from=387n to=396.5n
meas tran peak2 max v(ramp2) from=388.5n to=397.6n
let amp1 = peak1 - valley1
let amp2 = peak2 - valley2
let ratio1 = amp1 / vffm
let ratio2 = amp2 / vffm
let amplitude_ratio = ratio1
if abs(ratio2 - 1) > abs(ratio1 - 1)
  let amplitude_ratio = ratio2
end
let valley1_v = valley1
let valley2_v = valley2
let peak1_v = peak1
let peak2_v = peak2
let vff_v = vffm
let valley_diff_mv = (valley1 - valley2) * 1e3
let amplitude_diff_pct = 200 * (amp1 - amp2) / (amp1 + amp2)

* slopes between 20% and 80% of each ramp
let l1a = valley1 + 0.2 * amp1
let l1b = valley1 + 0.8 * amp1
let l2a = valley2 + 0.2 * amp2
let l2b = valley2 + 0.8 * amp2
meas tran t1a when v(ramp1)=l1a rise=1 td=382n
meas tran t1b when v(ramp1)=l1b rise=1 td=382n
meas tran t2a when v(ramp2)=l2a rise=1 td=387n
meas tran t2b when v(ramp2)=l2b rise=1 td=387n
let slope1 = 0.6 * amp1 / (t1b - t1a)
let slope2 = 0.6 * amp2 / (t2b - t2a)
let ramp_mismatch_pct = 200 * (slope1 - slope2) / (slope1 + slope2)
let slope_v_per_us = slope1 * 1e-6

* set pulses and skew
meas tran s1r when v(set1)=th rise=1 td=381n
meas tran s1f when v(set1)=th fall=1 td=381n
meas tran s2r when v(set2)=th rise=1 td=386n
meas tran s2f when v(set2)=th fall=1 td=386n
meas tran ckr when v(clk)=th rise=1 td=381n
let set_width_ns = (s1f - s1r) * 1e9
let set2_width_ns = (s2f - s2r) * 1e9
let skew_ps = (s2r - s1r - 5n) * 1e12
let set_delay_ps = (s1r - ckr) * 1e12

* supply, the bias input included
meas tran idd avg vmeas#branch from=300n to=400n
meas tran ibr avg vib#branch from=300n to=400n
let supply_ua = (idd + ibr) * 1e6
let ib_ua = ibr * 1e6
meas tran iref avg vrmeas#branch from=300n to=400n
let vref_ua = iref * 1e6

* settling after EN, cycle by cycle against the settled cycle
let k = 0
let last_bad = 20n
while k < 37
  let tk = 22.05n + 10n * k
  let ta = tk + 0.2n
  let tb = tk + 9.5n
  let tc = tk + 1.5n
  let td = tk + 10.6n
  meas tran vk min v(ramp1) from=$&ta to=$&tb
  meas tran pk max v(ramp1) from=$&tc to=$&td
  if abs(pk - vk - amp1) > 0.02 * amp1
    let last_bad = tk + 10n
  end
  if abs(vk - valley1) > 0.02 * amp1
    let last_bad = tk + 10n
  end
  let k = k + 1
end
let settle_en_ns = (last_bad - 20n) * 1e9

* settled cycle after the step to 3.6 V
meas tran vffs avg v(vff) from=680n to=710n
meas tran valley1s min v(ramp1) from=692n to=701.5n
meas tran peak1s max v(ramp1) from=693.5n to=702.6n
meas tran valley2s min v(ramp2) from=697n to=706.5n
meas tran peak2s max v(ramp2) from=698.5n to=707.6n
let amp1s = peak1s - valley1s
let amp2s = peak2s - valley2s
let ratio1s = amp1s / vffs
let ratio2s = amp2s / vffs
let amplitude_ratio_step = ratio1s
if abs(ratio2s - 1) > abs(ratio1s - 1)
  let amplitude_ratio_step = ratio2s
end
let peak_step_v = max(peak1s, peak2s)
let vff_step_v = vffs

* settling after the step at 555 ns
let k = 0
let last_bad = 555n
while k < 14
  let tk = 552.05n + 10n * k
  let ta = tk + 0.2n
  let tb = tk + 9.5n
  let tc = tk + 1.5n
  let td = tk + 10.6n
  meas tran vk min v(ramp1) from=$&ta to=$&tb
  meas tran pk max v(ramp1) from=$&tc to=$&td
  if abs(pk - vk - amp1s) > 0.02 * amp1s
    let last_bad = tk + 10n
  end
  if abs(vk - valley1s) > 0.02 * amp1s
    let last_bad = tk + 10n
  end
  let k = k + 1
end
let settle_step_ns = (last_bad - 555n) * 1e9

* missing-clock detector, last edge at 717.05 ns, first edge back at 802.05 ns
meas tran oke when v(clk_ok)=th rise=1 td=20n
let clk_ok_en_ns = (oke - 20n) * 1e9
meas tran okf when v(clk_ok)=th fall=1 td=700n
let clk_ok_drop_ns = (okf - 717.05n) * 1e9
meas tran okr when v(clk_ok)=th rise=1 td=802n
let clk_ok_return_cycles = (okr - 802.05n) / 10n

* integrator level for the converter deck's .ic
meas tran ao_v avg v(xdut.ao) from=300n to=400n
meas tran ao_step_v avg v(xdut.ao) from=680n to=710n

print valley1_v valley2_v peak1_v peak2_v vff_v amplitude_ratio ratio1 ratio2
print ramp_mismatch_pct amplitude_diff_pct valley_diff_mv slope_v_per_us
print set_width_ns set2_width_ns skew_ps set_delay_ps
print settle_en_ns settle_step_ns amplitude_ratio_step peak_step_v vff_step_v
print clk_ok_en_ns clk_ok_drop_ns clk_ok_return_cycles ao_v ao_step_v
print supply_ua ib_ua vref_ua off_current_na vref_off_na set_off_v ramp_off_v clk_ok_off_v
.endc
.end
