* Level shifters and supply detectors
.subckt level_shift VIN VDDC GND VREF BIAS_EN DRV_EN CLK_OK PWM1 PWM2 PH1 PH2 ENH VFF POWER_OK RUN

* input inverters in the VDDC domain
xi1p pwm1b PWM1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xi1n pwm1b PWM1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xi2p pwm2b PWM2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xi2n pwm2b PWM2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xibp biasb BIAS_EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xibn biasb BIAS_EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* phase 1 shifter
* The hv NMOS pull-downs see only 0.4 V of overdrive at ss from a 1.08 V input, so they are
* made 15 times stronger than the cross-coupled PMOS. A wider PMOS slows both edges at ss, a
* narrower one slows the rising edge through b1.
xa1n a1 PWM1 GND GND sg13_hv_nmos w=12u l=0.6u ng=4
xb1n b1 pwm1b GND GND sg13_hv_nmos w=12u l=0.6u ng=4
xa1p a1 b1 VIN VIN sg13_hv_pmos w=0.8u l=0.5u ng=1
xb1p b1 a1 VIN VIN sg13_hv_pmos w=0.8u l=0.5u ng=1
xc1p c1 b1 VIN VIN sg13_hv_pmos w=3u l=0.5u ng=1
* strong NMOS puts the trip high, so c1 starts to fall early as b1 rises
xc1n c1 b1 GND GND sg13_hv_nmos w=2.5u l=0.6u ng=1
* output inverter for the power stage's input and its wire
xd1p PH1 c1 VIN VIN sg13_hv_pmos w=12u l=0.5u ng=4
xd1n PH1 c1 GND GND sg13_hv_nmos w=6u l=0.6u ng=2

* phase 2 shifter, a copy of phase 1
xa2n a2 PWM2 GND GND sg13_hv_nmos w=12u l=0.6u ng=4
xb2n b2 pwm2b GND GND sg13_hv_nmos w=12u l=0.6u ng=4
xa2p a2 b2 VIN VIN sg13_hv_pmos w=0.8u l=0.5u ng=1
xb2p b2 a2 VIN VIN sg13_hv_pmos w=0.8u l=0.5u ng=1
xc2p c2 b2 VIN VIN sg13_hv_pmos w=3u l=0.5u ng=1
xc2n c2 b2 GND GND sg13_hv_nmos w=2.5u l=0.6u ng=1
xd2p PH2 c2 VIN VIN sg13_hv_pmos w=12u l=0.5u ng=4
xd2n PH2 c2 GND GND sg13_hv_nmos w=6u l=0.6u ng=2

* POWER_OK cause, uvok and CLK_OK
xok1p okx uvok VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xok2p okx CLK_OK VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xok1n okx uvok okm GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xok2n okm CLK_OK GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xok3p okr okx VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xok3n okr okx GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* POWER_OK hold timer, about 70 ns
* A cause of 5 ns or more lets okx empty the capacitor through xhn and restart the whole hold,
* so POWER_OK stays low for at least four clock cycles. A 2 ns VIN dip at the slow corners
* can empty it only part way and give a shorter low, which the sequencer still acts on. rppd is
* used because rhigh's spread would take the hold under 40 ns at ff_hot.
xhr okr hold GND rppd w=0.5u l=44u b=3
xhc hold GND cap_cmim w=26u l=26u
xhn hold okx GND GND sg13_lv_nmos w=2u l=0.13u ng=1
xhip holdb hold VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xhin holdb hold GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* POWER_OK, high once the cause is clear and the hold has run out
xpo1p pom okx VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xpo2p POWER_OK holdb pom VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xpo1n POWER_OK okx GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xpo2n POWER_OK holdb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* RUN, DRV_EN and POWER_OK
xrn1p runx POWER_OK VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xrn2p runx DRV_EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xrn1n runx POWER_OK runm GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn2n runm DRV_EN GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn3p RUN runx VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xrn3n RUN runx GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable shifter and VDDC-present detector
* RUN sits at VDDC when high, so the degenerated hv NMOS draws about (VDDC - 0.8 V) / 50 kohm.
* Twice that current into 190 kohm reaches the inverter threshold only while VDDC is above
* about 0.85 V. The shifter holds no state, and nothing flows from VIN while RUN is low.
xen1 ed RUN es GND sg13_hv_nmos w=2u l=0.6u ng=1
xens es GND GND rhigh w=1u l=34u b=0
xen2 ed ed VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
* mirror output of two units, ratio 2
xen3 ex ed VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
xen3b ex ed VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
xenr ex GND GND rhigh w=1u l=65u b=1
* clear the mirror output at once when RUN falls
xen6 ex runx GND GND sg13_hv_nmos w=1u l=0.6u ng=1
* strong NMOS keeps the trip low, so it moves little with VIN
xen4p ey ex VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
xen4n ey ex GND GND sg13_hv_nmos w=2u l=0.6u ng=1
* output inverter for the power stage's enable inputs, 0.16 pF
xen5p ENH ey VIN VIN sg13_hv_pmos w=4u l=0.5u ng=2
xen5n ENH ey GND GND sg13_hv_nmos w=2u l=0.6u ng=1

* BIAS_EN shifter for the divider switch
* Wide NMOS against long PMOS, so the pair flips at once from a 1.08 V input.
xga gan BIAS_EN GND GND sg13_hv_nmos w=4u l=0.6u ng=2
xgb gbn biasb GND GND sg13_hv_nmos w=4u l=0.6u ng=2
xgap gan gbn VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
xgbp gbn gan VIN VIN sg13_hv_pmos w=0.5u l=1u ng=1
* The pair holds no level of its own once VDDC has gone: with BIAS_EN and biasb both at 0 V, gan
* would float low and keep the divider on (10.4 uA from 3.6 V at tt). This long PMOS pulls gan to
* VIN then, about 1.2 uA (1.1 to 1.4 uA over the corners) that xga sinks while enabled; without
* VDDC the current from VIN falls to 0.3 to 1.3 nA here.
xgpu gan GND VIN VIN sg13_hv_pmos w=0.3u l=30u ng=1

