Design notes
============

Each design failure met on the way is kept here with its cause and its fix. Figures name the
bench and corner that gave them, and all are schematic unless they say otherwise.

The converter does not switch
-----------------------------

In the first closed-loop run at tt (code 60, 150 mA, 3.3 V) ENH stayed at 0 V for the whole
0.8 us, so no switch turned on. The load pulled VOUT to -1.09 V through the low-side body diodes
and COMP sat at 1.165 V. The level_shift block bench gave the cause: ENH rose 1.08 us after
DRV_EN. The enable shifter turned RUN into a current of a few uA through 100 kohm and a PMOS
mirror into 600 kohm, so its output node charged far too slowly, and at the slow corner the
current hardly reached the inverter threshold.

The ramp generator oscillates
-----------------------------

In the same run the valley and the peak of RAMP1 swung with a period of about 160 ns (valley
0.24 to 0.58 V, peak 0.52 to 0.96 V). A loop inside ramp_gen, with its valley regulator and its
amplitude loop sharing the ramp nodes, had too little phase margin and formed a limit cycle near
6 MHz. The block also held 271 transistors, a third of the netlist.

The first converter run is too slow
-----------------------------------

The first converter deck cost about 2.1 CPU-minutes per 100 ns at tt, so its 0.8 us took 14
minutes, and its post script 3 more. The run started under ``uic`` with every node but five at
0 V, so the decouplers, the bias and the filters began far from their state, and reltol was
1e-4. The post script read its 45,000-row table by copying each column list on every row, which
grows with the square of the length.

The converter deck now starts from its operating point with the output, the sense node, the
winding currents (through the switch nodes), COMP and the type-III capacitors held by ``.ic``
values worked out from its parameters. It simulates 0.35 us and stores only the last 10 cycles,
with reltol = 1e-3. The table reader appends to each column, so the post script takes seconds.

The enable shifter's resistors were 20 to 50 times too large
------------------------------------------------------------

The cause of the 1.08 us ENH delay was the rhigh instances: their ``l`` is the length of one
segment, so ``l=440u b=20`` is about 12.6 Mohm, not 600 kohm. The shifter now mirrors its current
at a ratio of 2 into 190 kohm, and an hv NMOS driven by the inverse of RUN empties the mirror output
at once. ENH now rises 2.8 to 8.2 ns after DRV_EN over the corners, and falls in 1.4 to 2.2 ns. It
still holds no state, and the shifter's own trip point is the VDDC-present detector (ENH falls at
0.82 to 0.89 V of VDDC).

Other level shifter failures
----------------------------

* The VFF divider switch turned on about 300 ns after BIAS_EN, because a 0.5 um PMOS with 3.3 V of
  gate drive overpowered a 1 um NMOS with 1.2 V. A wider NMOS and a longer PMOS fixed it.
* The undervoltage hysteresis was only 25 mV, because its shorting switch had 0.55 V of gate drive.
  It now sits at the foot of the ladder.
* A 5 ns dip to 2.5 V did not trip the detector: the 59 kohm sense tap with the comparator's gate
  capacitance filtered it. A capacitor divider across the resistor divider now passes fast dips
  at the same ratio.
* The PWM shifters took about 3 ns at ss_cold, where the hv NMOS had 0.4 V of overdrive against the
  cross-coupled PMOS. The pull-downs are now 12 um with 4 fingers.
* The undervoltage threshold was 2.25 x VDDC, so it moved from 2.34 to 2.97 V over the VDDC range
  and a 2.5 V dip at ss_cold never tripped it. The reference now comes from VREF through a ladder
  (a new port of level_shift), and the thresholds are 2.63 to 2.67 V falling and 2.79 to 2.82 V
  rising at every corner.
* POWER_OK could follow a runt of the detector. A 70 ns hold timer (1 pF charged through rppd,
  emptied within 1 ns by any cause) now holds it low for 55 to 87 ns after a 5 ns dip.

Ramp generator corners
----------------------

The new ramp generator has 79 transistors. It reads each ramp's start at the end of its own SET,
holds the valley with a shunt loop, and regulates the amplitude with an integrator that compares
twice the filtered mean of the rising ramps with VFF plus a reference. On the way:

