norphase start-up through the sequencer into 8 ohm

.param target = 60
.include benches/supplies.inc

* bench controls: reset released at 5 ns, enable at 20 ns, target code 60 (111100)
vrst rstsrc 0 pwl(0 0 5n 0 5.1n {vdd})
ven ensrc 0 pwl(0 0 20n 0 20.1n {vdd})
vone one 0 {vdd}
vzero zero 0 0

* sequencer in Icarus through d_cosim, one input and one output vector, most significant bit first
aadc [clk rstsrc ensrc power_ok one one one one zero zero] [d_clk d_rst d_en d_ok d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p
aseq [d_clk d_rst d_en d_ok d_t5 d_t4 d_t3 d_t2 d_t1 d_t0] [d_bias d_drv d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_ready] sequencer_model
.model sequencer_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer_cosim.vvp"]
adac [d_bias d_drv d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] [bias_s drv_s b5s b4s b3s b2s b1s b0s] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* sequencer outputs to the macro pins
rbias bias_s bias_en 1k
rdrv drv_s drv_en 1k
rb5 b5s b5 1k
rb4 b4s b4 1k
rb3 b3s b3 1k
rb2 b2s b2 1k
rb1 b1s b1 1k
rb0 b0s b0 1k

xdut vin vddc 0 sw1 sw2 vout vref clk bias_en drv_en b5 b4 b3 b2 b1 b0 power_ok norphase

* coupled pair, output capacitor, switch-node pads and the 8 ohm load
xpair sw1 sw2 vout 0 coupled_pair
xpads vin sw1 sw2 0 switch_pads
rload vout 0 8

* target level for the post script
vp_target p_target 0 {target}

.control
save v(vout) v(ensrc) v(p_target) l.xpair.l1#branch l.xpair.l2#branch
tran 0.2n 2.2u
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vout) v(ensrc) v(p_target) l.xpair.l1#branch l.xpair.l2#branch
.endc
.end
