* Ramp generator with set pulses and missing-clock detector
.subckt ramp_gen VDDC GND EN IB VFF CLK RAMP1 RAMP2 SET1 SET2 CLK_OK

* enable inversion
XMen1n enb EN GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; enable fans out to pull-downs only
XMen1p enb EN VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1

* bias input and mirrors
XMib IB IB GND GND sg13_lv_nmos w=2u l=2u ng=1 ; 10 uA diode, long L for mirror matching
XMta1 ta_s1 IB GND GND sg13_lv_nmos w=0.4u l=2u ng=1 ; 2 uA tail, amplitude amplifier left
XMta2 ta_s2 IB GND GND sg13_lv_nmos w=0.4u l=2u ng=1 ; 2 uA tail, amplitude amplifier right
XMtf tf_s IB GND GND sg13_lv_nmos w=0.4u l=2u ng=1 ; 2 uA tail, VFF buffer
XMfsk vffb IB GND GND sg13_lv_nmos w=1.4u l=2u ng=1 ; 7 uA sink under the VFF follower
XMpbn pbias IB GND GND sg13_lv_nmos w=0.5u l=2u ng=1 ; 2.5 uA into the PMOS bias diode
XMpbd pbias pbias VDDC VDDC sg13_lv_pmos w=1u l=2u ng=1 ; PMOS bias diode
XMpbx pbias EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parks the PMOS bias off while disabled
XMir1 vref pbias VDDC VDDC sg13_lv_pmos w=2u l=2u ng=1 ; 5 uA into the valley reference resistor
XMir2 vpeak pbias VDDC VDDC sg13_lv_pmos w=2u l=2u ng=1 ; 5 uA into the peak level-shift resistor, matched to xmir1
XMtv tv_s pbias VDDC VDDC sg13_lv_pmos w=0.8u l=2u ng=1 ; 2 uA tail, valley amplifier
XMmc miss_c pbias VDDC VDDC sg13_lv_pmos w=0.2u l=2u ng=1 ; about 0.5 uA, missing-clock timer

* valley and peak references
XRref vref GND GND rppd w=0.5u l=116.497u ; I x R sets the 0.30 V valley, rppd for its low TC
XRlvl vpeak vffb GND rppd w=0.5u l=116.497u ; matched to xrref, so VPEAK - VFFB equals VREF
XCvref vref GND cap_cmim w=11.547u l=11.547u ; filters the reference
XCvpk vpeak GND cap_cmim w=11.547u l=11.547u ; filters the peak level

* VFF follower
XMfi1 fo_d VFF tf_s GND sg13_lv_nmos w=2u l=1u ng=1 ; long NMOS input at 0.45 to 0.54 V
XMfi2 fg vffb tf_s GND sg13_lv_nmos w=2u l=1u ng=1 ; matched to xmfi1
XMfl1 fo_d fo_d VDDC VDDC sg13_lv_pmos w=1u l=1u ng=1 ; mirror load
XMfl2 fg fo_d VDDC VDDC sg13_lv_pmos w=1u l=1u ng=1 ; mirror load
XMffo VDDC fg vffb GND sg13_lv_nmos w=2u l=1u ng=1 ; source follower sources what the sink and the level shift need
XCfcc fg GND cap_cmim w=11.547u l=11.547u ; dominant pole of the follower loop
XMfpd fg enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds the follower off while disabled

