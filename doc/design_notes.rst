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
  emptied by the cause) now holds it low for 55 to 87 ns after a 5 ns dip. A 2 ns dip empties it
  only part way: 40.8 ns at ss_cold and 33.1 ns at ss_hot on the level_shift bench (schematic) with
  its dip cut to 2 ns (a hand edit of the bench, not kept), which the sequencer still acts on.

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
4, 6, 8, 10, 14 and 20 MHz and read a loop gain that was not monotonic: ``|T|`` 0.86 at 4 MHz and 1.49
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

The pad clamps leave the stage
------------------------------

The switch pins' pads and their ESD clamps belong to the pad ring, and Magic cannot extract the
kit's ESD devices for LVS, so the four pairs on each switch node moved from the power stage cell
into the bench network (``switch_pads`` in ``benches/network.inc``). Every bench that switches the
stage instantiates them next to the coupled pair, so the switch nodes are clamped as before. The
open-loop stage bench connects them ahead of its current meter, so its input power is the stage's
own; the shutdown bench still counts their leakage (0.16 uA at ff_hot and 3.6 V).

The hold timeouts were 0.15 to 0.35 ns
--------------------------------------

Each timeout was an rhigh of about 5.4 kohm into 24 fF, 0.15 ns by its RC and about 0.35 ns with
the inverter's gate, so the switch-node hold let go almost at once. The rhigh's body sat at ground
while its ends saw VIN, beyond what the simulator accepts for it. Each timeout is now a MOS timer
with no resistor: a single 1 um hv NMOS finger discharges a 120 fF MIM capacitor, which an 8 um
PMOS resets within the off time. In a forced hard-switched run (``benches/blocks/power_stage_hard.sp``,
600 mA, both winding valleys positive, so no node swings by itself before the high side turns on)
the timer takes 1.14 ns at tt and 1.66 ns at ss_hot, the high-side gate turns on 1.88 ns (tt) after
its phase command with the node still at -0.93 V, so it is the timeout that releases it. The real
1 ns timeout raised the high side's diode time from 0 to about 44 ps per edge at tt (87 ps at
ss_hot), because the old short timeout had been turning the high side on ahead of its own delay
chain.

The low side still turns on about 200 ps late
---------------------------------------------

The review asked for the low side to turn on from its node's fall, so that its reverse conduction
drops under about 100 ps per edge. Five circuits were tried in the open-loop stage bench
(``benches/blocks/power_stage.sp``, 3.3 V, 150 mA, duty found for 1.2 V), against 218 ps (tt) and
319 ps (ss_hot) before:

1. The low-side command taken early (from the phase command and ENH), with the stack reordered and
   a keeper: 150 ps at tt and 216 ps at ss_hot, 64.63% and 61.53%, but the ff_hot run stops with
   "timestep too small" at the first node fall. A faster NAND in the delay chain (158 ps, 65.34%
   at tt) stopped at ff_hot too. Not kept.
2. A predriver grounded on the switch node, so that its output follows the node down: 103 to
   125 ps at tt, but 10 to 14 mW more drive for about 3 mW of diode loss saved, and runs at
   ss_hot stopped. A coupling capacitor from the node to the predriver gained about 10 ps. Not
   kept: charging the 1400 um gate in about 50 ps costs more than the conduction it saves.
3. A larger node-gated stack (600 and 800 um, a larger driver for it): 110 ps, with about 5 mW
   more drive and less efficiency. A 1200 um node-gated PMOS stopped the run at 41 ns. Not kept.
4. The node sense on the high side as well, with an early turn-off command: 62 mW of drive, 54%
   efficiency, and the ss_hot run stopped. Not kept.
5. A stronger high-side turn-off (800 um pull-up): overlap from 16.4 to 14.3 mW, drive 3.6 mW
   more, 64.15%. Not kept.

The kept change reorders the low-side pull-up so that the node-gated devices sit next to the gate,
which stops the floating node between the two series devices from sharing its charge into the
gate while the high side is on, and adds a 40 um keeper gated by the node. With it the low side is
below -0.3 V for 205 ps per edge at tt, 303 ps at ss_hot and 242 ps at ff_hot (3.3 V), the stage
reaches 64.86%, 61.83% and 64.23%, and the converter run at tt, code 45 and 3.6 V, which stopped
at 207 ns before, now finishes. The row stays in ``signoff/pending`` with these attempts.

A sixth attempt armed the low side earlier without adding a device. The low-side delay NAND (its
two hv NMOS) went from one 4 um finger to two of 4 um, so its command falls about 100 ps before the
node (699 ps after the phase command at tt, against 822 ps, which came after the node had started
to fall at 800 ps), and the node-gated pull-up alone times the turn-on. The new edge bench
(``benches/blocks/power_stage_edge.sp``) times the chain and reads the shoot-through: 0.2 nA at
tt, 2.6 nA at ss_hot and 0.13 uA at ff_hot (schematic), so the switches never conduct together.
What is left is the gate charge of the 1.4 mm switch, which needs about 2.3 V on its gate to carry
the 210 mA peak with less than 0.3 V across it, from a series pull-up that gives about 45 mA. In
the open-loop stage bench (schematic) the node is below -0.3 V for 162 ps at tt, 226 ps at ss_hot
and 184 ps at ff_hot. In single converter runs of the present tree on the redrawn, extracted stage
(3.3 V, code 60, 150 mA) it is 210, 213, 310 and 250 ps at tt, ss_cold, ss_hot and ff_hot, and the
efficiency is 65.71, 65.00, 63.16 and 65.08% (64.88, 64.20, 62.37 and 64.24% before the change,
power path counted in both). Kept. NAND devices of 16 um reached 149 ps at tt but stopped the
ff_hot run with "timestep too small", as every stronger pull-up did at reltol=1e-3 the moment
the switch begins to conduct in reverse with the node near -0.8 V; those decks run through at
reltol=5e-4. A pull-up about three times stronger at that tolerance (600 and 800 um) reached
113 ps at tt for 4.4 mW more drive, and a wider low side would need less gate voltage; either is a
change of the solver settings or of the plan's switch budget.

Loss split of the open-loop stage (3.3 V, 150 mA, schematic, ``signoff sim benches/blocks.toml
power_stage --at losses=1``):

==========================  ======  ======  ======
loss (mW)                   tt      ss_hot  ff_hot
==========================  ======  ======  ======
drive                       36.2    34.5    38.3
switch conduction           24.5    34.9    22.9
windings                    15.8    15.2    16.0
body diodes (beyond rail)   6.3     8.2     7.0
overlap and the rest        14.0    17.4    15.3
source resistance           0.7     0.8     0.7
total                       97.5    111.0   100.2
efficiency                  64.86%  61.83%  64.23%
==========================  ======  ======  ======

