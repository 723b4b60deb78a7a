* Level shifters and supply detectors
.subckt level_shift VIN VDDC GND BIAS_EN DRV_EN CLK_OK PWM1 PWM2 PH1 PH2 ENH VFF POWER_OK RUN

* input inverters in the VDDC domain
xi1p pwm1b PWM1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xi1n pwm1b PWM1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xi2p pwm2b PWM2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xi2n pwm2b PWM2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xibp biasb BIAS_EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xibn biasb BIAS_EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* phase 1 shifter
* Strong hv NMOS pull-downs against weak cross-coupled PMOS keep the delay near 0.5 ns at 1.08 V drive.
xa1n a1 PWM1 GND GND sg13_hv_nmos w=6u l=0.6u ng=2
xb1n b1 pwm1b GND GND sg13_hv_nmos w=6u l=0.6u ng=2
xa1p a1 b1 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
xb1p b1 a1 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
xc1p c1 b1 VIN VIN sg13_hv_pmos w=3u l=0.5u ng=1
xc1n c1 b1 GND GND sg13_hv_nmos w=1.5u l=0.6u ng=1
* output inverter for the power stage's input and its wire
xd1p PH1 c1 VIN VIN sg13_hv_pmos w=12u l=0.5u ng=4
xd1n PH1 c1 GND GND sg13_hv_nmos w=6u l=0.6u ng=2

* phase 2 shifter, a copy of phase 1
xa2n a2 PWM2 GND GND sg13_hv_nmos w=6u l=0.6u ng=2
xb2n b2 pwm2b GND GND sg13_hv_nmos w=6u l=0.6u ng=2
xa2p a2 b2 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
xb2p b2 a2 VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
xc2p c2 b2 VIN VIN sg13_hv_pmos w=3u l=0.5u ng=1
xc2n c2 b2 GND GND sg13_hv_nmos w=1.5u l=0.6u ng=1
xd2p PH2 c2 VIN VIN sg13_hv_pmos w=12u l=0.5u ng=4
xd2n PH2 c2 GND GND sg13_hv_nmos w=6u l=0.6u ng=2

* RUN and POWER_OK in the VDDC domain
xok1p okx uvok VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xok2p okx CLK_OK VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xok1n okx uvok okm GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xok2n okm CLK_OK GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xok3p POWER_OK okx VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xok3n POWER_OK okx GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn1p runx POWER_OK VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xrn2p runx DRV_EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xrn1n runx POWER_OK runm GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn2n runm DRV_EN GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xrn3p RUN runx VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xrn3n RUN runx GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* enable shifter and VDDC-present detector
* RUN sits at VDDC when high, so the source-degenerated hv NMOS passes about (VDDC - Vth) / 100 kohm.
* The mirror copies it into 600 kohm, which reaches the inverter threshold only while VDDC is
* above about 0.9 V. The shifter holds no state, and nothing flows from VIN while RUN is low.
xen1 ed RUN es GND sg13_hv_nmos w=2u l=0.6u ng=1
xens es GND GND rhigh w=1u l=72u b=4
xen2 ed ed VIN VIN sg13_hv_pmos w=1u l=1u ng=1
xen3 ex ed VIN VIN sg13_hv_pmos w=1u l=1u ng=1
xenr ex GND GND rhigh w=1u l=440u b=20
xen4p ey ex VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1
xen4n ey ex GND GND sg13_hv_nmos w=2u l=0.6u ng=1
xen5p ENH ey VIN VIN sg13_hv_pmos w=2u l=0.5u ng=1
xen5n ENH ey GND GND sg13_hv_nmos w=1u l=0.6u ng=1

* BIAS_EN shifter for the divider switch
xga gan BIAS_EN GND GND sg13_hv_nmos w=1u l=0.6u ng=1
xgb gbn biasb GND GND sg13_hv_nmos w=1u l=0.6u ng=1
xgap gan gbn VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1
xgbp gbn gan VIN VIN sg13_hv_pmos w=0.5u l=0.5u ng=1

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

* undervoltage reference, 0.45 x VDDC rising and 0.43 x VDDC falling
* The trip sits at 2.25 x VDDC (2.7 V at 1.2 V) and tracks VDDC, 2.43 to 2.97 V over its range.
xrf1 VDDC rf1 GND rhigh w=1u l=11.5u b=0
xrf2 rf1 rf2 GND rhigh w=1u l=11.5u b=0
xrf3 rf2 rf3 GND rhigh w=1u l=11.5u b=0
xrf4 rf3 rf4 GND rhigh w=1u l=11.5u b=0
xrf5 rf4 rf5 GND rhigh w=1u l=11.5u b=0
xrf6 rf5 rf6 GND rhigh w=1u l=11.5u b=0
xrf7 rf6 rf7 GND rhigh w=1u l=11.5u b=0
xrf8 rf7 rf8 GND rhigh w=1u l=11.5u b=0
xrf9 rf8 rf9 GND rhigh w=1u l=11.5u b=0
xrf10 rf9 rf10 GND rhigh w=1u l=11.5u b=0
xrf11 rf10 rf11 GND rhigh w=1u l=11.5u b=0
xrfh rf11 uvr GND rhigh w=1u l=11.5u b=0
xrf12 uvr rf12 GND rhigh w=1u l=11.5u b=0
xrf13 rf12 rf13 GND rhigh w=1u l=11.5u b=0
xrf14 rf13 rf14 GND rhigh w=1u l=11.5u b=0
xrf15 rf14 rf15 GND rhigh w=1u l=11.5u b=0
xrf16 rf15 rf16 GND rhigh w=1u l=11.5u b=0
xrf17 rf16 rf17 GND rhigh w=1u l=11.5u b=0
xrf18 rf17 rf18 GND rhigh w=1u l=11.5u b=0
xrf19 rf18 rf19 GND rhigh w=1u l=11.5u b=0
xrf20 rf19 rfb GND rhigh w=1u l=11.5u b=0
xrfen rfb BIAS_EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1
* short the hysteresis unit while VIN is low
xrfs rf11 uvbad uvr GND sg13_lv_nmos w=1u l=0.13u ng=1

* undervoltage comparator, a few uA from a resistor tail
xuc1 uc1 uvs ut GND sg13_lv_nmos w=4u l=1u ng=1
xuc2 uc2 uvr ut GND sg13_lv_nmos w=4u l=1u ng=1
xuc3 uc1 uc1 VDDC VDDC sg13_lv_pmos w=1u l=1u ng=1
xuc4 uc2 uc1 VDDC VDDC sg13_lv_pmos w=1u l=1u ng=1
xutr ut utb GND rhigh w=1u l=50u b=2
xuten utb BIAS_EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1
* hold the output low while disabled
xucd uc2 biasb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xuv1p uvbad uc2 VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xuv1n uvbad uc2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xuv2p uvok uvbad VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xuv2n uvok uvbad GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* wire loads
cw1 PH1 GND 20f
cw2 PH2 GND 20f
cw3 VFF GND 30f
.ends level_shift