* valley regulator
XMvi1 vo_d VALLEY tv_s VDDC sg13_lv_pmos w=2u l=1u ng=1 ; PMOS input at 0.30 V
XMvi2 vsh vref tv_s VDDC sg13_lv_pmos w=2u l=1u ng=1 ; matched to xmvi1
XMvl1 vo_d vo_d GND GND sg13_lv_nmos w=1u l=2u ng=1 ; mirror load
XMvl2 vsh vo_d GND GND sg13_lv_nmos w=1u l=2u ng=1 ; mirror load
XMvsh0 VALLEY vsh GND GND sg13_lv_nmos w=2u l=0.5u ng=1 ; shunt sinks both ramps' charge, 20 uA mean
XMvsh1 VALLEY vsh GND GND sg13_lv_nmos w=2u l=0.5u ng=1
XMvsh2 VALLEY vsh GND GND sg13_lv_nmos w=2u l=0.5u ng=1
XMvsh3 VALLEY vsh GND GND sg13_lv_nmos w=2u l=0.5u ng=1
XRvz vsh vsh_z GND rhigh w=0.5u l=10.147u ; compensation zero
XCvcc vsh_z GND cap_cmim w=18.257u l=18.257u ; compensation
XMvpd vsh enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 ; holds the shunt off while disabled
XCvdec0 VALLEY GND cap_cmim w=25.820u l=25.820u ; takes each reset's charge, about 80 fC
XCvdec1 VALLEY GND cap_cmim w=25.820u l=25.820u
XCvdec2 VALLEY GND cap_cmim w=25.820u l=25.820u
XCvdec3 VALLEY GND cap_cmim w=25.820u l=25.820u

* amplitude loop
XMai1 ao_d vpeak ta_s1 GND sg13_lv_nmos w=2u l=1u ng=1 ; compares the held peak with VPEAK
XMai2 vctrl hold ta_s2 GND sg13_lv_nmos w=2u l=1u ng=1 ; matched to xmai1
XRadeg ta_s1 ta_s2 GND rhigh w=0.5u l=33.824u ; degeneration widens the linear range, so the loop slews less at start-up
XMal1 ao_d ao_d VDDC VDDC sg13_lv_pmos w=1u l=1u ng=1 ; mirror load
XMal2 vctrl ao_d VDDC VDDC sg13_lv_pmos w=1u l=1u ng=1 ; mirror load
XCacl vctrl GND cap_cmim w=16.330u l=16.330u ; loop integrator, sets about 5 MHz crossover
XMapd vctrl enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; starts the loop from zero current
XChold hold GND cap_cmim w=3.651u l=3.651u ; holds the mean peak of both ramps
XMhpd hold enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 ; clears the held peak while disabled
XMvi pg vctrl vi_s GND sg13_lv_nmos w=2u l=1u ng=1 ; voltage-to-current converter
XRvi vi_s GND GND rhigh w=0.5u l=13.529u ; sets the current per volt of VCTRL
XMpgd pg pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; master of the ramp current mirror
XMpgx pg EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1 ; parks the ramp mirror off while disabled
CWpg pg GND 10f
CWvctrl vctrl GND 5f

* clock input and phase splitter
XMcinna cb CLK cin_x GND sg13_lv_nmos w=1u l=0.13u ng=1 ; gates the clock with EN
XMcinnb cin_x EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMcinpa cb CLK VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMcinpb cb EN VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMspn p0 cb GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ; true phase
XMspp p0 cb VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMsnn cb VDDC n0 GND sg13_lv_nmos w=1u l=0.13u ng=1 ; always-on pass gate matches the true phase's inverter delay
XMsnp cb GND n0 VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMxpn n0 p0 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1 ; weak cross-coupling aligns the two phases
XMxpp n0 p0 VDDC VDDC sg13_lv_pmos w=0.4u l=0.13u ng=1
XMxnn p0 n0 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMxnp p0 n0 VDDC VDDC sg13_lv_pmos w=0.4u l=0.13u ng=1
XMpb1n p1 p0 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMpb1p p1 p0 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMpb2n P p1 GND GND sg13_lv_nmos w=2u l=0.13u ng=1 ; drives phase 2 and the sampler of ramp 1
XMpb2p P p1 VDDC VDDC sg13_lv_pmos w=4u l=0.13u ng=1
XMnb1n n1 n0 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMnb1p n1 n0 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMnb2n N n1 GND GND sg13_lv_nmos w=2u l=0.13u ng=1 ; drives phase 1 and the sampler of ramp 2
XMnb2p N n1 VDDC VDDC sg13_lv_pmos w=4u l=0.13u ng=1
XMck1n ckr cb GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ; clock for the start-up counter
XMck1p ckr cb VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMck2n ckrb ckr GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMck2p ckrb ckr VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
CWP P GND 8f
CWN N GND 8f