With the switches at their rated lengths (PMOS 0.5 um, NMOS 0.6 um, same widths) the stage gave
58.94% at ss_hot against 61.83%, so the shorter lengths stay. The peak VIN to switch node is 4.33 V
at tt (4.26 V at ss_hot), the peak high-side gate to switch node 4.03 V and the low-side gate to
switch node 3.60 to 3.76 V, all above the 3.3 V rating of the hv devices, which the datasheet states.

The comparator stays at 2.7 ns
------------------------------

A comparator that stores its offset during SET was tried: a small input pair, switches that feed
COMP to both inputs during SET, coupling capacitors, and a second stage whose gates are tied to
their drains during SET. It reached 1.61 ns at tt and 1.36 ns at ff_hot and cut the kick on COMP
from 14.8 to 1.4 mV, but it gave no trip at ss_cold and ss_hot in the slow-ramp and maximum-duty
tests, and its offset over six samples at tt grew to 1.70 mV (1 sigma). The 0.8 ns SET pulse is
too short for the first stage to settle from saturation (about 0.3 ns time constant), so the
stored error depends on the last state, and zeroing for longer delayed the arming and cut the duty
to 32 to 35%. Single-ended PMOS gain stages saturated on the switches' release charge, and a NAND
trip gate added 6.5 mV of systematic offset. That design was not kept, and the loop is compensated
with the comparator's measured delay in its phase budget instead.

A wider, shorter input pair was tried next: 120 um by 1 um (120 um2 each) against 30 um by 2 um.
In weak inversion it lifts the first stage's gain from about 3 to 4.6, which divides the small
second pair's offset by more. On the comparator bench it gave 0.571 mV (1 sigma) over the six
samples at tt against 1.03 mV, a kick on COMP of 8.4 mV against 14.8 mV, and delays of 2.53 ns
(tt) to 3.46 ns (ss_hot), each a little faster than before, at 136 uA. A DC copy of the bench gave
about 0.74 mV over 20 seeds, so the pass on the six fixed samples had little margin. In the closed
loop at tt, however, it raised the gain from COMP to the output at 6 MHz from 1.96 to 2.87, which
put the crossover at 16.5 MHz and the margin at 31 degrees, against 12.0 MHz and 57.6 degrees with
the first pair in the same network (``loop_gain`` at tt, code 60, 150 mA). It was not kept, and the
offset row stays in ``signoff/pending``. Larger second and third pairs, longer input pairs, higher
loads without cascodes and a still wider pair were each slower by 0.1 to 1.8 ns for little offset
gained.

The extracted stage costs six times its schematic
--------------------------------------------------

Magic extracts every finger of the stage as a device of its own, 2794 of them against 98 in the
schematic, and the first closed-loop run on that netlist had not finished its first 550 ns after
ten minutes, where the schematic needs about eight. ``layout/merge_fingers.tcl`` merges fingers
with the same gate, bulk, model and length whose drain and source join the same two nets into one
device with the widths, junction areas and perimeters added and the finger count as ng, and copies
every parasitic capacitor unchanged. ``make extract`` writes it, and both configurations simulate
it through their ``extracted`` key, which signoff checks against the schematic and against Magic's
capacitance (pex passes). On it the open-loop stage gives 65.10% at tt against 64.98% on the
schematic. Magic extracts capacitance only here, so the wiring's resistance is not in these figures.

The loop-gain run failed its operating point
--------------------------------------------

After the changes above the loop-gain deck at tt failed its operating point (gmin and source
stepping failed, with a singular matrix at a node of the VIN undervoltage reference), while the
converter deck at the same point passed. The undervoltage comparator's hysteresis switch and the
POWER_OK hold form a latch that the operating point may settle either way. The closed-loop decks
now hold the detector's outputs, the hold node and POWER_OK at their running state by ``.ic``.

The loop was slower than the plan
---------------------------------

The loop-gain bench now runs its deck twice, without and with the tones, and subtracts the two
point by point before taking the Fourier terms (tones at 6, 14, 24 and 40 MHz, which no sum,
difference or third-order product of two or three of them reaches). On the first cut's network
it read ``|T|`` of 0.49 at 6 MHz at tt and 0.42 at ss_hot, so the crossover lay below 6 MHz at both,
where the earlier single-run reading had put it near 6 MHz at ss_hot and higher at tt: the drift
had pulled every reading toward 0 dB. An AC run of the error amplifier in its network at the same
tones (0.242 at 6 MHz at tt) divides out to the power stage's transfer from COMP to the output:
2.0, 1.0, 0.47 and 0.20 at the four tones, with phases of -64, -113, -133 and -185 degrees. The plan
assumed 6.7 through the coupled pair's overdamped resonance, which puts 5.3 at 6 MHz. The stage
behaves as about 4 ohm in series with the 20 nF instead of 1 ohm, because the ZVS timing makes the
duty depend on the winding current (a smaller valley current swings the node later), which damps
the output like a series resistance. From COMP the output then falls as about 12 MHz / f across
the tones, with about 4 ns of delay in all. The loop's split into its terms (see The loop's terms,
and three attempts at the model's margin) later showed that this reading holds what COMP does in
the loop: the stage's terms agree with the model's, and the difference is the modulator's.

A first redesign on the plan's model (R2 16 kohm and R3 40 kohm in rppd, C1 4 pF, C2 0.1 pF,
C3 0.2 pF) read 48.6 degrees at 13.6 MHz at tt. Its gain rose to 1.35 at 24 MHz, because the input
pairs put about 1.8 pF on the summing node, which at the network's impedance there peaked the
amplifier's response, and R2 over the rhigh divider moved the gain by 0.82 to 1.38 over the
corners, which put ff_hot near 16 MHz and under 30 degrees by the fitted model. Its ff_hot settling
run still drifted 1.6 mV over its last 100 ns.

The network now takes its mid-band gain from R2 over R3 in parallel with the divider. R3 is
4 kohm of rppd in series with 10 pF, so above about 2.5 MHz the input resistance is set by rppd,
and the gain R2 / (R1 || R3) with R2 2.7 kohm is about 0.8 at every corner (0.97 to 1.08 of tt by
the corner resistances). C1 of 14 pF puts the integrator's zero at 4 MHz, and C2 of 0.4 pF the pole
near 150 MHz. The summing node's impedance is four times lower, so its capacitance no longer peaks
the gain. The amplifier's own phase margin in the network is 51.7 to 57.0 degrees over the corners
(53.6 to 54.8 before), and the planted Miller-capacitor fault still takes it to 23.8 degrees.

