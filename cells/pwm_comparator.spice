* PWM comparator and latch
.subckt pwm_comparator VDDC GND EN IB RAMP COMP SET PWM

* enable inverter
xenp enb EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xenn enb EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* bias input and tail, 6 x 10 uA
xbd IB IB GND GND sg13_lv_nmos w=2u l=1u ng=1
xboff IB enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xt1 tail IB GND GND sg13_lv_nmos w=2u l=1u ng=1
xt2 tail IB GND GND sg13_lv_nmos w=2u l=1u ng=1
xt3 tail IB GND GND sg13_lv_nmos w=2u l=1u ng=1
xt4 tail IB GND GND sg13_lv_nmos w=2u l=1u ng=1
xt5 tail IB GND GND sg13_lv_nmos w=2u l=1u ng=1
xt6 tail IB GND GND sg13_lv_nmos w=2u l=1u ng=1

* input pair
* Long NMOS has a threshold near 0.2 V, so the pair works with COMP down to about 0.35 V.
* 12 um by 1 um each keeps the offset near 1 mV (1 sigma) for the balance of the phases.
xin1 o1 RAMP tail GND sg13_lv_nmos w=12u l=1u ng=4
xin2 o2 COMP tail GND sg13_lv_nmos w=12u l=1u ng=4

* preamp loads, diodes with partial cross-coupling for gain
xl1 o1 o1 VDDC VDDC sg13_lv_pmos w=1.2u l=0.3u ng=1
xl2 o2 o2 VDDC VDDC sg13_lv_pmos w=1.2u l=0.3u ng=1
xx1 o1 o2 VDDC VDDC sg13_lv_pmos w=0.4u l=0.3u ng=1
xx2 o2 o1 VDDC VDDC sg13_lv_pmos w=0.4u l=0.3u ng=1

* second stage, PMOS copies of the loads into an NMOS mirror
xs1 m o1 VDDC VDDC sg13_lv_pmos w=2.4u l=0.3u ng=1
xs2 d o2 VDDC VDDC sg13_lv_pmos w=2.4u l=0.3u ng=1
xm1 m m GND GND sg13_lv_nmos w=2u l=0.3u ng=1
xm2 d m GND GND sg13_lv_nmos w=2u l=0.3u ng=1
* pull the stage off while disabled
xsoff d enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1
xpoff1 o1 EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1
xpoff2 o2 EN VDDC VDDC sg13_lv_pmos w=0.3u l=0.13u ng=1

* trip, high while RAMP is above COMP
xtrp trip d VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xtrn trip d GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset-dominant NOR latch
* With SET and trip both high both outputs are low, so a trip held through SET leaves the latch reset.
xq1 qx trip VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xq2 q qb qx VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xq3 q trip GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xq4 q qb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xr1 qbx SET VDDC VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xr2 qb q qbx VDDC sg13_lv_pmos w=2u l=0.13u ng=1
xr3 qb SET GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xr4 qb q GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* output gate, low during SET and while disabled
* The trip also enters this gate directly, so the falling edge of PWM skips the latch.
xo0 ox0 trip VDDC VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo1 ox1 qb ox0 VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo2 ox2 SET ox1 VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo3 pwmi enb ox2 VDDC sg13_lv_pmos w=3u l=0.13u ng=2
xo4 pwmi qb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo5 pwmi SET GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo6 pwmi enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xo7 pwmi trip GND GND sg13_lv_nmos w=1u l=0.13u ng=1

* output buffer for the level shifter input and its wire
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