* phase 1 set timer
XMts1 ts1_d pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; copies the ramp current, so the width follows the regulated I/C
XMtt1 ts1_d pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; second copy, two units in all
XMtw1 t1 N ts1_d VDDC sg13_lv_pmos w=1u l=0.13u ng=1 ; starts the timer at the edge
XMtr1 t1 N GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ; clears the timer in the other half period
XMte1 t1 enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeps the timer defined while disabled
XCt1 t1 GND cap_cmim w=3.162u l=3.162u ; sets the 1 ns width with the 2x ramp current
XMdd1n db1 t1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; mid-rail threshold ends the pulse
XMdd1p db1 t1 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMde1n d1 db1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMde1p d1 db1 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMee1n eb1 t1 GND GND sg13_lv_nmos w=0.6u l=0.13u ng=1 ; low threshold, trips about halfway through the pulse
XMee1p eb1 t1 VDDC VDDC sg13_lv_pmos w=0.22u l=0.13u ng=1
XMef1n e1 eb1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMef1p e1 eb1 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMeg1n egb1 e1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMeg1p egb1 e1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMeh1n ed1 egb1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMeh1p ed1 egb1 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1

* phase 1 set pulse and reset
XMsr1na sraw1 N GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set starts at the edge and ends at the timer
XMsr1nb sraw1 d1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsr1pa sraw1 N sr1_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMsr1pb sr1_x d1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMsa1n sb1 sraw1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMsa1p sb1 sraw1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMso1na SET1 sb1 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the comparator set input and the reset switch, low while disabled
XMso1nb SET1 enb GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMso1pa SET1 sb1 so1_x VDDC sg13_lv_pmos w=4u l=0.13u ng=1
XMso1pb so1_x enb VDDC VDDC sg13_lv_pmos w=4u l=0.13u ng=1
XMrs1n RAMP1 SET1 VALLEY GND sg13_lv_nmos w=1.5u l=0.13u ng=1 ; discharges about 170 fF to the valley well inside the pulse
XMrs1p RAMP1 sb1 VALLEY VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1

* phase 1 ramp
XMrc1 RAMP1 pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; ramp current, matched to the master
XCr1 RAMP1 GND cap_cmim w=6.325u l=6.325u ; ramp capacitor, dilutes the comparator gate

* phase 1 peak sampler
XMow1na ow1 N GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; disconnects the sampling capacitor before the reset
XMow1nb ow1 ed1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMow1pa ow1 N ow1_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMow1pb ow1_x ed1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMoi1n owb1 ow1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoi1p owb1 ow1 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMsc1n RAMP1 owb1 h1 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, lag of about 2 mV behind the ramp
XMsc1p RAMP1 ow1 h1 VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XCh1 h1 GND cap_cmim w=3.651u l=3.651u ; sampling capacitor, part of the ramp except during the reset
XMxw1na xw1 N GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; shares the sample with the hold node before reconnecting
XMxw1nb xw1 e1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxw1pa xw1 N xw1_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMxw1pb xw1_x e1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMxi1n xwb1 xw1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxi1p xwb1 xw1 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMxf1n h1 xw1 hold GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxf1p h1 xwb1 hold VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMmk1 miss_c SET1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set pulse retriggers the missing-clock timer