With this network and the first comparator the loop reads 57.6 degrees at 12.0 MHz at tt. At
ss_hot it reads ``|T|`` of 0.76 at 6 MHz, so the crossover lies near 4.5 MHz, below the tones, and the
bench fails there by design rather than extrapolate. The gain from COMP to the output at 6 MHz is
about 0.9 at ss_hot against 2.0 at tt, where the first-cut stage gave 1.97 at ss_hot. The power
stage's real 1 ns timeout (1.66 ns at ss_hot) makes the duty depend more on the winding current at
the slow corner, which acts as a larger series resistance and lowers the stage's gain. A network
with enough gain for 8 MHz at ss_hot would put tt near 16 MHz with about 30 degrees, so the
slow-corner crossover stays in ``signoff/pending``: the stage's timing has to be made less
dependent on the current first. The 10 pF input branch also leaves a pole-zero pair near 0.6 and
3 MHz, whose slow tail showed in the settling runs (1.2 mV over the last 100 ns of 1 us at
ss_hot).

The start state follows each corner
-----------------------------------

The closed-loop decks held the slow states at values read at tt, so at the other corners the loop
spent the measurement window moving towards its own state. The decks now read the bench
temperature in their control block (``@rref[temp]``), pick their corner's entry of
``benches/settled.inc`` by VDDC and that temperature, and reset before the run. ``make settled``
writes the table from 1 us runs of each corner's closed loop at code 60 and 150 mA
(``benches/settle.sp``), and refuses a run still drifting more than 1 mV over its last 100 ns.
Other points move COMP by 0.15 V per volt of output and drop, and the ramp generator's states by
their slopes in VIN. Between the hand estimates and the runs, the ramp generator's integrator moved
by up to 0.07 V (0.47 against 0.53 V at tt), because the wider comparator input pairs load the
ramps more, and COMP by 60 mV at ss_hot.

The first writer opened the table before it had checked the runs, so a refused run left an empty
table, and every closed-loop deck then failed to start. It now builds the whole table first.

Supply and clock faults
-----------------------

``benches/faults.inc`` holds the fault runs at 150 mA into 8 ohm, picked by the including deck's
fault number. The regulating cases start from the closed loop's state at code 60, and until
100 ns the sequencer's pins are held at that code while the sequencer itself runs from reset on a
2 GHz bench clock, so that it holds code 60 and ready when it takes the pins over. Under VDDC loss
the pins follow the dying rail, as the sequencer's logic would. At tt and 3.3 V the 3 ns dip to
2.5 V restarted the drivers 116 ns after the dip with the code at 0, and the output peaked 0.6%
below 1.2 V; the 1 us clock stop restarted them 46 ns after the clock returned, at code 0, with the
output peak 0.09% above 1.2 V. The clock-stop run cost about 29 CPU-minutes, because the 20 ps step
limit holds through the microsecond in which nothing switches.

The loop oscillates at half load and at the low end of the range
----------------------------------------------------------------

The sign-off run of this network showed the converter oscillating near 22 MHz, with about 190 mV
peak to peak at the output, at tt, code 45 and 75 mA (0.805 to 0.994 V, one period about 45 ns).
The same appears at 75 mA at code 53 at tt, code 45 at ss_cold and every code at ff_hot (97 to
238 mV), and at code 45 with 3.6 V at every corner (137 to 161 mV); at code 60, 150 mA and 3.3 V
every corner is quiet (8.6 to 11.6 mV). At tt the loop reads 10.3 degrees at code 45 and 150 mA. At full load the loop has
about 6.5 dB of gain margin at tt (``|T|`` 0.47 at 24 MHz with -187 degrees). At lighter load and lower
duty the winding's valley current is more negative, the nodes swing faster and the duty depends
less on the current, so the ZVS damping that lowered the stage's gain falls away and the coupled
pair's 17 MHz resonance comes back. The network's flat mid-band gain of 0.8 then leaves ``|T|`` above 1
where the phase passes -180 degrees.

The stage's gain from COMP therefore moves by about 3 over the corners and by more over load,
which no fixed network covers: a gain low enough for half load puts the full-load crossover near
3 MHz, and one high enough for 8 MHz at ss_hot oscillates at half load. The fix belongs in the
stage or the control: a duty that depends less on the winding current (a shorter hold, or a
timeout that does not act in normal ZVS operation), or a current-mode inner loop that sets the
damping itself. Until then the rows that read these points stand in ``signoff/pending``.

The sequencer through OpenROAD
------------------------------

``flow/sequencer.tcl`` (``make flow``) runs the stock OpenROAD flow on ``rtl/sequencer.sv`` with
the ihp-sg13g2 platform and sg13g2_stdcell, through detailed routing, in build/flow. The clock is
10 ns on clk, and every cell and net is derated by 5% early and late (``flow/sequencer.sdc``). The
flow repairs timing at the slow and fast corners with 0.1 ns of setup margin and 0.2 ns of hold
margin. The die is
140 um square with a 100 um core placed 20 um inside it, which leaves room for the platform's
power ring. The clock tree clusters at most 8 registers on a leaf, because the Liberty fanout
limit of 8 holds on clock nets too. After routing, the script extracts the design with the
platform's rules, scales the RC by 1.11 at the slow corner and 0.89 at the fast one, and times
each corner in its own OpenROAD run with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty. The routing violations are those that detailed routing reports, and the antenna
violations are those that ``check_antennas`` finds on the routed design.

The routed block has 284 cells, 23 of them registers, in 3709 um2 (39% of the core). Hold repair
after the clock tree inserted 20 buffers. A run costs about 3 minutes of wall time and 4.3
CPU-minutes on two threads.

===========================  ======  ======
Slack (ns)                   slow    fast
===========================  ======  ======
setup, with recovery         3.952   5.051
hold, with removal           0.554   0.196
===========================  ======  ======

The worst slack, 0.196 ns, is the hold check of the code register at the fast corner, and detailed
routing and the antenna check leave no violation. With 0.1 ns of hold margin the first run met
every check too, but its worst slack was 0.100 ns on the removal check from rst_n at the fast
corner, so the margin was raised to keep clear of the extraction's spread.

What the sign-off run showed
----------------------------

