* Supply and clock faults while regulating

.param code = {fault == 2 ? 0 : 60}
.param iload_ma = {fault == 2 ? 0 : 150}
.include cells/norphase.spice
.include benches/network.inc

* Faults at 150 mA into 8 ohm, picked by the including deck's fault
* 1: VDDC falls to 0 in 1 us from 100 ns while regulating, with the sequencer's pins falling with it
* 2: VIN arrives 2 us after VDDC, the sequencer running from reset
* 3: VIN dips to 2.5 V for 300 ns at 150 ns while regulating
* 4: VIN dips to 2.5 V for 3 ns at 150 ns while regulating, shorter than a clock period
* 5: CLK stops low for 1 us at 150 ns while regulating, then returns
.param t_fault = {fault == 2 ? 2u : (fault == 1 ? 100n : 150n)}
.param vin_low = {fault == 2 ? 0 : (fault == 1 || fault == 5 ? vin : 2.5)}
.param edge = {fault == 2 ? 100n : (fault == 4 ? 1n : 10n)}
.param hold = {fault == 4 ? 3n : 300n}
.param t_stop = {fault == 1 ? 1.3u : (fault == 2 ? 2.6u : (fault == 3 ? 0.9u : (fault == 4 ? 0.55u : 1.4u)))}
* The print step is fine, but the largest step is 1 ns, so that a stopped clock, a late input or
* a dead rail is crossed in coarse steps and the switching edges are still held by the
* truncation error. A 20 ps cap spent most of the clock-loss run on its idle microsecond.
.param step = {fault == 2 ? 50p : 20p}

* The regulating faults start from the closed loop's state at code 60 and hand the pins to the
* sequencer at 100 ns. Until then the sequencer runs on a 2 GHz bench clock from reset to its
* target, so it holds code 60 and ready when it takes over. Fault 2 runs it from reset on CLK.
.param t_handover = {fault == 2 ? 0 : 100n}

* input, controller rail, reference and clock
vvin vinsrc 0 pwl(0 {fault == 2 ? 0 : vin} {t_fault - 1n} {fault == 2 ? 0 : vin} {t_fault} {fault == 2 ? 0 : vin}
+ {t_fault + edge} {vin_low} {t_fault + edge + hold} {vin_low} {t_fault + 2 * edge + hold} {vin})
xvin vinsrc vin 0 vin_network
vvdd vddsrc 0 pwl(0 {vdd} {t_fault} {vdd} {fault == 1 ? t_fault + 1u : t_fault + 1n} {fault == 1 ? 0 : vdd})
xvdd vddsrc vddc 0 vddc_network
vref vrefsrc 0 0.64
rref vrefsrc vref 10
vclk clkrun 0 pulse({vdd} 0 0.2n 100p 100p 4.9n 10n)
bclk clksrc 0 v = {fault == 5} && time > {t_fault} && time < {t_fault + 1u} ? 0 : v(clkrun)
rclk clksrc clk 50
* The 2 GHz bench clock stops after its 200 pulses before the handover: a pulse source that ran on
* would set a breakpoint every 0.125 ns and hold the time step near 20 ps through the whole run.
.param fast_pulses = {max(1, floor(t_handover * 2e9 + 0.5))}
vfast fast 0 pulse({vdd} 0 0.1n 50p 50p 0.2n 0.5n {fast_pulses})