* The first cut's amplitude loop starved at ss_cold: its input pairs were in deep subthreshold and
  their tails in triode. Weak-inversion bias and wider pairs fixed it.
* A feed-forward current proportional to IB (48% high at ff_hot) pinned the amplitude at
  1.2 x VFF there. It was removed.
* One RC set both SET widths, so they differed by 0.25 ns and ramp 1 was not fully reset. Each
  phase now has its own RC.
* The valley sampler read the shared valley node, which sits below the ramp start by the reset
  switch drop. It now samples each ramp itself.

* The valley and the amplitude references were ratios of VDDC, so the valley moved from 0.227 to
  0.289 V over the corners. They now come from VREF (a new port of ramp_gen), and the valley is
  0.279 to 0.302 V. The internal reference node was renamed, because ngspice is case-insensitive
  and it would have shorted to the new port.
* A held-peak measurement of the amplitude read 70 mV under the true peak: the only safe sampling
  window, from the clock edge to the set pulse, is about 0.17 ns, and each switch's charge kick is
  large against it. It was dropped.
* After enable the ramps sit near VDDC, and at ss_cold one set pulse could not pull them down. The
  reset switches were widened to 8 um.

Still open: the filtered mean falls short of the true mean by a corner-dependent amount (amplitude
0.89 to 1.06 of VFF over the corners 300 ns after enable). The row is in ``signoff/pending``.

PWM comparator
--------------

The first comparator gave no pulses at ss_cold: after each trip it had not recovered when SET
ended, and the reset-dominant latch swallowed every pulse. The new comparator has a 60 um2 first
pair with rppd loads, an equalizer across the first stage during SET, two further gain stages and
two latches cleared by SET (an arm latch set once the trip is low after SET, and a done latch set by
the first trip after arming). A comparator still recovering at the end of SET now only delays its
pulse. Its delay is 2.7 ns at tt against 1 ns, and its offset 1.03 mV (1 sigma) against 0.7 mV,
because the second stage was kept small for speed. Both rows are in ``signoff/pending``.

Hard switching stops ngspice
----------------------------

With ENH and the ramps working, every closed-loop converter run at tt stops with "timestep too
small" within its first 3 to 190 ns. The stop comes at a hard-switched edge of the power stage with
0.2 to 0.5 A in the winding: when a high side turns off with positive current, the switch node falls
to about -2.7 V, because the low side's reverse conduction in the kit's model needs that much at
these currents (-1.1 V at 0.1 A, -2.4 V at 0.5 A in a DC sweep of the switch alone), and the high
side then sees up to 6 V. The open-loop power stage bench reproduces it in 20 s at 450 mA. It stops
at every setting tried: reltol 1e-3, 1e-4 and 1e-5, gear and trap, maxord 1, a 20 ps time-step
limit, itl4 = 200, raised gmin, rshunt, ideal resistors in place of the timeout's rhigh, and no
coupling between the windings. A 20 ps step limit lets the open-loop stage run at 150 mA, where
every edge is zero-voltage switched.

Two bench changes came from this work. The input decoupler's ESR node was removed, because it was
the node named in most stops, and the clock now starts high so that phase 2's edge comes first,
0.2 ns into the run, with phase 1's comparator armed by ``.ic`` as it would be in steady state.
The closed-loop start then follows the steady state for the first nanoseconds, but the loop still
reaches hard-switched edges before it settles.

One start also failed for a bench reason. At the operating point the clock stands still, so the
ramp generator's missing-clock timer sat at VDDC and cleared CLK_OK 0.6 ns into the run. POWER_OK
and RUN fell, the switches stopped, and the output discharged for the 70 ns of the POWER_OK hold.
The timer and the clock-good counter are now held at their running values by ``.ic``.