The whole sign-off on a clean clone (``make test``, both configurations at once) took 95.8 minutes
on 8 cores. All 56 converter runs, the load steps and the loop-gain runs finished. At code 60,
150 mA and 3.3 V the converter on the extracted stage reads 62.6 to 64.8% over the corners, -0.31
to +0.60% of output error and 8.6 to 11.6 mV of ripple, with the drift and load-error rows met
there and in the six mismatch samples. The load step undershoots by 53 to 95 mV, but on an output
that moves by 13 to 55 mV before the step, because the 75 mA state oscillates. The low side stays
below ground 347 to 474 ps per edge on the extracted stage against 205 ps on the schematic in the
open-loop bench, because the extracted gate nodes carry their wiring capacitance. With VDDC gone
at 3.6 V no switch conducts (21 nA in the windings), but 10.4 uA still flows from VIN, against a
3 uA project row (found and fixed later: see "The BIAS_EN shifter held the divider on"). VIN arriving 2 us late, the dips and the clock stop all
restart the drivers at code 0, with output peaks of +1.9 to +2.9%, but both dip runs then stop with
"timestep too small" at the stage's low-side hold device, as the start-up runs at tt and ss_cold
do. The power stage's own configuration passes DRC, LVS, extraction and its planted fault, but its
efficiency row is not run, because its deck uses no VDDC, which signoff wants stated in the locked
row's reason.

Runs that needed a second try
-----------------------------

- The start-up deck with a 50 ps step failed its operating point at ss_cold (gmin and source
  stepping, then the transient operating point), where the same deck with a 0.2 ns step passed it
  and stopped at 667 ns instead. The deck keeps the 0.2 ns step, and the stop stands in
  ``signoff/pending``.
- The first VIN-late run ended 400 ns after VIN arrived and found no DRV_EN edge. The sequencer
  restarts 576 ns after VIN arrives (the undervoltage detector, the POWER_OK hold and the
  sequencer's synchronisers in turn), so the run now ends at 2.6 us.
- The first CI start stopped after 38 s: ``signoff extract`` read the stage configuration, whose
  ``extracted`` key names the merged netlist that the same step was about to write. The step now
  clears that key (``-D merged=``), so Magic's own extraction is written first.
- The first run-time table of the CI run failed on the stage's configuration, whose bench had not
  run; ``.ci/run`` prints the table for the converter-level configuration only, and the stage's
  configuration prints its own check times.
- The row table's generator (``doc/rows.tcl``) failed on the CI run's values table: it split the
  lines at every comma, while signoff quotes a field that holds one (the mismatch rows' "3sigma of
  6 samples"), and it knew no netlist "configured", which signoff gives the project's own
  commands. It now reads the table as CSV, labels the model, RTL and flow rows by what they read,
  and names the power stage as extracted in the rows of benches whose cells say so, since signoff
  calls any run schematic in which a cell is still a netlist. Its tests cover each case.

Figures only from a settled window
----------------------------------

The converter's post script printed the mean of its window whatever the output did, so at the
points where the loop oscillates near 22 MHz the accuracy rows read -0.01 to +1.92% and were met,
on an output that swung by 97 to 238 mV. The post scripts of the converter and the load step now
judge their own window before they give a figure. The window is the last 10 cycles of the
converter run and the six cycles before the load step, and it counts as settled when all of these
hold:

================================================================  ===============  ============
Check                                                             Printed as       Limit
================================================================  ===============  ============
mean over the second half of the window less that over the first  drift_mv         within 2 mV
phase currents' sum against the load, over the window             load_error_pct   within 1%
largest less smallest of the 10 ns means of the output            cycle_spread_mv  at most 4 mV
================================================================  ===============  ============

Each 10 ns mean holds two periods of the 200 MHz output ripple, so the ripple drops out of it,
while a 22 MHz oscillation moves the means by most of its swing. At tt, code 60, 150 mA and 3.3 V
the spread reads 1.6 mV, most of it from the 0.9 mV drift, and at code 45 and 75 mA it reads
160 mV.

These three figures are always printed. When any check fails, the script prints one line for each
failed check in place of every other figure, for example "no figure: the output's cycle means
span 160 mV". Such a line holds no equals sign, so signoff does not read it as a figure, and each
row on a withheld figure stands as not measured. The load-step deck writes the output and the
currents from 38 ns on, and its post script measures the undershoot, the shift and the drift that
the deck's own measure lines gave before. Only the undershoot is withheld there. At tt the 75 mA
state before the step moves by -13.5 mV with a spread of 23.8 mV, so the undershoot row (53 mV
when it was read regardless) now stands as not measured.

The power path of the drawn stage
---------------------------------

Extraction here is capacitance only, so the metal between the pins and the switches is in no
simulated figure. It was counted by hand from ``layout/power_stage.tcl`` and the drawn positions
that the script prints (``make layout``), with the kit's typical sheet resistances (Metal1
0.110 ohm per square, Metal2 to Metal4 0.088). Each phase is 285 um long, with the VIN and GND
pins only at the mirror axis, the high-side array from x = 1 to 102 um and the low-side array from
x = 1 to 62 um, at the far end. A rail drawn as Metal1 to Metal4 in parallel is 0.0232 ohm per
square. An array fed from one end of its own length L sees about L/3 of it, and the run from the
array's end to the axis is taken whole.

=====================================  =============================  ==========  ===========
Path, per phase                        Drawn                          Squares     Resistance
=====================================  =============================  ==========  ===========
VIN pin to high-side source            6.05 um M1-M4, 183 + 101/3 um  35.8        0.83 ohm
low-side source to GND pin             4.05 um M1-M4, 223 + 62/3 um   60.1        1.39 ohm
high-side drain to SW pin              10 um Metal3, 101/3 um         3.4         0.30 ohm
low-side drain to SW pin               10 um Metal3, 62/3 um          2.1         0.18 ohm
=====================================  =============================  ==========  ===========

The high-side path is 1.13 ohm and the low-side path 1.57 ohm per phase, against switches of about
1.9 and 1.0 ohm. With the plan's 76 mA rms in each switch this costs about 2 x 0.076^2 x 2.70 =
31 mW at 150 mA, which would take the converter's 64.8% at tt to about 58% and the 62.6% at
ss_hot to about 56.5%, both under the specification's 60%. The switch-node track carries the
phase's 75 mA average in 10 um of Metal3 (7.5 mA/um against the tech LEF's 2 mA/um, 3.75 times)
and the GND rail about 48 mA in a stack rated for 28 mA (1.7 times). The count agrees with the
review of the drawn stage. The efficiency figures of that drawing left it out.

The stage is now drawn with its power path on the top metals (``layout/power_stage.tcl``). Each
switch is picked from the netlist as the largest device from its node to its rail and placed at
the outer end of its row. Via1 to Via4 are stacked on every contact column up to two Metal5 bands
per subrow, TopMetal1 stripes (4 um on a 6 um pitch) cross the bands with the two nets in turn,
and TopMetal2 carries a VIN band over the high side, a GND band over the low side and a switch-node
band across the channel between them, with the pins drawn on the bands. The switch-node band has a
5.2 um slot along the channel, because TopMetal2 wider than 30 um needs a slit (Slt.c). The driver
rails are strapped to TopMetal2 along the whole row. The old 10 um Metal3 switch-node track now
feeds three gates only and is drawn at 0.5 um. The stage is 54,791 um2 (60,435 before), DRC and
LVS clean, and the floating-gate fault still fails LVS. VIN, GND, SW1 and SW2 each appear twice in
the top cell, once over each phase.

