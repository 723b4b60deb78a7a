* Ramp generator with set pulses and missing-clock detector
.subckt ramp_gen VDDC GND EN IB VREF VFF CLK RAMP1 RAMP2 SET1 SET2 CLK_OK

* enable inverter
xenp enb EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xenn enb EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias input and mirrors
xib IB IB GND GND sg13_lv_nmos w=20u l=1u ng=4 ; 10 uA diode in weak inversion, so the copies saturate near 0.1 V
xpbn pb IB GND GND sg13_lv_nmos w=4u l=1u ng=1 ; 2 uA into the PMOS diode
xpbd pb pb VDDC VDDC sg13_lv_pmos w=2u l=2u ng=1
xpbx pb EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xvt vtail pb VDDC VDDC sg13_lv_pmos w=2u l=2u ng=1 ; 2 uA, valley amplifier tail
xmt miss_c pb VDDC VDDC sg13_lv_pmos w=0.5u l=2u ng=1 ; 0.5 uA, missing-clock timer
xat1 at1 IB GND GND sg13_lv_nmos w=2u l=1u ng=1 ; 1 uA, amplitude amplifier tails
xat2 at2 IB GND GND sg13_lv_nmos w=2u l=1u ng=1

* valley and filter references from VREF
* The switch sits at the bottom, so the string floats up to VREF and draws nothing while disabled.
* vr2 is 0.56 V, under twice the floor by the filter's own droop, trimmed at tt.
xrft VREF vr2 GND rhigh w=0.5u l=13.9u b=1 ; 4.03 of 32 units, about 600 kohm in all
xrfm vr2 floor GND rhigh w=0.5u l=44.6u b=1 ; 12.97 units
xrfb floor fsw GND rhigh w=0.5u l=51.6u b=1 ; 15 units, the floor is 0.300 V
xrfs fsw EN GND GND sg13_lv_nmos w=2u l=0.13u ng=1 ; under 1 kohm, 0.3% of the lower leg
xcfl floor GND cap_cmim w=5.8u l=5.8u ; takes the kickback of the amplifier gates
xcvr2 vr2 GND cap_cmim w=5.8u l=5.8u

* valley sampler
* Sample each ramp itself during its set pulse, so the loop holds the ramp start and takes out the reset switch drop.
xsa1 RAMP1 SET1 hv GND sg13_lv_nmos w=1u l=0.13u ng=1 ; 0.3 ns with the hold capacitor
xsa2 RAMP2 SET2 hv GND sg13_lv_nmos w=1u l=0.13u ng=1
xchv hv GND cap_cmim w=5.8u l=5.8u ; 50 fF, settles onto the ramp within the shortest set pulse

* valley amplifier
xva1 vd1 hv vtail vtail sg13_lv_pmos w=4u l=1u ng=2 ; PMOS pair at 0.30 V, body on the tail
xva2 vg floor vtail vtail sg13_lv_pmos w=4u l=1u ng=2
xvl1 vd1 vd1 GND GND sg13_lv_nmos w=1u l=2u ng=1
xvl2 vg vd1 GND GND sg13_lv_nmos w=1u l=2u ng=1

* valley shunt
* Near 0.30 V at 45 uA, so the diode-connected start leaves little for the amplifier to slew.
xsh VALLEY vg GND GND sg13_lv_nmos w=40u l=1u ng=8
xcm VALLEY vg cap_cmim w=18.3u l=18.3u ; Miller capacitor, 0.5 pF, dominant pole
xcv VALLEY GND cap_cmim w=52u l=52u ; 4 pF takes each reset's charge
* Keep the shunt diode-connected until the clock is good, so the valley starts and idles near its level.
xshd VALLEY gb vg GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xvgd vg enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xvld VALLEY enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* ramp filter
* Open each branch during its set pulse, so the filter sees the mean of the rising ramp whatever the pulse width.
xrf1 RAMP1 f1 GND rhigh w=0.5u l=203u b=0 ; 600 kohm, 2% load on the ramp current
xrf2 RAMP2 f2 GND rhigh w=0.5u l=203u b=0
xgf1 f1 s1b fm GND sg13_lv_nmos w=0.3u l=0.13u ng=1 ; near fm, far below 600 kohm
xgf2 f2 s2b fm GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1n s1b SET1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xi1p s1b SET1 VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xi2n s2b SET2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xi2p s2b SET2 VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1

* amplitude amplifier
* Twice the filtered mean is compared with VFF + vr2, so the amplitude follows VFF.
xaf1 aoi fm at1 GND sg13_lv_nmos w=8u l=1u ng=2 ; weak inversion, 0.3 V from gate to source at ss_cold
xavf ad VFF at1 GND sg13_lv_nmos w=8u l=1u ng=2
xaf2 aoi fm at2 GND sg13_lv_nmos w=8u l=1u ng=2
xavr ad vr2 at2 GND sg13_lv_nmos w=8u l=1u ng=2
xald ad ad VDDC VDDC sg13_lv_pmos w=1u l=2u ng=1
xalo aoi ad VDDC VDDC sg13_lv_pmos w=1u l=2u ng=1
* Open the output while disabled, since the pair would carry the mirror current into the pull-down.
xaos aoi enb ao VDDC sg13_lv_pmos w=1u l=0.13u ng=1