Bisecting with bare switches showed where the stop comes from. Two bare half bridges (the two
switches alone, driven by ideal gate edges) into the coupled pair at 450 mA stop at their first
high-side turn-off with a time-step limit of 5 ps or more, and run through with 2 ps. The whole
open-loop stage at 450 mA runs through 240 ns with a 5 ps limit (55 CPU-seconds) and stops with
10 ps. A single half bridge into one inductor runs through. So the stop is a matter of ngspice's
step control at the fastest switch-node edges with the kit's switch models, not of the drivers. A
5 ps limit on the closed-loop converter cost more than 11 CPU-minutes at tt without finishing its
0.35 us, against a budget of 5, so the decks keep a 20 ps limit, with which the closed loop runs
through its first 127 ns at tt before it stops.

In those 127 ns the converter switches with both phases interleaved and zero-voltage turn-on at most
edges, but the output swings from 1.30 V down to 0.92 V and back, so the loop is not settled. COMP
also steps down by about 60 mV at each reset of ramp 1, the kick of the comparator's input pair
through the error amplifier's output resistance. Both need a run that finishes to be studied.

The kit model's reverse conduction was then checked with a DC sweep of the low-side switch alone
(gate, source and body at 0 V, current pulled out of the drain): 0.1 A needs -1.14 V and 0.5 A
-2.41 V, and 99% of it flows in the channel, which turns on with the drain as its source, while the
drain junction carries under 1%. So the deep excursion is the switch conducting as a MOSFET with
its gate held low, not a diode.

A faster low-side turn-on was tried first, in the open-loop stage at 150, 300 and 450 mA with a
20 ps limit. Larger first gates in the delay path, a predriver that no longer waits for the delay
chain, and pull-up devices two and three times wider all failed: either the run still stopped, or
the floating node between the two series pull-up devices shared its charge into the gate while the
high side was still on, and the output fell from 1.19 V to 1.05 V through the overlap. With the
devices in the other order the runs stopped at 150 mA as well. None of them was kept.

Pad clamps end the stops
------------------------

The switch nodes leave the chip, so each needs its pad ESD diodes anyway. Four of the kit's 4 kV
pairs (diodevss_4kv to ground and diodevdd_4kv to VIN) on each switch node clamp the dead-time
excursion to -1.1 to -1.4 V at 0.3 and 0.45 A, where the bare stage went to -2.6 V. The open-loop
stage now runs through at 300 and 450 mA with the 20 ps limit, and its efficiency at 150 mA rose
from 60.2% to 61.6%, because the dead-time current now flows at about half the voltage. The
diodes are the kit's standard SPICE junction models. Two pairs clamp to -1.3 to -1.4 V and eight
to -1.0 to -1.1 V; four were kept as the middle.

The low side still conducts below ground for about 220 ps per edge (node more than 0.3 V below
ground), now near -1.1 V instead of -2.6 V; the plan allows 300 ps per edge.

The ramp generator's start state
--------------------------------

With the clamps the closed-loop run at tt (code 60, 150 mA, 3.3 V) ran through its 0.35 us, but
the first one showed the output at 8% high after 60 ns and 24% low after 120 ns. The ramps started
far from their state: at the operating point the clock stands still, so no reset charge reaches
the valley shunt and it sat near 0.06 V, so the ramps started 0.24 V low, and ramp 2 sat at VDDC.
The valley amplifier needs about 100 ns to recover, and in that time the duty ran from 0.47 to 0.31.
The valley shunt, its gate and ramp 2 now get ``.ic`` values, and the integrator's level is the
converter's own (0.47 V at tt), lower than in the ramp generator's bench, whose fixed 0.3 pF loads
are larger than the comparators' inputs. The ramp then starts within 2% of its state.

A 0.7 us run at tt showed what was left: the filtered ramp mean started 7 mV below its settled
0.534 V, and the amplitude loop took it there over about 500 ns, moving the output by 25 mV on the
way, which the ripple figure read as ripple. The mean's ``.ic`` now follows the settled value.

Tolerance check
---------------