The count, per phase, uses Metal4 and Metal5 at 0.088 ohm per square, TopMetal1 0.018 and
TopMetal2 0.011, 9 ohm per cut of Via1 to Via4, 2.2 ohm per TopVia1 and 1.1 ohm per TopVia2. The
cuts were counted on the written GDS with a KLayout script (12 cuts of each of Via1 to Via3 per
column and subrow, 5 Via4 cuts per column and band). A band fed from stripes on both sides takes
a third of each piece, and each TopMetal2 band is taken as fed at its far end.

=====================================  ===========================================  ===========
Path, per phase                        Largest terms                                Resistance
=====================================  ===========================================  ===========
VIN pin to high-side source            TopMetal2 band 0.021, Via1 to Via3 0.009      0.063 ohm
low-side source to GND pin             Via1 to Via3 0.016, TopVia2 0.016            0.087 ohm
high-side drain to SW pin              TopMetal2 band 0.015, Via1 to Via3 0.009      0.054 ohm
low-side drain to SW pin               TopMetal2 band 0.027, Via1 to Via3 0.016      0.092 ohm
=====================================  ===========================================  ===========

Every path is within 0.1 ohm. The macro's netlist (``cells/norphase.spice``) carries them as
lumped resistors beside the stage: 0.063 ohm at VIN, 0.087 ohm at GND and 0.092 ohm at each switch
node (the larger drain path), so every converter figure counts them while the controller keeps its
own ground. The high sides never conduct together below 50% duty, so one VIN resistor is exact;
the low sides overlap, so the shared GND resistor overstates the loss a little. At the plan's 76 mA
rms in each switch the count is worth about 3.4 mW at 150 mA, against 31 mW before.

Every power net is within the tech LEF's DC density at the phase's 75 mA average: its narrowest
point is the end of a Metal5 band beyond the last stripe of its net, at 46% of its limit on the
low side (162 mA) and 35% on the high side (214 mA). At the 0.25 A peak of the winding current,
which is no DC figure, those ends would stand at 154% and 117% and the low side's TopVia1 at 112%.

Where a converter run spends its time
-------------------------------------

A converter run at tt, code 60, 150 mA and 3.3 V costs 278 CPU-seconds on an idle machine for
its 300 ns. Runs of 30 ns of the same deck, made by hand with one ngspice thread, show where it
goes: 2044 time points (about 15 ps each, 13% rejected) at 3.5 iterations each, and 78% of the
analysis time in the device loads of the controller's PSP and r3_cmc instances. The same 30 ns on
the schematic stage cost 31 s against 26 s on the extraction, so the extraction's 450 capacitors
are not the cost.

========================================  ===============  ==========================================
change, 300 ns unless stated              CPU time         effect on the figures
========================================  ===============  ==========================================
as built (gear, reltol 1e-3, 20 ps cap)   278 s            reference
largest step 0.5 ns instead of 20 ps      261 s            ripple 10.0 mV against 10.6 mV
capacitors under 0.2 fF dropped           285 s            none
trtol 20                                  stopped          'timestep too small' at a pad diode at 3.8 ns
trapezoidal rule, 30 ns                   38.6 s           17% fewer time points, against 40.4 s
200 ns, window from 100 ns                about 190 s      ss_cold, ss_hot and ff_hot fail the settled
                                                           checks (spread 6.8, 22.7 and 4.8 mV)
========================================  ===============  ==========================================

The step is set by the truncation error of the switching edges, not by the cap, and a shorter run
leaves the slow corners unsettled, so the converter deck stays at 300 ns. The fault benches are
different: with the clock stopped or a rail gone nothing switches for a microsecond, and the 20 ps
cap held every step there. Their largest step is now 1 ns, and the clock-loss run at tt costs
894 CPU-seconds, with its rows still met (peak +2.15%, restart at code 0).

The sign-off on the CI machine
------------------------------

The machine that CI now runs on is about 1.9 times slower per thread than the one of the figures
above: the same converter run (tt, code 60, 150 mA, 3.3 V, 300 ns) took 528 CPU-seconds there
against 278. The whole CI run of 789885f had not ended after 126 minutes, and CI's own run of the
same tree stopped at its 120-minute limit. Its table of run times gave 8 to 11 CPU-minutes for each
of the 56 converter runs, 28.5 to 33.5 for each loop-gain run, and the clock-loss and VDDC-loss runs
near their 40-minute limit: about 1060 CPU-minutes in all.

Runs of 40 ns of the converter deck, made by hand with one ngspice thread on this machine, gave
nothing that changes the cost per switching nanosecond by more than about 10%:

============================================  ================================================
change, 40 ns from the table                  result
============================================  ================================================
as built                                      2719 time points, 9610 iterations, 75 s alone
KLU solver                                    stops: it cannot build the matrix entry that
                                              the .ic on the sense node needs (see below)
largest step 100 ps instead of 20 ps          2190 time points; 9% less time over 300 ns
trapezoidal rule                              2229 time points, about 10% less time
trtol 10, chgtol 1e-13 or vntol 1e-5          within 10% either way, and with abstol 1e-10
schematic stage in place of the extraction    2873 time points, the same time
============================================  ================================================

