* norphase top level
.subckt norphase VIN VDDC GND SW1 SW2 VOUT VREF CLK BIAS_EN DRV_EN B5 B4 B3 B2 B1 B0 POWER_OK

* bias and reference
xbias VDDC GND BIAS_EN ib_ea ib_cmp1 ib_cmp2 ib_ramp bias
xdac VDDC GND VREF B5 B4 B3 B2 B1 B0 ref ref_dac

* voltage loop
xea VDDC GND BIAS_EN run ib_ea VOUT ref comp error_amp
xramp VDDC GND BIAS_EN ib_ramp VREF vff CLK ramp1 ramp2 set1 set2 clk_ok ramp_gen
xcmp1 VDDC GND BIAS_EN ib_cmp1 ramp1 comp set1 pwm1 pwm_comparator
xcmp2 VDDC GND BIAS_EN ib_cmp2 ramp2 comp set2 pwm2 pwm_comparator

* VIN domain
xls VIN VDDC GND VREF BIAS_EN DRV_EN clk_ok pwm1 pwm2 ph1 ph2 enh vff POWER_OK run level_shift
xps vin_stage gnd_stage ph1 ph2 enh sw1_stage sw2_stage power_stage

* power path of the drawn stage
* The extraction holds capacitance only, so the stage's metal from its pins to its switches is
* carried here, counted by hand from layout/power_stage.tcl: pin to high-side source, low-side
* source to pin, and the low side's drain to its node pin, which is the larger of the two drains.
rpvin VIN vin_stage 0.063
rpgnd gnd_stage GND 0.087
rpsw1 sw1_stage SW1 0.092
rpsw2 sw2_stage SW2 0.092

* wire loads between the blocks
cwcomp comp GND 40f
cwref ref GND 20f
cwr1 ramp1 GND 30f
cwr2 ramp2 GND 30f
cws1 set1 GND 20f
cws2 set2 GND 20f
cwp1 pwm1 GND 30f
cwp2 pwm2 GND 30f
cwph1 ph1 GND 60f
cwph2 ph2 GND 60f
cwenh enh GND 60f
cwvff vff GND 30f
cwib1 ib_ea GND 20f
cwib2 ib_cmp1 GND 20f
cwib3 ib_cmp2 GND 20f
cwib4 ib_ramp GND 20f
.ends norphase