* VIN divider, 20 units of 15.7 kohm
* VFF is the tap at 3/20 (0.15 x VIN, 40 kohm Thevenin) and the undervoltage sense the tap at 4/20.
* The switch sits at the top, so the taps fall to ground and the lv inputs stay safe while disabled.
xdsw dtop gan VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
xdv1 dtop dv1 GND rhigh w=1u l=11.5u b=0
xdv2 dv1 dv2 GND rhigh w=1u l=11.5u b=0
xdv3 dv2 dv3 GND rhigh w=1u l=11.5u b=0
xdv4 dv3 dv4 GND rhigh w=1u l=11.5u b=0
xdv5 dv4 dv5 GND rhigh w=1u l=11.5u b=0
xdv6 dv5 dv6 GND rhigh w=1u l=11.5u b=0
xdv7 dv6 dv7 GND rhigh w=1u l=11.5u b=0
xdv8 dv7 dv8 GND rhigh w=1u l=11.5u b=0
xdv9 dv8 dv9 GND rhigh w=1u l=11.5u b=0
xdv10 dv9 dv10 GND rhigh w=1u l=11.5u b=0
xdv11 dv10 dv11 GND rhigh w=1u l=11.5u b=0
xdv12 dv11 dv12 GND rhigh w=1u l=11.5u b=0
xdv13 dv12 dv13 GND rhigh w=1u l=11.5u b=0
xdv14 dv13 dv14 GND rhigh w=1u l=11.5u b=0
xdv15 dv14 dv15 GND rhigh w=1u l=11.5u b=0
xdv16 dv15 uvs GND rhigh w=1u l=11.5u b=0
xdv17 uvs VFF GND rhigh w=1u l=11.5u b=0
xdv18 VFF dv18 GND rhigh w=1u l=11.5u b=0
xdv19 dv18 dv19 GND rhigh w=1u l=11.5u b=0
xdv20 dv19 GND GND rhigh w=1u l=11.5u b=0
* couple a fast dip slightly more strongly than the resistors divide it (0.23 against 0.20),
* so a dip of a few ns reaches the comparator in full
xdct dtop uvs cap_cmim w=11.5u l=11.5u
xdcb uvs GND cap_cmim w=19u l=19u

* undervoltage reference from VREF, 15 units of 33 kohm
* The tap is 13/15 x VREF while VIN is bad and 9/11 x VREF while it is good, so VIN trips at
* 2.77 V rising and 2.62 V falling. The falling threshold sits 120 mV above the 2.5 V dip to
* leave the comparator some overdrive. Its 360 to 490 kohm keeps the load on VREF under 2.5 uA.
xrf1 VREF rf1 GND rhigh w=1u l=24u b=0
xrf2 rf1 uvr GND rhigh w=1u l=24u b=0
xrf3 uvr rf3 GND rhigh w=1u l=24u b=0
xrf4 rf3 rf4 GND rhigh w=1u l=24u b=0
xrf5 rf4 rf5 GND rhigh w=1u l=24u b=0
xrf6 rf5 rf6 GND rhigh w=1u l=24u b=0
xrf7 rf6 rf7 GND rhigh w=1u l=24u b=0
xrf8 rf7 rf8 GND rhigh w=1u l=24u b=0
xrf9 rf8 rf9 GND rhigh w=1u l=24u b=0
xrf10 rf9 rf10 GND rhigh w=1u l=24u b=0
xrf11 rf10 rfh GND rhigh w=1u l=24u b=0
xrf12 rfh rf12 GND rhigh w=1u l=24u b=0
xrf13 rf12 rf13 GND rhigh w=1u l=24u b=0
xrf14 rf13 rf14 GND rhigh w=1u l=24u b=0
xrf15 rf14 rfb GND rhigh w=1u l=24u b=0
* foot switch, so nothing flows from VREF while disabled
* The ladder then floats at VREF, so after enable the reference settles from above and the
* detector always starts from bad.
xrfen rfb BIAS_EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1
* A dip pulls the pair's common source down, and its gate capacitance kicks the tap with it.
* 0.6 pF holds that kick to a few mV.
xrfc uvr GND cap_cmim w=20u l=20u
* short the four hysteresis units while VIN is good
xrfs rfh uvok rfb GND sg13_lv_nmos w=2u l=0.13u ng=1

* undervoltage comparator
* The inputs sit near 0.5 V, so the pair is long (threshold 0.26 V at ss_cold against 0.34 V at
* 0.3 um) and leaves about 0.15 V across the tail. The 8 kohm tail runs it at 20 to 60 uA.
xuc1 uc1 uvs ut GND sg13_lv_nmos w=4u l=1u ng=1
xuc2 uc2 uvr ut GND sg13_lv_nmos w=4u l=1u ng=1
xuc3 uc1 uc1 VDDC VDDC sg13_lv_pmos w=2u l=0.3u ng=1
xuc4 uc2 uc1 VDDC VDDC sg13_lv_pmos w=2u l=0.3u ng=1
xutr ut utb GND rppd w=1u l=30u b=0
xuten utb BIAS_EN GND GND sg13_lv_nmos w=4u l=0.13u ng=1
* hold the output low while disabled
xucd uc2 biasb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xuv1p uvbad uc2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xuv1n uvbad uc2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xuv2p uvok uvbad VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xuv2n uvok uvbad GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
cw1 PH1 GND 20f
cw2 PH2 GND 20f
cw3 VFF GND 30f
.ends level_shift