The converter deck at tt (code 60, 150 mA, 3.3 V), with the pad clamps and the earlier start state
(before the ramp mean's ``.ic``), was run once at reltol = 1e-3 and once at 1e-4, each through
``signoff sim`` on one thread:

==================  ==============  ==============
figure              reltol 1e-3     reltol 1e-4
==================  ==============  ==============
efficiency          67.01%          67.05%
output error        +0.329%         +0.312%
ripple (window)     28.44 mV        28.56 mV
phase imbalance     1.94%           1.91%
controller current  706.2 uA        706.2 uA
low-side diode      216.7 ps/edge   217.8 ps/edge
high-side diode     0 ps/edge       4.6 ps/edge
CPU time            4.9 min         11.8 min
==================  ==============  ==============

Every figure moves by less than a tenth of its margin, so the sign-off keeps reltol = 1e-3.

What the finished converter runs showed before the clamps
-----------------------------------------------------------

In the sign-off run with the 20 ps limit, 5 of the 56 converter runs reached their end (tt at code 45
and 60 with 3.0 V and 150 mA, tt at code 60 and 75 mA in one mismatch sample, and two ss_cold runs).
In all five both phases switch 179.2 to 179.7 degrees apart with 0.4 to 2.4% imbalance, the
controller draws 690 to 710 uA at tt, and the low-side diodes conduct 160 to 230 ps per edge (high
side 0 to 136 ps). The loop is not settled in the window: the output sits 4.8 to 11.3% above its
target and swings 98 to 165 mV peak to peak, against about 16 mV of switching ripple, so the
efficiency figures of these runs (45 to 79%) are not steady-state figures. A limit cycle of the
voltage loop, fed by the comparators' kick on COMP at each ramp reset, was the first suspect; the
cause was the ramp generator's start state, described above.

The loop-gain tones read each other
-----------------------------------

The first loop-gain run that finished (tt, before the ramp mean's ``.ic``) injected six tones at
4, 6, 8, 10, 14 and 20 MHz and read a loop gain that was not monotonic: |T| 0.86 at 4 MHz and 1.49
at 6 MHz, and phases of +156 degrees at 4 MHz and +37 degrees at 14 MHz. On a 2 MHz grid the sum
or difference of two tones lands on a third (10 - 6 = 4, 4 + 10 = 14, 6 + 14 = 20), so the
modulator's second-order products were read as loop response, and the 25 mV drift of that run
leaked into the lowest tone. The tones are now 6, 10, 14 and 18 MHz, odd multiples of 2 MHz, whose
sums and differences are even multiples and miss every tone. Third-order products (2 x 10 - 6 =
14) still land on tones, and the 14 MHz readings of the sign-off run still sit far from their
neighbours, so the measurement is kept in ``signoff/pending`` as in doubt.

The converter with the clamps and the start state
-------------------------------------------------

The converter deck was then run through ``signoff sim`` at every corner (0.3 us a run). At code
60, 150 mA and 3.3 V it regulates at every corner: output error -0.6 to +2.0% (+0.7% at tt),
phase imbalance 1.6 to 3.5%, efficiency 62.6 to 66.7% (65.6% at tt), phase shift 179.7 degrees.
Over six mismatch samples at tt the imbalance is 0.6 to 13.6%, and over eighteen at 75 mA the
output error +0.20 to +1.27%.

What is left open:

- Runs at 3.6 V at tt, ss_hot and ff_hot, and five of the eight at ff_hot, still stop with
  "timestep too small" at a switch-node edge, named at the low-side switch's internal source node.
- The run at tt, code 53 and 75 mA fails its operating point (gmin and source stepping fail, and
  the transient operating point stops at the first pad diode).
- Where the runs finish, the output still drifts by up to about 50 mV through the 100 ns window at
  some corners and inputs (ss_hot at 3.0 V worst), which the ripple figure counts; within one cycle
  the ripple is about 9 mV at tt. The ``.ic`` values come from tt and follow the corners only
  roughly.
- The loop gain by injection reads 42.2 degrees at tt, 45.7 at ss_cold and 12.5 at ss_hot, but the
  14 MHz tone gives phases far from its neighbours, so the four-tone measurement needs checking
  against single-tone runs before the compensation is changed.
- The load step from 75 to 150 mA undershoots by 104 mV at tt and 184 mV at ss_hot (limit
  150 mV); the run's first 100 ns are not fully settled either.
- The start-up run does not finish within 25 CPU-minutes at tt, ss_hot and ff_hot, and at ss_cold
  it stops at its first time point, named at a pad diode, like the tt run at code 53.
