Error amplifier loop in its type-III network

* Controller rail and block current sense
vdd vdd_src 0 {vdd}
rdd vdd_src vddc 1
vsense vddc vddc_dut 0

* Bias cell, with the ramp generator's copy into a diode like its input
xbias vddc 0 en ib ib_cmp1 ib_cmp2 ib_ramp bias
xlramp ib_ramp ib_ramp 0 0 sg13_lv_nmos w=2u l=1u ng=1

* Enables
ven en_src 0 {vdd}
ren en_src en 1k
vrun run_src 0 {vdd}
rrun run_src run 1k

* REF at code 60 from the DAC string
vref ref_src 0 0.6
rref ref_src ref 30k

* Output servo
* VOUT follows a heavily filtered COMP, so the operating point balances the op-amp while VOUT stays an AC ground.
* The filter's time constant is 1e9 s, so the servo has no path at the loop's frequencies.
rfilt comp comp_dc 1g
cfilt comp_dc 0 1
bservo vout_dc 0 v = 1.2 + v(comp_dc) - 0.5
vvout vout_src vout_dc dc 0 ac 0
rvout vout_src vout 1

* Both PWM comparators load COMP, their ramps held mid-range
vramp ramp_src 0 0.45
rramp ramp_src ramp 100
xcmp1 vddc 0 en ib_cmp1 ramp comp 0 pwm1 pwm_comparator
xcmp2 vddc 0 en ib_cmp2 ramp comp 0 pwm2 pwm_comparator
cpwm1 pwm1 0 50f
cpwm2 pwm2 0 50f
cwire comp 0 50f

xdut vddc_dut 0 en run ib vout ref comp error_amp
.nodeset v(comp)=0.5 v(vout)=1.2

* Injections on both sides of the output isolation resistor
iout 0 xdut.out dc 0 ac 0
icomp 0 comp dc 0 ac 0

* Replica of the isolation resistor at the COMP level, for de-embedding
vrep_a rep_a 0 dc 0.5 ac 0
vrep_b rep_b 0 dc 0.5
xrep rep_a rep_b 0 rppd w=2u l=0.5u b=0

.control
save v(comp) v(ref) v(xdut.fb) v(xdut.out) vsense#branch vrep_a#branch vrep_b#branch

* Take the block current from the operating point
op
let supply_ua = i(vsense) * 1e6
print supply_ua

* Inject at the op-amp output, then at COMP
alter iout acmag=1
alter vrep_a acmag=1
ac dec 40 1 10g
let va1 = v(xdut.out)
let vb1 = v(comp)
let yr11 = -i(vrep_a)
let yr21 = -i(vrep_b)
alter iout acmag=0
alter vrep_a acmag=0
alter icomp acmag=1
ac dec 40 1 10g
let va2 = v(xdut.out)
let vb2 = v(comp)

* Remove the isolation resistor from the measured admittances
let det = ac1.va1 * vb2 - va2 * ac1.vb1
let yaa = vb2 / det - ac1.yr11
let yab = -va2 / det - ac1.yr21
let yba = -ac1.vb1 / det - ac1.yr21
let ybb = ac1.va1 / det - ac1.yr11
let gr = -ac1.yr21

* Return ratio of the op-amp output's dependence on COMP
let loop = yab * (gr - yba) / ((yaa + gr) * (ybb + gr) - gr * (gr - yba))
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
wrdata error_amp_loop.txt loop

* Measure at the falling unity crossing
meas ac unity_hz when loop_db=0 fall=last
meas ac phase_at_unity find loop_ph at=unity_hz
let phase_margin_deg = 180 + phase_at_unity
let unity_mhz = unity_hz / 1e6
print phase_margin_deg
print unity_mhz

* Drive VOUT for the op-amp's differential gain
alter icomp acmag=0
alter vvout acmag=1
ac dec 40 1 10g
let open = v(comp) / (v(ref) - v(xdut.fb))
let open_db = db(open)
meas ac dc_gain_db find open_db at=10
meas ac open_db_10meg find open_db at=10e6
let gbw_mhz = 10 * 10^(open_db_10meg / 20)
print dc_gain_db
print gbw_mhz
.endc
.end