* loop integrator, 0.8 pF
* While disabled, 0.7 pF is charged to VREF and 0.1 pF emptied. EN joins them at 0.56 V, near the settled level, with no current drawn while off.
xci ao GND cap_cmim w=21.7u l=21.7u
xcip aop GND cap_cmim w=8.2u l=8.2u
xaou ao EN VREF VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xaod aop enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xaoj ao EN aop GND sg13_lv_nmos w=1u l=0.13u ng=1

* ramp current master
xvi pg ao vis GND sg13_lv_nmos w=4u l=1u ng=1 ; wide, so its threshold spread moves the integrator little
xrvi vis GND GND rppd w=0.5u l=19.2u b=3 ; 40 kohm, rppd for its flat temperature coefficient
xpm pg pg pmr VDDC sg13_lv_pmos w=4u l=2u ng=1 ; a quarter of a copy, for the pole of the copy gates
xrm pms pmr GND rppd w=1u l=28u b=0 ; four times the copy resistor
* Pull the copy gates low while disabled and cut the master, so the ramps idle at VDDC and the gates start near their level.
xpmc pms enb VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xpgd pg enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* ramp current copies
* Long devices degenerated by 45 mV keep the slope mismatch near 0.3% (1 sigma).
xrs1 VDDC rs1 GND rppd w=1u l=7u b=0 ; 1.8 kohm
xcp1 RAMP1 pg rs1 VDDC sg13_lv_pmos w=16u l=2u ng=4
xrs2 VDDC rs2 GND rppd w=1u l=7u b=0
xcp2 RAMP2 pg rs2 VDDC sg13_lv_pmos w=16u l=2u ng=4

* ramp capacitors and resets
xcr1 RAMP1 GND cap_cmim w=5.8u l=5.8u ; 50 fF beside the comparator input, small for the supply budget
xcr2 RAMP2 GND cap_cmim w=5.8u l=5.8u
xrr1 RAMP1 SET1 VALLEY GND sg13_lv_nmos w=8u l=0.13u ng=2 ; 150 ohm, pulls a ramp stuck at VDDC after enable down within one set pulse at ss_cold
xrr2 RAMP2 SET2 VALLEY GND sg13_lv_nmos w=8u l=0.13u ng=2

* clock gate
* A slow fall and a fast rise here balance the extra inverter in the phase 2 path.
xgn1 ckx CLK gx GND sg13_lv_nmos w=0.7u l=0.13u ng=1
xgn2 gx EN GND GND sg13_lv_nmos w=0.7u l=0.13u ng=1
xgp1 ckx CLK VDDC VDDC sg13_lv_pmos w=1.2u l=0.13u ng=1
xgp2 ckx EN VDDC VDDC sg13_lv_pmos w=1.2u l=0.13u ng=1
xan cka ckx GND GND sg13_lv_nmos w=0.7u l=0.13u ng=1
xap cka ckx VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1

* set pulse delays
* Each pulse ends through its own RC from its own falling start edge, so the two widths match.
xrd1 ckx dl1 GND rhigh w=0.5u l=13.3u b=0 ; 40 kohm with 10 fF, about 1 ns, well above the drivers
xcd1 dl1 GND cap_cmim w=2.6u l=2.6u
xe1n ckb1 dl1 GND GND sg13_lv_nmos w=0.3u l=0.5u ng=1 ; long, limits the current through the slow edge
xe1p ckb1 dl1 VDDC VDDC sg13_lv_pmos w=0.8u l=0.5u ng=1
xrd2 cka dl2 GND rhigh w=0.5u l=13.3u b=0
xcd2 dl2 GND cap_cmim w=2.6u l=2.6u
xe2n ckb2 dl2 GND GND sg13_lv_nmos w=0.3u l=0.5u ng=1
xe2p ckb2 dl2 VDDC VDDC sg13_lv_pmos w=0.8u l=0.5u ng=1
xe2d VDDC ckb2 VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1 ; matches the counter gate on ckb1

* set pulses
* Each starts on a falling input in the PMOS next to its output, so the two paths match.
xs1pb s1m ckb1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xs1px SET1 ckx s1m VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xs1nx SET1 ckx GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1nb SET1 ckb1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2pb s2m ckb2 VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xs2pa SET2 cka s2m VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xs2na SET2 cka GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2nb SET2 ckb2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* missing-clock timer
xcmc miss_c GND cap_cmim w=3.5u l=3.5u ; 18 fF, times out about 20 ns after the last set pulse
xmc1 miss_c SET1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xmc2 miss_c SET2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xmcx miss_c EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xm1n mb miss_c GND GND sg13_lv_nmos w=0.3u l=1u ng=1 ; long, the timer edge is slow
xm1p mb miss_c VDDC VDDC sg13_lv_pmos w=0.3u l=1u ng=1
xm2n miss mb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xm2p miss mb VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1

* clock-good counter
* Each phase 1 set pulse shares 10 fF into 100 fF, so the output needs six or more cycles to cross half the rail.
xpr pp SET1 VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xpc1 pp ckx pt VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xpc2 pt ckb1 gc VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xcpp pp GND cap_cmim w=2.6u l=2.6u
xcgc gc GND cap_cmim w=8.2u l=8.2u
xgr gc miss GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* clock-good output
xo1n gb gc GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xo1p gb gc VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xo2n CLK_OK gb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo2p CLK_OK gb VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
.ends ramp_gen
