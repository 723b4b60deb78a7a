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

The next steps are a power stage whose low side turns on at once when its switch node falls below
ground (so the node is clamped near one diode drop and the fastest edges go), a check of the kit
model's reverse conduction at these currents, and a cheaper closed-loop run at a 5 ps limit.

The comparison of the converter's figures at reltol = 1e-3 and 1e-4 waits for a converter run that
finishes. The sign-off runs at reltol = 1e-3.

What the finished converter runs show
-------------------------------------

In the sign-off run with the 20 ps limit, 5 of the 56 converter runs reached their end (tt at code 45
and 60 with 3.0 V and 150 mA, tt at code 60 and 75 mA in one mismatch sample, and two ss_cold runs).
In all five both phases switch 179.2 to 179.7 degrees apart with 0.4 to 2.4% imbalance, the
controller draws 690 to 710 uA at tt, and the low-side diodes conduct 160 to 230 ps per edge (high
side 0 to 136 ps). The loop is not settled in the window: the output sits 4.8 to 11.3% above its
target and swings 98 to 165 mV peak to peak, against about 16 mV of switching ripple, so the
efficiency figures of these runs (45 to 79%) are not steady-state figures. A limit cycle of the
voltage loop, fed by the comparators' kick on COMP at each ramp reset, is the first suspect.
