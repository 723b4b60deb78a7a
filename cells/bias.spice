* Constant-gm bias
.subckt bias VDDC GND EN IB_EA IB_CMP1 IB_CMP2 IB_RAMP

* enable inverter
xenp enb EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xenn enb EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* beta multiplier core, 10 uA a branch
* Four matched unit devices beside the diode set K = 4, so the current is about 2/(beta R^2) in moderate inversion.
xn1 nb nb GND GND sg13_lv_nmos w=8u l=1u ng=4
xn2a pb nb ns GND sg13_lv_nmos w=8u l=1u ng=4
xn2b pb nb ns GND sg13_lv_nmos w=8u l=1u ng=4
xn2c pb nb ns GND sg13_lv_nmos w=8u l=1u ng=4
xn2d pb nb ns GND sg13_lv_nmos w=8u l=1u ng=4
* rppd sets gm, since rhigh spreads 1020 to 1700 ohm/sq and -2300 ppm/K
xr ns GND GND rppd w=1u l=28u b=0
xp1 nb pb VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2
xp2 pb pb VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2

* start-up
* The long pull-up keeps the sense inverter under 0.2 uA once the core runs.
xsup sk enb VDDC VDDC sg13_lv_pmos w=0.15u l=12u ng=1
xsun sk nb GND GND sg13_lv_nmos w=1u l=0.5u ng=1
xsuo pb sk nb GND sg13_lv_nmos w=0.5u l=0.5u ng=1

* hold off while EN is low
xofp pb EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xofn nb enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xofs sk enb GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1

* output copies, 10 uA each, long for output resistance
xo1 IB_EA pb VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2
xo2 IB_CMP1 pb VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2
xo3 IB_CMP2 pb VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2
xo4 IB_RAMP pb VDDC VDDC sg13_lv_pmos w=8u l=1u ng=2

* wire loads
cw1 pb GND 20f
cw2 nb GND 5f
.ends bias
