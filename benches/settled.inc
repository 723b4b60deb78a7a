* Settled states for the closed-loop starts
* Written by benches/post/settled.tcl (make settled) from 1 us runs of benches/settle.sp at code 60,
* 150 mA and the input that make settled gives; rerun it whenever a cell changes. Do not edit by hand.
.param vin_tt = 3.3000 comp_tt = 0.5088 y_tt = 0.6399 integrator_tt = 0.4706 filtered_mean_tt = 0.5341 valley_tt = 0.2808 shunt_gate_tt = 0.2800
.param vin_ss_cold = 3.3000 comp_ss_cold = 0.5149 y_ss_cold = 0.4990 integrator_ss_cold = 0.5526 filtered_mean_ss_cold = 0.5245 valley_ss_cold = 0.2669 shunt_gate_ss_cold = 0.3416
.param vin_ss_hot = 3.3000 comp_ss_hot = 0.5263 y_ss_hot = 0.4920 integrator_ss_hot = 0.5328 filtered_mean_ss_hot = 0.5235 valley_ss_hot = 0.2554 shunt_gate_ss_hot = 0.2951
.param vin_ff_hot = 3.3000 comp_ff_hot = 0.5378 y_ff_hot = 0.7838 integrator_ff_hot = 0.4178 filtered_mean_ff_hot = 0.5698 valley_ff_hot = 0.2734 shunt_gate_ff_hot = 0.2118