With the 100 ps cap the median step in a settled cycle is still 18 ps and 74% of the steps are
under 30 ps, spread over the whole cycle; the node that sets the truncation error is a different
internal PSP node (source, bulk or gate) of the stage, the comparators or the ramp generator from
step to step. The 3485 equations come from 726 PSP and r3_cmc instances with their internal nodes
(214 of them in the reference DAC's string and tree), and their loads take 82% of the time. So the
cost per switching nanosecond stays at about 1.8 CPU-seconds, and the sign-off was cut by what it
simulates:

- The fault runs' 2 GHz bench clock, which brings the sequencer to its target before the handover
  at 100 ns, was a pulse source that kept running to the end of the run: a breakpoint every
  0.125 ns that held the step near 20 ps through the idle microsecond, whatever the 1 ns cap. It
  now stops after its 200 pulses. The clock-loss run at tt fell from 1821 to 802 CPU-seconds
  (peak +2.13% against +2.15%, restart at code 0 in both); the VDDC-loss run from 2233 to 1343
  (the same figures: peak +2.95%, 10.4 uA from VIN, 18 nA in the windings); the VIN-late run, which
  had not ended within 40 minutes, ended in 1185 (restart at code 0, 576 ns after VIN); the 300 ns
  and 3 ns dips stop at the low-side hold device as before, at 836 and 326 ns, after 1280 and
  788. The benches have 45 and 30 minutes, twice the longest run.
- The start-up runs stop at 10 minutes: the runs at tt and ss_cold stopped with 'timestep too
  small' after 15 and 18.5, the others ran into their 40-minute limit, and a whole 2.2 us run
  would need about 60. They now stop at 2 minutes, since a run stopped at 10 gave nothing more.
- The start table (make settled) was written again from the present design, the first time on the
  extracted stage: its COMP levels had moved by +11, +45, +15 and -20 mV at tt, ss_cold, ss_hot and
  ff_hot since it was last written. It is now read at 3.3 V at every corner, where the efficiency
  rows are judged: between 3.0 and 3.6 V the settled COMP moves by -0.15 V/V at ss_hot and
  -0.094 V/V at ff_hot, which the old start left out, and the decks now move the start by
  -0.12 V/V. make settled's bench had the default 30-minute limit, which stopped three of its four
  1 us runs; it now has 60.
- Every closed-loop deck told ss_hot from ss_cold by the temperature of a bench resistor, read in
  the control block before any analysis, when ngspice still gives -273.15 C. So every ss_hot run
  has started from the ss_cold entry of the table, and two ss_hot settle runs from different ss_hot
  entries gave the same log to the last digit. The decks now read the .temp card's value ($temp).
- The converter deck reads its ten cycles after 100 ns of settling at tt and ff_hot and after
  200 ns at the slow corners, instead of 198 ns everywhere. From the new table, tt settles by
  100 ns at 3.3 V (drift -0.29 mV, cycle means within 2.7 mV, 65.06%) and so does ff_hot (0.83 mV,
  1.1 mV, 64.45%). After 100 ns the slow corners do not settle even from their settled entries:
  ss_cold moved by -2.56 mV with its means spread over 4.6 mV, ss_hot by -1.74 mV over 3.4 mV.
  After 200 ns they read -0.42 mV over 0.69 mV (64.33%) and 0.06 mV over 0.29 mV (62.43%). tt at
  3.0 V moved by -1.6 mV after 100 ns with its means spread over 5.8 mV, and ff_hot at 3.6 V swung
  by 43 mV, as it does after 198 ns.
- In the sign-off run of 5cd09f0 the four points at 3.3 V settled (drift -0.29, -0.33, +0.10 and
  +0.83 mV at tt, ss_cold, ss_hot and ff_hot; 65.06, 64.29, 62.42 and 64.45%, without the power path), but of the ripple
  points only ss_hot at code 60 and 3.6 V gave a figure (14.0 mV): the 3.0 V points, started from
  the 3.3 V table through its VIN slopes, had not settled, the 3.6 V points oscillate or swing as
  before, and ss_cold at code 60 and 3.6 V stopped with 'timestep too small' at the PH1 node
  5.8 ns after its start. The 50 converter runs of the specification's rows took 360
  CPU-minutes (5.4 to 10.4 each) against about 470 from 198 ns.
- The KLU stop came from one .ic alone, the one on the sense node: that node hangs on the bench's
  0 V source (or the loop-gain tones) and the amplifier's gate, so its matrix has no diagonal entry
  for the .ic to use, and KLU cannot add one after the matrix is built. The sense node follows the
  output through that source anyway, so its .ic was redundant and is gone. With it gone, KLU runs
  every bench of the sign-off; over 40 ns from the table at tt it took 61.7 s against 82.4 s with
  the default solver (this machine, one thread, the same 2364 time points), and the whole converter
  run at tt, code 60, 150 mA and 3.3 V took 5.36 CPU-minutes against 7.5 in the sign-off of 5cd09f0,
  with the same figures to four digits (65.0619% in both, drift -0.286 mV against -0.2856 mV, cycle
  means over 2.725 mV in both, ripple 11.829 mV against 11.8285 mV). KLU is now the solver of every
  bench of the sign-off and of make settled; the power stage's own configuration keeps the default.
  Under the sign-off's eight parallel runs the gain did not hold: in the whole CI run of a1c01f1
  the converter runs took 5.2 to 10.4 minutes (8.0 at tt, code 60, 150 mA, 3.3 V), as before
  with the default solver. The machine has 8 vCPUs with 8 MiB of shared L3, so eight runs at once
  are bound by memory, not by the solver's arithmetic. That run took 6257 s in all against 7340,
  mostly from the row order and the shorter loop-gain runs (27.6 to 32.7 CPU-minutes against 34
  to 39).
- In the same run the loop-gain run at tt and code 45 (150 mA) failed its transient operating
  point after 0.7 minutes ('timestep too small' at the initial time point, at a switch-node pad
  diode), where the run before the power path was redrawn and the low side armed earlier read
  10.3 degrees. The start is the closed-loop table's code-60 entry moved to code 45; the cause is
  not found yet, and the row stays in signoff/pending.
- The loop-gain run cannot drop its run without tones: taking each side's least-squares line
  through the window in place of the quiet run, on the five loop-gain runs of the 5cd09f0
  sign-off, moved |T| at 6 MHz from 3.53 to 1.88 at tt and code 45 and from 0.61 to 0.95 at
  ss_cold, and the margin at tt and code 45 from 9.9 to 32.3 degrees. What the quiet run takes off
  is not a line: the start's settling and the loop's own swing near 22 MHz lie under the tones.

The BIAS_EN shifter held the divider on
--------------------------------------

With VDDC gone at 3.6 V, 10.4 uA still flowed from VIN (supply_faults, fault 1, tt). The level
shifter of BIAS_EN is a pair of hv NMOS pull-downs under two cross-coupled hv PMOS. Once VDDC falls,
BIAS_EN and its inverse both sit at 0 V, neither NMOS conducts, and the output that held the
divider switch on floats where it was, so the 20 units of 15.7 kohm stay across VIN (3.6 V over
314 kohm is 11.5 uA). A hand deck of the level shifter alone (not kept in the tree), with VDDC
ramped to 0 in 1 us and BIAS_EN following it, gave 10.41 uA as built at tt, 15.8 uA at ff_hot and 7.2 uA at ss_cold.

A long hv PMOS (0.3 um by 30 um, gate at ground) now pulls that output to VIN whenever neither
NMOS holds it. In the same bench the current from VIN without VDDC fell to 0.46 nA at tt, 1.3 nA
at ff_hot and 0.34 nA at ss_cold, at a cost of 1.2 uA (1.1 to 1.4 uA over the corners) from VIN
while the converter is enabled, which the enabled NMOS sinks with its output at 1.8 mV. A shorter
PMOS (10 um) cost 3.6 uA. The VDDC-loss run at tt on the extracted stage then read 0.151 uA from
VIN (limit 3 uA), 0.31 uA in the windings, and an output peak of +2.45% against +2.95% before:
the divider now lets VFF fall as VDDC goes, which shortens the ramps. The level-shifter bench at
ss_hot and the shutdown bench at tt read as before (shifter delays 1.076 and 1.064 ns, 0.85 nA
from VIN in shutdown).

The real-number model
---------------------

``model/norphase.sv`` steps the coupled pair, the output capacitor and the type-III network
between switching events, with at most 0.5 ns between steps. The ``model`` bench takes its
figures from block runs at the same corner: switch resistances, edge delays, reverse conduction
and drive charge from the extracted stage, the modulator's duty per volt of COMP and the
comparator delay from the ramp generator loaded by both comparators, and the amplifier's gain and
bandwidth in its network. At tt the model reads 63.9% at 3.3 V, 1.2 V and 150 mA against 64.8% on
the transistors with the extracted stage, an error of 0.82 points.

The model's loop is faster than the transistors'. From the same tones at the divider top (code 60,
150 mA, tt) its gain from COMP to the output is:

=========  ===========  ===============================
Tone       Model        Transistors (extracted stage)
=========  ===========  ===============================
6 MHz      3.48         2.0
14 MHz     1.81         1.0
24 MHz     1.05         0.47
40 MHz     0.57         0.20
=========  ===========  ===============================

The model's gain is 1.7 to 2.9 times the transistor figure, and the ratio grows with frequency.
Its crossover therefore sits near 20 MHz against 12 MHz on transistors, and its least margin over
codes 45 to 60 at tt is 35.7 degrees (code 60, 75 mA), where the transistor bench reads 57.6
degrees at code 60 and 150 mA. At ss_cold the model reads 46.1 degrees. The split of the loop into
its terms (next section) shows where the difference lies: in the modulator as the loop drives it,
not in the stage.

The ripple against the inverse coupling k (3.3 V, 150 mA, model at tt) is written by the bench to
``ripple_vs_k.txt`` in its run folder. It rises from 2.6 to 11.3 mV at code 60 as k goes from 0 to
0.8, and from 6.2 to 22.4 mV at code 45, because the inverse coupling lowers the common-mode
inductance that the output sees.

The loop's terms, and three attempts at the model's margin
----------------------------------------------------------

The loop-gain bench now also saves COMP, both PWM signals, both switch nodes, VIN and VDDC, and its
post script prints the loop as four terms at each tone: sense to COMP (the amplifier in its
network), COMP to the PWM duty (the modulator), the PWM duty to the switch nodes' duty over VIN
(drivers and switches, with the winding current's IR drop and edge timing), and the nodes' duty to
the output. The model bench prints the same four terms from the model at code 60, read from the
model's running integrals of its PWM signals and switch nodes. At tt, code 60, 150 mA and 3.3 V
(transistors: the loop_gain bench on the extracted stage through ``signoff sim``, its deck copied
once more to save the ramps and the clock; model: ``model/norphase.sv`` with the tt parameters in
``model/norphase_params.svh``), magnitude at phase in degrees:

=====  =============  =============  ==============  ==============  ==============
Tone   Side           Sense to COMP  COMP to PWM /V  PWM to node     Node to output
=====  =============  =============  ==============  ==============  ==============
6      transistors    0.840 at 164   0.896 at -7     0.586 at -40    3.65 at -19
6      model          0.828 at 166   1.573 at 2      0.569 at -38    3.88 at -24
14     transistors    0.894 at 150   0.935 at -11    0.261 at -27    4.12 at -64
14     model          0.818 at 160   1.597 at 4      0.242 at 5      4.69 at -104
24     transistors    0.825 at 125   0.925 at -18    0.288 at 12     2.16 at -126
24     model          0.802 at 148   1.557 at -13    0.347 at 32     1.95 at -142
40     transistors    0.633 at 99    0.897 at -29    0.475 at 13     0.67 at -155
40     model          0.759 at 126   1.463 at -1     0.815 at 33     0.48 at 174
=====  =============  =============  ==============  ==============  ==============

The amplifier and the two stage terms agree within about 15% in magnitude below 40 MHz. The
modulator does not: in the loop it gives 0.90 to 0.94 of duty per volt of COMP, against 1.57 in
the model and 1.68 on the modulator bench, where COMP comes from a source through 100 ohm. The
saved waveforms show why. Each ramp's reset (0.81 V to 0.30 V in about 0.3 ns, 0.4 ns after its
clock edge) turns on the COMP-side device of its comparator's input pair, whose gate charge comes
from COMP: COMP falls by about 38 mV within 0.4 ns and recovers over about 2 ns. Phase 1's ramp
crosses COMP at 530.5 ns, 0.2 ns before phase 2's reset at 530.7 ns, and its PWM falls at 532.2 ns.
At code 60 and 150 mA every crossing lies within a few tenths of a nanosecond of the other phase's
reset, so the kick adds 38 mV of overdrive while the comparator is still deciding, and the trip is
drawn toward the reset's fixed time: the duty follows COMP at about 0.57 of its bench gain. The
modulator term also lags by 11 to 29 degrees at 14 to 40 MHz, and the amplifier term by 10 to 27
degrees more than the model's. A lower code or a lighter load moves the crossing earlier, away
from the other reset, so the modulator's gain should rise toward its bench figure there; the trial
below shows that this is not what makes the loop oscillate at light load. The stage is not the
cause of the low gain: the earlier reading of a 4 ohm stage came from dividing the loop gain by an
AC run of the amplifier with the ramps held at DC.

The whole sign-off run of tree 789885f (clean clone, the design as above) printed the same terms
at the other corners, code 60, 150 mA and 3.3 V, extracted stage, magnitude at 6, 14, 24 and
40 MHz:

========  ===================  ======================  ======================  ======================
Corner    Sense to COMP        COMP to PWM /V          PWM to node             Node to output
========  ===================  ======================  ======================  ======================
tt        0.84, 0.89, 0.83,    0.90, 0.94, 0.93, 0.90  0.59, 0.26, 0.29, 0.48  3.65, 4.12, 2.16, 0.67
          0.63
ss_cold   0.80, 0.77, 0.67,    2.06, 2.11, 2.10, 2.06  0.10, 0.04, 0.06, 0.15  3.22, 3.90, 1.98, 0.62
          0.53
ss_hot    0.84, 0.79, 0.68,    1.95, 2.06, 2.02, 1.94  0.15, 0.06, 0.08, 0.22  3.24, 3.78, 2.02, 0.63
          0.53
ff_hot    0.90, 0.91, 0.91,    1.16, 1.13, 1.15, 0.92  0.57, 0.34, 0.33, 0.58  5.21, 3.57, 2.29, 0.60
          0.66
========  ===================  ======================  ======================  ======================

So the kick's pull on the modulator is a tt and ff_hot matter: at ss_cold and ss_hot the modulator
gives 1.9 to 2.1 of duty per volt, near its ideal figure, and the slow corners' low loop gain
comes from the PWM-to-node term instead, which falls to 0.04 to 0.15: there the switch nodes' duty
hardly follows the PWM duty, as if the edge timing of the drivers and switches, not the PWM,
set where the node switches. That term is the next place to look for the slow corners; it is not
read yet why it falls.

Three changes to the model were tried against model_stability, each run over codes 45, 53 and 60
at 150 and 75 mA at tt with the tt parameters (a trial copy of the model, not kept):

1. A 38 mV step down of COMP at each phase's clock edge, the comparator still ideal with its fixed
   delay: the least margin fell from 35.7 to 8.4 degrees (code 60, 75 mA) and ``|T|`` at 6 MHz
   (code 60, 150 mA) rose from 2.88 to 3.99, away from the transistors' 1.61. An ideal comparator
   has decided before the kick, and a crossing after it rides COMP's recovery, whose rising slope
   takes from the ramp's and raises the gain.
2. A comparator that trips when the integral of its overdrive since the crossing reaches that of
   a clean ramp over its measured delay, without the kick: the least margin rose to 39.0 degrees
   (code 60, 75 mA), and ``|T|`` was 2.82, 1.46, 0.84 and 0.43 at the four tones, no nearer the
   transistors.
3. The integrating comparator with the 38 mV kick: the least margin fell to 26.5 degrees and ``|T|``
   at 6 MHz rose to 3.24. In the model the clock edges fall exactly at 0 and 5 ns, so its
   crossings at code 60 straddle the kick instead of leading it by 0.2 ns as on transistors.

A run with the modulator's gain set to the loop's 0.92 per volt (not a block figure, read from one
closed loop) gave ``|T|`` of 1.66, 0.85, 0.49 and 0.25 at the four tones against 1.61, 0.90, 0.47 and
0.18 on transistors, and margins of 72 to 83 degrees over the codes and loads, above the
transistors' 57.6, because the model lacks 7 to 34 degrees of the lag that the transistors'
amplifier and modulator terms show at 6 to 24 MHz.
So the model's magnitude error is the modulator's, and a model that follows the transistors must
carry the kick's pull on the trip, which depends on where the crossing falls, and the amplifier's
extra lag; or the design must keep the kick off COMP, so that the modulator's gain in the loop is
its block figure, which the model already takes. model_stability stays in ``signoff/pending`` with
these three attempts. Since the row fails on the clean design, the planted comparator-tail fault,
aimed at it, is not caught.

A trial: each comparator takes COMP through its own RC
------------------------------------------------------

The kick was reproduced on the modulator's block deck at tt (``benches/model/modulator.sp`` with
COMP stepped over 0.48, 0.51 and 0.54 V): with COMP driven through 100 ohm the duty moved by 1.61
per volt, through 1 kohm by 1.01 and through 2.7 kohm by 0.80, so the gain falls as COMP's source
impedance lets the kick grow. A trial design gave each comparator 1 kohm of rppd from COMP into
1 pF of MIM capacitance at its gate: the reset's kick then lands on the comparator's own capacitor,
and on the same deck the gain was 1.68 per volt through 100 ohm and 1.60 through 2.7 kohm.

