* Error amplifier with type-III network
.subckt error_amp VDDC GND EN RUN IB VOUT REF COMP

* Enable and run inverters
xinv_en_p enb EN VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xinv_en_n enb EN GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv_run_p runb RUN VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1
xinv_run_n runb RUN GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1

* Bias input and NMOS mirrors
* Units of 4u/1u at 5 uA keep the NMOS mirrors in weak to moderate inversion.
xbias_in IB IB GND GND sg13_lv_nmos w=8u l=1u ng=2
xbias_off IB enb GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1
xtail_n tailn IB GND GND sg13_lv_nmos w=16u l=1u ng=4
xsink_p pbias IB GND GND sg13_lv_nmos w=8u l=1u ng=2
xsink_vcp vcp IB GND GND sg13_lv_nmos w=4u l=1u ng=1
cwire_ib IB GND 20f

* PMOS bias line
* 10 uA into ten fingers of 2u/1u, so each finger of a mirror carries 1 uA.
* Short PMOS and the doubled diode current let this line settle within 100 ns of EN.
xpbias pbias pbias VDDC VDDC sg13_lv_pmos w=20u l=1u ng=10
xpbias_off pbias EN VDDC VDDC sg13_lv_pmos w=0.5u l=0.13u ng=1
xtail_p tailp pbias VDDC VDDC sg13_lv_pmos w=16u l=1u ng=8
xsrc_vcn vcn pbias VDDC VDDC sg13_lv_pmos w=10u l=1u ng=5
xclamp_src vg pbias VDDC VDDC sg13_lv_pmos w=10u l=1u ng=5

* Cascode gate bias
* Each diode tracks its cascode and leaves 0.1 to 0.2 V across the mirror below it at every corner.
xvcp vcp vcp VDDC VDDC sg13_lv_pmos w=2u l=2u ng=1
xvcn vcn vcn GND GND sg13_lv_nmos w=0.3u l=0.6u ng=1

* NMOS input pair
* 64 um2 each gives 0.7 mV sigma, and weak inversion keeps the tail saturated down to 0.40 V in at 0 C.
xin_n_ref fy REF tailn GND sg13_lv_nmos w=64u l=1u ng=8
xin_n_fb fx fb tailn GND sg13_lv_nmos w=64u l=1u ng=8

* PMOS input pair
* 4 uA a side gives about a third of the NMOS gm, and the bodies on the tail lower the threshold.
xin_p_ref gy REF tailp tailp sg13_lv_pmos w=64u l=1u ng=8
xin_p_fb gx fb tailp tailp sg13_lv_pmos w=64u l=1u ng=8

* Folded cascode, top
* 20 uA a side leaves 10 uA in each short cascode, so the poles at fx and fy stay well above the loop crossover.
xtop_x fx pbias VDDC VDDC sg13_lv_pmos w=40u l=1u ng=20
xtop_y fy pbias VDDC VDDC sg13_lv_pmos w=40u l=1u ng=20
xcasp_x x vcp fx VDDC sg13_lv_pmos w=8u l=0.3u ng=2
xcasp_y y vcp fy VDDC sg13_lv_pmos w=8u l=0.3u ng=2

* Folded cascode, bottom mirror
* L = 0.6u cascodes hold gx and gy equal to within 40 mV, which keeps the systematic offset under 1.5 mV.
* The mirror at L = 1u keeps its pole clear of the loop, and its mismatch refers to about 0.5 mV at the input.
xcasn_x x vcn gx GND sg13_lv_nmos w=8u l=0.6u ng=2
xcasn_y y vcn gy GND sg13_lv_nmos w=8u l=0.6u ng=2
xbot_x gx x GND GND sg13_lv_nmos w=8u l=1u ng=2
xbot_y gy x GND GND sg13_lv_nmos w=8u l=1u ng=2
cwire_y y GND 5f

* Second stage and Miller compensation
* Rz of 5k puts the compensation zero near 120 MHz, which buys 10 degrees at the loop crossover.
xout_p out y VDDC VDDC sg13_lv_pmos w=60u l=0.5u ng=12
xsink_out out IB GND GND sg13_lv_nmos w=144u l=1u ng=36
cwire_out out GND 10f
xcc y cz cap_cmim w=13u l=13u
xrz cz out GND rppd w=1u l=20u
xrun_off y RUN VDDC VDDC sg13_lv_pmos w=1u l=0.13u ng=1

* Output isolation
* A short rppd separates the op-amp output from the network, so a bench can break the loop at COMP by injection.
xiso out COMP GND rppd w=2u l=0.5u b=0

* Low clamp reference
* About 6.5 uA into 36k of rppd, chosen over rhigh for its low temperature coefficient.
xclamp_ref vg vg vr GND sg13_lv_nmos w=1u l=0.5u ng=1
xclamp_res vr GND GND rppd w=0.5u l=71u b=0
xclamp_cap vg GND cap_cmim w=10u l=10u

* Low clamp follower
* 28 fingers carry the sink current at the reference's density, so COMP stops near vr.
xclamp VDDC vg COMP GND sg13_lv_nmos w=28u l=0.5u ng=28

* Divider from VOUT
* Equal 10k units, so the 2:1 ratio depends only on matching.
xdiv_top1 VOUT dtop GND rhigh w=2u l=14.3u b=0
xdiv_top2 dtop fb GND rhigh w=2u l=14.3u b=0
xdiv_bot1 fb dbot GND rhigh w=2u l=14.3u b=0
xdiv_bot2 dbot GND GND rhigh w=2u l=14.3u b=0

* Type-III network
* The stage and its ZVS timing act as about 4 ohm in series with the 20 nF at tt, so from COMP the
* output falls as about 12 MHz / f through 6 to 24 MHz. Above 2.5 MHz the input branch R3 C3 takes
* over from the rhigh divider, so the flat gain R2 / (R1 || R3) of about 0.8 is a ratio of rppd to
* rppd and moves by under 10% over the corners, for a crossover near 12 MHz at tt. The low impedance
* at fb also keeps the input pairs' 1.8 pF there from peaking the gain. C1 puts the integrator's zero
* at 4 MHz and C2 the pole at 150 MHz, which leaves about 0.1 of the 200 MHz ripple at COMP.
xr3 VOUT n3 GND rppd w=1u l=15.3u b=0                    $ 4 kohm
xc3 n3 fb cap_cmim w=81.2u l=81.2u                       $ 10 pF, zero at 0.64 MHz with R1
xc1 fb n1 cap_cmim w=96.1u l=96.1u                       $ 14 pF
xr2 n1 COMP GND rppd w=1u l=10.2u b=0                    $ 2.7 kohm
xc2 fb COMP cap_cmim w=16.2u l=16.2u                     $ 0.4 pF
cwire_fb fb GND 15f
cwire_comp COMP GND 20f

* Start state while RUN is low
xfb_reset fb runb GND GND sg13_lv_nmos w=1u l=0.13u ng=1

.ends error_amp
