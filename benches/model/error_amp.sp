error amplifier gain and bandwidth for the real-number model

* controller rail and block current sense
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
vsense vddc vddc_dut 0

* bias cell, with the ramp generator's copy into a diode like its input
xbias vddc 0 en ib ib_cmp1 ib_cmp2 ib_ramp bias
xlramp ib_ramp ib_ramp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* enables
ven en_src 0 {vdd}
ren en_src en 1k
vrun run_src 0 {vdd}
rrun run_src run 1k

* REF at code 60 from the DAC string
vref ref_src 0 0.6
rref ref_src ref 30k

* output servo
* VOUT follows a heavily filtered COMP, so the operating point balances the amplifier while VOUT
* stays an AC ground. The filter's time constant is 1e9 s, far below the loop's frequencies.
rfilt comp comp_dc 1g
cfilt comp_dc 0 1
bservo vout_dc 0 v = 1.2 + v(comp_dc) - 0.5
vvout vout_src vout_dc dc 0 ac 1
rvout vout_src vout 1

* both PWM comparators load COMP, their ramps held mid-range
vramp ramp_src 0 0.45
rramp ramp_src ramp 100
xcmp1 vddc 0 en ib_cmp1 ramp comp 0 pwm1 pwm_comparator
xcmp2 vddc 0 en ib_cmp2 ramp comp 0 pwm2 pwm_comparator
cpwm1 pwm1 0 50f
cpwm2 pwm2 0 50f
cwire comp 0 50f

xdut vddc_dut 0 en run ib vout ref comp error_amp
.nodeset v(comp)=0.5 v(vout)=1.2

.control
save v(comp) v(ref) v(vout) v(xdut.fb) vsense#branch

* amplifier current from the operating point
op
let amplifier_ua = i(vsense) * 1e6
echo "amplifier_ua = $&amplifier_ua"

* differential gain of the amplifier and the network's gain from VOUT to COMP
ac dec 20 1 1g
let open = v(comp) / (v(ref) - v(xdut.fb))
let open_db = db(open)
let network = v(comp) / v(vout)
let network_mag = mag(network)
meas ac dc_gain_db find open_db at=10
meas ac open_db_10meg find open_db at=10e6
meas ac network_10meg find network_mag at=10e6
let gain_db = dc_gain_db
let gbw_mhz = 10 * 10^(open_db_10meg / 20)
let network_gain_10meg = network_10meg
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "network_gain_10meg = $&network_gain_10meg"
.endc
.end
