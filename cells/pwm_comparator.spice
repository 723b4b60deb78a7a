* PWM comparator and latch
.subckt pwm_comparator VDDC GND EN IB RAMP COMP SET PWM

* enable inverter
xenp enb EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xenn enb EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias input
xbd IB IB GND GND sg13_lv_nmos w=4u l=1u ng=1 ; 10 uA unit, wide for a low Vdsat under the input pair
xboff IB enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* first stage tail, 50 uA
xt1a t1 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt1b t1 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt1c t1 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt1d t1 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt1e t1 IB GND GND sg13_lv_nmos w=4u l=1u ng=1

* first stage pair
xin1 c1 RAMP t1 GND sg13_lv_nmos w=30u l=2u ng=6 ; 60 um2 each for the offset, long for a narrow drain
xin2 c2 COMP t1 GND sg13_lv_nmos w=30u l=2u ng=6
xc1 o1 VDDC c1 GND sg13_lv_nmos w=10u l=0.13u ng=2 ; cascodes hide the pair's drains from the loads
xc2 o2 VDDC c2 GND sg13_lv_nmos w=10u l=0.13u ng=2
xr1c VDDC n1 GND rppd w=2u l=19.5u b=0 ; common-mode drop only, gives the second pair headroom
xr1a n1 o1 GND rppd w=1u l=31u b=0 ; 8 kohm, gain near 3, rppd tracks the constant-gm bias
xr1b n1 o2 GND rppd w=1u l=31u b=0
xo1off o1 EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xo2off o2 EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1

* first stage equalizer during SET
* The switch only shrinks the stage's gain while it is on, so the decision keeps its sign through SET and starts the period from a small swing.
xsp setb SET VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xsn setb SET GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xeq o1 setb o2 VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1 ; a few kohm, PMOS since o1 and o2 sit near 0.85 V

* second stage, 20 uA
xt2a t2 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt2b t2 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xa1 p1 o1 t2 GND sg13_lv_nmos w=4u l=0.5u ng=1 ; 2 um2, its gate is the first stage's main load
xa2 p2 o2 t2 GND sg13_lv_nmos w=4u l=0.5u ng=1
xr2c VDDC n2 GND rppd w=0.5u l=27u b=0 ; drops p1 and p2 far enough that d can fall near 0.3 V
xr2a n2 p1 GND rppd w=0.5u l=29u b=0 ; 15 kohm
xr2b n2 p2 GND rppd w=0.5u l=29u b=0

* third stage into a PMOS mirror, 40 uA, d falls when RAMP rises above COMP
xt3a t3 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt3b t3 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt3c t3 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xt3d t3 IB GND GND sg13_lv_nmos w=4u l=1u ng=1
xb1 m p2 t3 GND sg13_lv_nmos w=4u l=0.5u ng=1
xb2 d p1 t3 GND sg13_lv_nmos w=4u l=0.5u ng=1
xm1 m m VDDC VDDC sg13_lv_pmos w=4u l=0.25u ng=1 ; wide for a low Vsg, so the pair keeps its Vds at 1.08 V
xm2 d m VDDC VDDC sg13_lv_pmos w=4u l=0.25u ng=1
xmoff m EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xdon d EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1

* trip, high while RAMP is above COMP or while disabled
xtrp trip d VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1 ; strong, so the threshold sits high in the swing of d
xtre trip EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xtrn trip d tx GND sg13_lv_nmos w=1u l=0.13u ng=1
xtrx tx EN GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xtbp tripb trip VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xtbn tripb trip GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* arm latch, cleared by SET and set once the trip is low after SET
* A trip still high from the last period at the end of SET only delays the pulse, and a trip held through the period gives none.
xap1 ax SET VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xap2 a ab ax VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xan1 a SET GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xan2 a ab GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xaoff a enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xbp1 bz tripb VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbp2 bz setb VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbp3 ab a bz VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xbn1 ab a GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xbn2 ab tripb by GND sg13_lv_nmos w=0.6u l=0.13u ng=1
xbn3 by setb GND GND sg13_lv_nmos w=0.6u l=0.13u ng=1

* done latch, cleared by SET and set by the first trip after arming
xdp1 dx SET VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xdp2 dn dnb dx VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xdn1 dn SET GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xdn2 dn dnb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xdnoff dn enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xep1 ez trip VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xep2 ez a VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xep3 dnb dn ez VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xen1 dnb dn GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xen2 dnb trip ey GND sg13_lv_nmos w=0.6u l=0.13u ng=1
xen3 ey a GND GND sg13_lv_nmos w=0.6u l=0.13u ng=1

* output gate, high only while armed, not done, untripped and out of SET
* The trip enters directly, so the falling edge of PWM skips both latches. While EN is low the trip is held high, so PWM stays low.
xo0 ox0 trip VDDC VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo1 ox1 ab ox0 VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo2 ox2 SET ox1 VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo3 pwmi dn ox2 VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo4 pwmi ab GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo5 pwmi SET GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo6 pwmi dn GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo7 pwmi trip GND GND sg13_lv_nmos w=2u l=0.13u ng=1 ; the fast path for the trip

* output buffer
xb1p pwmb pwmi VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xb1n pwmb pwmi GND GND sg13_lv_nmos w=1u l=0.13u ng=1
xb2p PWM pwmb VDDC VDDC sg13_lv_pmos w=4u l=0.13u ng=2
xb2n PWM pwmb GND GND sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
cw1 o1 GND 3f
cw2 o2 GND 3f
cw3 d GND 3f
cw4 PWM GND 10f
.ends pwm_comparator