With the modulator's gain in the loop about 1.7 times higher, the trial lowered the network's flat
gain by 0.56 (R2 from 2.7 to 1.5 kohm, C1 from 14 to 25.2 pF, C2 from 0.4 to 0.72 pF, keeping the
zero at 4.2 MHz and the pole near 150 MHz). The higher feedback factor took the amplifier's own
margin in the network to 38.1 to 43.7 degrees over the corners (error_amp_ac), and a Miller
capacitor of 16 um square instead of 13 brought it to 47.1 to 50.8 degrees. The loop-gain bench at
code 60, 150 mA and 3.3 V on the extracted stage, with the RC, the new network and the 13 um
capacitor, read 52.6 degrees at 12.2 MHz at tt (57.6 at 12.0 before) and 55.1 degrees at 11.7 MHz
at ff_hot (22.0 at 18.2 before), with the modulator's term at 1.56 to 1.58 per volt at tt and 1.44
to 1.59 at ff_hot, its block figure.

The trial did not end the light-load oscillation: the converter at tt, code 45, 75 mA and 3.3 V
still swung near 22 MHz, about 120 mV from peak to peak (its 10 ns means spanning 90.6 mV, against
160 mV before), with the phase currents 4.1% off the load. The model with the trial's network reads
78 to 88 degrees at tt over codes 45 to 60 and both loads, so it does not show the oscillation
either; its cause is not found yet.