* sequencer in Icarus through d_cosim, target code 60 (111100)
vrst rstsrc 0 pwl(0 0 2n 0 2.1n {vdd})
vone one 0 {vdd}
vzero zero 0 0
bseqclk seqclk 0 v = time < {t_handover} ? v(fast) : v(clk)
bseqok seqok 0 v = time < {t_handover} ? {vdd} : v(power_ok)
aadc [seqclk rstsrc one seqok one one one one zero zero] [d_clk d_rst d_en d_ok d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
aseq [d_clk d_rst d_en d_ok d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [d_bias d_drv d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]
adac [d_bias d_drv d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] [s_bias s_drv s_b5 s_b4 s_b3 s_b2 s_b1 s_b0 s_ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* pins: held at the code before the handover, from the sequencer after it, and from the dying
* rail under fault 1, where the sequencer's logic loses its supply with the controller
.param rail = {fault == 1 ? 1 : 0}
bbias biassrc 0 v = {rail} ? v(vddc) : (time < {t_handover} ? {vdd} : v(s_bias))
bdrv drvsrc 0 v = {rail} ? v(vddc) : (time < {t_handover} ? {vdd} : v(s_drv))
bb5 b5s 0 v = {rail} ? v(vddc) : (time < {t_handover} ? {vdd} : v(s_b5))
bb4 b4s 0 v = {rail} ? v(vddc) : (time < {t_handover} ? {vdd} : v(s_b4))
bb3 b3s 0 v = {rail} ? v(vddc) : (time < {t_handover} ? {vdd} : v(s_b3))
bb2 b2s 0 v = {rail} ? v(vddc) : (time < {t_handover} ? {vdd} : v(s_b2))
bb1 b1s 0 v = {rail} ? 0 : (time < {t_handover} ? 0 : v(s_b1))
bb0 b0s 0 v = {rail} ? 0 : (time < {t_handover} ? 0 : v(s_b0))
rbias biassrc bias_en 1k
rdrv drvsrc drv_en 1k
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k

* macro, coupled pair and the 8 ohm load, from the closed loop's state for the code
.include benches/closed_loop.inc
vsense vout sense 0
rload vout 0 8

* code on the pins as a target voltage
bcode target 0 v = 0.02 * (32 * (v(b5) > {vdd / 2}) + 16 * (v(b4) > {vdd / 2}) + 8 * (v(b3) > {vdd / 2})
+ + 4 * (v(b2) > {vdd / 2}) + 2 * (v(b1) > {vdd / 2}) + (v(b0) > {vdd / 2}))

* times for the control block
vp_fault p_fault 0 {fault}
vp_start p_start 0 {t_fault}
vp_stop p_stop 0 {t_stop}
vp_step p_step 0 {step}
vp_half p_half 0 {vdd / 2}

.control
* start from the settled state of this corner, hot or not
* read the .temp card, because an instance's temp is -273.15 until the first analysis
let hot = $temp gt 50
alterparam hot = $&hot
reset
let fault = @vp_fault[dc]
let t_start = @vp_start[dc]
let t_stop = @vp_stop[dc]
let step = @vp_step[dc]
let t_last = t_stop - 100n
let half = @vp_half[dc]
save v(vout) v(drv_en) v(power_ok) v(target) i(vvin) l.xpair.l1#branch l.xpair.l2#branch
tran $&step $&t_stop 0 1n

* POWER_OK at the end, so a run whose drivers never come back shows why
meas tran power_ok_end avg v(power_ok) from=$&t_last to=$&t_stop
let power_ok_end_v = power_ok_end
print power_ok_end_v

* output peak against 1.2 V from the fault on
meas tran vout_peak max v(vout) from=$&t_start to=$&t_stop
let peak_pct = 100 * (vout_peak - 1.2) / 1.2
print peak_pct

* switches and input current once VDDC has gone
if fault eq 1
  meas tran vin_mean avg i(vvin) from=$&t_last to=$&t_stop
  let vin_off_ua = -vin_mean * 1e6
  let phase = abs(l.xpair.l1#branch) + abs(l.xpair.l2#branch)
  meas tran phase_max max phase from=$&t_last to=$&t_stop
  let phase_off_ma = phase_max * 1000
  print vin_off_ua phase_off_ma
end

* code on the pins when the drivers come back
if fault gt 1
  meas tran t_restart when v(drv_en)=$&half rise=1 from=$&t_start
  meas tran target_restart find v(target) at=t_restart
  let restart_code = target_restart / 0.02
  let restart_ns = (t_restart - t_start) * 1e9
  print restart_code restart_ns
end
.endc
.end