* phase 2 set timer
XMts2 ts2_d pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; copies the ramp current, so the width follows the regulated I/C
XMtt2 ts2_d pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; second copy, two units in all
XMtw2 t2 P ts2_d VDDC sg13_lv_pmos w=1u l=0.13u ng=1 ; starts the timer at the edge
XMtr2 t2 P GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ; clears the timer in the other half period
XMte2 t2 enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 ; keeps the timer defined while disabled
XCt2 t2 GND cap_cmim w=3.162u l=3.162u ; sets the 1 ns width with the 2x ramp current
XMdd2n db2 t2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; mid-rail threshold ends the pulse
XMdd2p db2 t2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMde2n d2 db2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMde2p d2 db2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMee2n eb2 t2 GND GND sg13_lv_nmos w=0.6u l=0.13u ng=1 ; low threshold, trips about halfway through the pulse
XMee2p eb2 t2 VDDC VDDC sg13_lv_pmos w=0.22u l=0.13u ng=1
XMef2n e2 eb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMef2p e2 eb2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMeg2n egb2 e2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMeg2p egb2 e2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMeh2n ed2 egb2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMeh2p ed2 egb2 VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1

* phase 2 set pulse and reset
XMsr2na sraw2 P GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set starts at the edge and ends at the timer
XMsr2nb sraw2 d2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMsr2pa sraw2 P sr2_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMsr2pb sr2_x d2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMsa2n sb2 sraw2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMsa2p sb2 sraw2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMso2na SET2 sb2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 ; drives the comparator set input and the reset switch, low while disabled
XMso2nb SET2 enb GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMso2pa SET2 sb2 so2_x VDDC sg13_lv_pmos w=4u l=0.13u ng=1
XMso2pb so2_x enb VDDC VDDC sg13_lv_pmos w=4u l=0.13u ng=1
XMrs2n RAMP2 SET2 VALLEY GND sg13_lv_nmos w=1.5u l=0.13u ng=1 ; discharges about 170 fF to the valley well inside the pulse
XMrs2p RAMP2 sb2 VALLEY VDDC sg13_lv_pmos w=1.5u l=0.13u ng=1

* phase 2 ramp
XMrc2 RAMP2 pg VDDC VDDC sg13_lv_pmos w=4u l=2u ng=1 ; ramp current, matched to the master
XCr2 RAMP2 GND cap_cmim w=6.325u l=6.325u ; ramp capacitor, dilutes the comparator gate

* phase 2 peak sampler
XMow2na ow2 P GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; disconnects the sampling capacitor before the reset
XMow2nb ow2 ed2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMow2pa ow2 P ow2_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMow2pb ow2_x ed2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMoi2n owb2 ow2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMoi2p owb2 ow2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMsc2n RAMP2 owb2 h2 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; small, lag of about 2 mV behind the ramp
XMsc2p RAMP2 ow2 h2 VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XCh2 h2 GND cap_cmim w=3.651u l=3.651u ; sampling capacitor, part of the ramp except during the reset
XMxw2na xw2 P GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; shares the sample with the hold node before reconnecting
XMxw2nb xw2 e2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxw2pa xw2 P xw2_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMxw2pb xw2_x e2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMxi2n xwb2 xw2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxi2p xwb2 xw2 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMxf2n h2 xw2 hold GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMxf2p h2 xwb2 hold VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMmk2 miss_c SET2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; set pulse retriggers the missing-clock timer

* missing-clock detector
XCmc miss_c GND cap_cmim w=2.582u l=2.582u ; about 12 ns timeout with 0.5 uA
XMmce miss_c enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmi1n missb miss_c GND GND sg13_lv_nmos w=0.3u l=0.5u ng=1 ; long L limits the current while the timer crosses
XMmi1p missb miss_c VDDC VDDC sg13_lv_pmos w=0.3u l=0.5u ng=1
XMrsna rstb missb_n GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 ; reset when the clock is missing or EN is low
XMrsnb rstb enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrspa rstb missb_n rs_x VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMrspb rs_x enb VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
XMmi2n missb_n missb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMmi2p missb_n missb VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMrsin rst rstb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMrsip rst rstb VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1