The trial was then run through the whole sign-off from a clean clone, stopped after 40 of its
converter runs had ended, and taken out again: the closed-loop decks start from
``benches/settled.inc``, which holds the old design's settled states, and with the new network most
runs at the slow and fast corners had not settled when their window opened (the output's mean moving
by 2.4 to 8.8 mV through the window), so their figures were not read, where the old design gives
efficiency and ripple at code 60 at every corner. Of those 40 runs 5 gave figures; at tt, code 60
and 3.0 V the output read 3.58% low, and at tt, code 45 and 75 mA, with the 16 um Miller capacitor,
the 10 ns means spanned 139 mV. The change needs ``make settled`` on the new design, and the 3.0 V
error explained, before a whole run can judge it, and stays a trial until then.

The soft start has a floor near 0.45 V in the model
---------------------------------------------------

The start-up plot (``make plots``, the model at tt under the sequencer into 8 ohm, read from
``tb/startup_trace_tb.sv``) shows the output jump to 0.43 V within 50 ns of the first code step and
stay at 0.455 V until the code passes 23, where the code's target (0.46 V) meets it; from there
the output follows the code to 1.2 V. Cause: the PWM pulse cannot be shorter than the comparator's
delay (1.85 ns in the model at tt, 2.57 to 3.67 ns over the corners on the transistors) plus the
driver's edge delays, so the least duty is about 14% and the least output about 0.45 V from
3.3 V. Within the specified 0.90 to 1.20 V the duty is at least 25%, so regulation is not
affected; the start-up is, since the first 23 codes of the soft start do not set the output. The
transistor start-up runs stop at 621 ns at tt (see ``signoff/pending``, startup_time), so they do
not yet show whether the transistors share the floor. Fix, not built yet: a comparator within its
1 ns budget would lower the floor to about 0.2 V (0.7 ns of node-high time in 10 ns), and
skipping pulses while the duty asked for is below the least one would remove it; until then the
floor stands in ``signoff/pending`` as soft_start_floor.