* start-up counter, five stages
* stage 1
XMf1an VDDC ckrb m1_1 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf1ap VDDC ckr m1_1 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf1bna m2_1 m1_1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf1bnb m2_1 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf1bpa m2_1 m1_1 f1b_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf1bpb f1b_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf1cn m3_1 m2_1 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf1cp m3_1 m2_1 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf1dn m3_1 ckr m1_1 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf1dp m3_1 ckrb m1_1 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf1en m2_1 ckr s1_1 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf1ep m2_1 ckrb s1_1 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf1fna q1 s1_1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf1fnb q1 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf1fpa q1 s1_1 f1f_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf1fpb f1f_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf1gn s3_1 q1 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf1gp s3_1 q1 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf1hn s3_1 ckrb s1_1 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf1hp s3_1 ckr s1_1 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
* stage 2
XMf2an q1 ckrb m1_2 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf2ap q1 ckr m1_2 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf2bna m2_2 m1_2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf2bnb m2_2 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf2bpa m2_2 m1_2 f2b_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf2bpb f2b_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf2cn m3_2 m2_2 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf2cp m3_2 m2_2 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf2dn m3_2 ckr m1_2 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf2dp m3_2 ckrb m1_2 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf2en m2_2 ckr s1_2 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf2ep m2_2 ckrb s1_2 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf2fna q2 s1_2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf2fnb q2 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf2fpa q2 s1_2 f2f_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf2fpb f2f_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf2gn s3_2 q2 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf2gp s3_2 q2 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf2hn s3_2 ckrb s1_2 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf2hp s3_2 ckr s1_2 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
* stage 3
XMf3an q2 ckrb m1_3 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf3ap q2 ckr m1_3 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf3bna m2_3 m1_3 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf3bnb m2_3 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf3bpa m2_3 m1_3 f3b_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf3bpb f3b_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf3cn m3_3 m2_3 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf3cp m3_3 m2_3 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf3dn m3_3 ckr m1_3 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf3dp m3_3 ckrb m1_3 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf3en m2_3 ckr s1_3 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf3ep m2_3 ckrb s1_3 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf3fna q3 s1_3 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf3fnb q3 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf3fpa q3 s1_3 f3f_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf3fpb f3f_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf3gn s3_3 q3 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf3gp s3_3 q3 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf3hn s3_3 ckrb s1_3 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf3hp s3_3 ckr s1_3 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
* stage 4
XMf4an q3 ckrb m1_4 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf4ap q3 ckr m1_4 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf4bna m2_4 m1_4 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf4bnb m2_4 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf4bpa m2_4 m1_4 f4b_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf4bpb f4b_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf4cn m3_4 m2_4 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf4cp m3_4 m2_4 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf4dn m3_4 ckr m1_4 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf4dp m3_4 ckrb m1_4 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf4en m2_4 ckr s1_4 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf4ep m2_4 ckrb s1_4 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf4fna q4 s1_4 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf4fnb q4 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf4fpa q4 s1_4 f4f_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf4fpb f4f_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf4gn s3_4 q4 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf4gp s3_4 q4 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf4hn s3_4 ckrb s1_4 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf4hp s3_4 ckr s1_4 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
* stage 5
XMf5an q4 ckrb m1_5 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf5ap q4 ckr m1_5 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf5bna m2_5 m1_5 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf5bnb m2_5 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf5bpa m2_5 m1_5 f5b_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf5bpb f5b_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf5cn m3_5 m2_5 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf5cp m3_5 m2_5 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf5dn m3_5 ckr m1_5 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf5dp m3_5 ckrb m1_5 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf5en m2_5 ckr s1_5 GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf5ep m2_5 ckrb s1_5 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
XMf5fna q5 s1_5 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf5fnb q5 rst GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
XMf5fpa q5 s1_5 f5f_x VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf5fpb f5f_x rst VDDC VDDC sg13_lv_pmos w=0.6u l=0.13u ng=1
XMf5gn s3_5 q5 GND GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf5gp s3_5 q5 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
XMf5hn s3_5 ckrb s1_5 GND sg13_lv_nmos w=0.2u l=0.13u ng=1
XMf5hp s3_5 ckr s1_5 VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1

* clock-good output
XMok1n okb q5 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
XMok1p okb q5 VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
XMok2n CLK_OK okb GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XMok2p CLK_OK okb VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
.ends ramp_gen
