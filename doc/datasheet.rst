norphase datasheet
==================

norphase is a two-phase interleaved buck converter hard macro for the core rail of an IHP SG13G2
processor. It steps a 3.0 to 3.6 V input down to a programmable 0.90 to 1.20 V at up to 150 mA.
Each phase switches at 100 MHz, 180 degrees apart, into an inversely coupled inductor pair and a
20 nF output capacitor outside the macro. The power stage switches at zero voltage: the coupled
pair's ripple carries each switch node to the opposite rail in the dead time, and a switch-node
sense holds off each final driver until its node gets there, with a 1 ns timeout.

Functions
---------

- Voltage-mode control with a type-III error amplifier, whose mid-band gain is a ratio of rppd
  resistors, and a 6-bit resistor-string DAC of 10 mV steps from VREF, so the output is twice the
  DAC level in 20 mV steps.
- Two ramps regulated to 0.15 x VIN, so the modulator gain is a ratio over input, process and
  temperature, and two PWM comparators, one for each phase.
- A power stage with a PMOS high side and an NMOS low side in each phase, drawn in Magic from the
  kit's device generators, the two phases mirrored about a common axis.
- A SystemVerilog sequencer that enables the bias, waits 20 clock cycles, and steps the code from 0
  to its target (two cycles a code, four for the last ten) as a soft start, and back down at
  power-down.
- A VIN undervoltage detector, a missing-clock detector and a VDDC-present detector. A cause of
  5 ns or more takes POWER_OK low for at least four clock cycles; a 2 ns VIN dip at the slow
  corners can give a shorter low, which the sequencer still acts on. On any POWER_OK low the
  sequencer drops DRV_EN at once, and the soft start begins again from code 0.

Pins
----

========  =========  ==============  ===========================================================
pin       direction  domain          function
========  =========  ==============  ===========================================================
VIN       supply     3.0 to 3.6 V    power stage, level shifters, feed-forward divider
VDDC      supply     1.08 to 1.32 V  controller
GND       ground                     common ground
SW1, SW2  out        VIN             switch nodes to the two windings; their pads and ESD clamps
                                     belong to the pad ring
VOUT      in         0 to 1.26 V     output sense, top of the 2:1 rhigh divider
VREF      in         0.640 V         reference for the DAC string, the ramps and the undervoltage
                                     detector; draws 7.5 uA at tt, code 60, 150 mA, 3.3 V
                                     (``make converter``, extracted). It needs a buffered,
                                     low-impedance source, because its current through any source
                                     resistance lowers the output in proportion.
CLK       in         VDDC            100 MHz, 50% duty; phase 1 starts on the rising edge
BIAS_EN   in         VDDC            from the sequencer; enables the bias and the detectors
DRV_EN    in         VDDC            from the sequencer; low holds every switch off
B5 to B0  in         VDDC            DAC code, 20 mV of output per step
POWER_OK  out        VDDC            VIN above its threshold and the clock present
========  =========  ==============  ===========================================================

Bench parts
-----------

The figures assume the bench network of ``benches/network.inc`` and ``benches/supplies.inc``: 25 nH
per winding with a coupling of -0.66 and 0.785 ohm (Q of 20 at 100 MHz), 20 nF with 5 mohm, VIN
through 0.1 ohm and 1 nH with 10 nF at the pins, VDDC through 1 ohm with 1 nF, VREF through 10 ohm,
and four pairs of the kit's 4 kV pad diodes on each switch pin.

Corners
-------

=======  =======  ======  =======  =====  ========
corner   process  VDDC    VIN      temp   passives
=======  =======  ======  =======  =====  ========
tt       tt       1.20 V  3.3 V    27 C   typical
ss_cold  ss       1.08 V  3.0 V    0 C    wcs
ss_hot   ss       1.08 V  3.0 V    85 C   wcs
ff_hot   ff       1.32 V  3.6 V    85 C   bcs
=======  =======  ======  =======  =====  ========

Measured figures
----------------

Each figure names its source. "extracted" is a closed-loop or stage run on Magic's extraction of
the drawn stage (capacitance only), "schematic" a run on the cells' netlists, and "model" the
real-number model with its parameters from block runs at the same corner. A converter or
load-step run whose window moves (drift over 2 mV, load error over 1%, or 10 ns output means
spanning more than 4 mV) gives no figure, and its rows stand unmet. The converter's efficiency
figures at 150 mA count the stage's power path (see Power path below); the others do not. The figures of the table below were read
on the whole CI run (``.ci/run``) of an earlier tree, f31e816, on a clean clone, whose cells and
decks stand unchanged in commit 0dfe186 of this history, except the 100 mA efficiency
(``make sweep``), the stress (``make stress``) and the start-up plot (``make plots``).

=================================================  ===========================================  =========
figure                                             value                                        source
=================================================  ===========================================  =========
efficiency, 3.3 V to 1.2 V at 150 mA               65.7% at tt, 63.2 to 65.7% over the corners  extracted
                                                   (limit 60%), power path counted, single
                                                   converter runs of the present tree
efficiency, 3.3 V to 1.2 V at 100 mA, tt           58.9%                                        extracted
power stage alone, 3.3 V, 150 mA                   66.2% at tt, 63.1% at ss_hot, 65.8% at       extracted
                                                   ff_hot (limit 60%), power path not counted
model efficiency, same point, tt                   63.9%, 0.82 points from the transistors      model
output error, code 60, 150 mA, 3.3 V               -0.31 to +0.60% over the corners             extracted
ripple, code 60, 150 mA, 3.3 V                     8.6 to 11.6 mV over the corners              extracted
phase imbalance, same point                        1.5 to 3.6% over the corners                 extracted
controller current from VDDC, 150 mA, tt           709 uA (limit 900 uA, at typical only);      extracted
                                                   513 to 1039 uA over the corners
output error at 75 mA, codes 45 to 60              unmet: no settled window (at tt and code 45  extracted
                                                   the output oscillates by about 190 mV)
undershoot, 75 to 150 mA in 5 ns                   unmet: the state before the step moves by    extracted
                                                   13 to 55 mV
loop phase margin, code 60, 150 mA, tt             57.6 degrees at 12.0 MHz                     extracted
least model margin, codes 45 to 60, tt             35.7 degrees at 21.2 MHz (limit 45 degrees)  model
shutdown current from VIN, ff_hot                  0.12 uA (limit 3 uA)                         extracted
error amplifier margin in its network              51.7 to 57.0 degrees over the corners        schematic
sequencer slack, slow and fast, 5% derate          +0.196 ns worst (hold, fast)                 routed
power stage area                                   54,791 um2                                   drawn
=================================================  ===========================================  =========

The table of every sign-off row, with its worst case, its corner and the netlist it was read on,
is generated by ``doc/rows.tcl`` (``make rows``) from the whole CI run of a1c01f1 (6257 s, SIGNOFF
OPEN for the converter, SIGNOFF PASS for the power stage), not from the run of the table above. "schematic, power_stage
extracted" is a run of the cells' netlists with the drawn stage's extraction in place of its
schematic; "no figure" is a row whose runs gave no value, with the reason in its text:

.. include:: rows.rst

Efficiency against load
-----------------------

.. image:: efficiency.png

``make sweep`` runs code 60 at tt at 50, 100 and 150 mA and 3.0, 3.3 and 3.6 V. Only two of the
nine runs give a settled window (100 and 150 mA at 3.3 V). At 50 mA and at 3.6 V the output
oscillates (10 ns means spanning 14.8 to 152.6 mV), and at 3.0 V it still drifts by 2.3 to
3.2 mV through the window, so those points are missing from the plot.

Loop gain
---------

.. image:: loop_gain.png

The loop gain by injection at the divider top, code 60, 150 mA, 3.3 V, tt, on the extracted stage
(the loop_gain bench of the CI run): \|T\| of 1.61, 0.90, 0.47 and 0.18 at 6, 14, 24 and 40 MHz,
crossover at 12.0 MHz with 57.6 degrees of margin. At ff_hot the margin is 22.0 degrees at
18.2 MHz, at code 45 and tt 10.3 degrees at 18.6 MHz, and at ss_hot and ss_cold \|T\| is 0.76
and 0.53 at 6 MHz, so the crossover lies below the tones and no margin is read.

Load step
---------

.. image:: load_step.png

The output through a 75 to 150 mA load step in 5 ns at code 60, tt, on the extracted stage (the
load_step bench of the CI run). The run gives no figure: before the step the 75 mA state is not
settled (its mean moves by -13.5 mV and its 10 ns means span 23.8 mV), so the undershoot row
stands unmet. The plot shows the output falling to about 1.152 V after the step from a state
that was itself moving between 1.192 and 1.228 V.

Ripple against coupling
-----------------------

.. image:: ripple_k.png

The model's output ripple at 3.3 V and 150 mA against the inverse coupling k, at codes 45, 53 and
60, with the model's tt parameters from the same CI run. At code 60 it rises from 2.6 mV uncoupled
to 6.1 mV at k = 0.6 and 11.3 mV at k = 0.8; the bench network's k of 0.66 lies between. The
inverse coupling lowers the inductance that the output's common mode sees, which raises the output
ripple.

Start-up
--------

.. image:: startup.png

The soft start of the real-number model at tt under the sequencer (``make plots``, from
``tb/startup_trace_tb.sv`` with the model's tt parameters), into 8 ohm at 3.3 V. The sequencer
enables the bias, waits 20 cycles and steps the code two cycles a code, four for the last ten.
The output jumps to 0.43 V at the first code step and holds 0.455 V until the code's target
reaches it at code 23, because the comparator's delay sets a least duty of about 14%; it then
follows the code, which reaches 60 at 1.62 us after enable; the output is within 1% of 1.2 V from
1.63 us on, with a peak of 1.210 V (+0.9%). On transistors the loop oscillates while the code
passes the low codes, so during the soft start the output swings by far more than a code step until
the code nears its target. The transistor start-up runs stop at 621 ns (``signoff/pending``,
startup_time), so no transistor start-up figure stands yet.

Power path
----------

VIN, GND and the switch nodes run on TopMetal1 and TopMetal2 straight over the switch arrays, with
their pins drawn on the TopMetal2 bands: VIN over the high sides, GND over the low sides and each
switch node across the channel between them. Each of VIN, GND, SW1 and SW2 has a pin over each
phase, and you should connect both. Extraction here is capacitance only, so the path was counted
by hand from the drawing: 0.063 ohm from the VIN pin to a high side, 0.087 ohm from a low side to
the GND pin, 0.054 and 0.092 ohm from the high and low side to the switch-node pin. The macro's
netlist carries 0.063, 0.087 and 0.092 ohm as resistors beside the stage, so the converter's
efficiency figures count them. Every power net is within the standard-cell tech LEF's DC current
density at the phase's 75 mA average.

Stress and limits
-----------------

The hv switches are drawn below their rated lengths (PMOS 0.4 um, NMOS 0.45 um) and see more than
the 3.3 V that the SG13G2 process specification gives the thick-oxide (3.3 V) MOS devices. In the
closed loop at 3.6 V, code 60 and 150 mA on the extracted stage (``make stress``):

=========================================  ========  ========
peak voltage                               tt        ff_hot
=========================================  ========  ========
VIN to switch node                         4.69 V    4.64 V
high-side gate to drain                    4.61 V    4.57 V
low-side drain to gate                     3.89 V    3.97 V
gate to source, either switch              3.63 V    3.63 V
lowest switch node                         -1.11 V   -1.06 V
=========================================  ========  ========

The table was read before the low side was armed earlier and the power path redrawn. Each low-side
node falls to about -1.1 V for 210 to 310 ps per edge (3.3 V, single converter runs of the present
tree) before its switch turns on,
and the pad ring's diodes then conduct forward. The switch pins therefore need the pad ring's
clamps to ground and to VIN (four 4 kV pairs on each pin in the bench network): without them the
node falls to about -2.6 V. The macro's own checks do not judge device voltages.

The loop is not stable over the whole range. At ss the crossover falls below 6 MHz, at ff_hot the
margin is 22 degrees, at code 45 and tt 10 degrees, and at 75 mA at the low codes, and at code 45
with 3.6 V at every corner, the output oscillates near 22 MHz with 97 to 238 mV peak to peak, and
at code 45 with 150 mA at 3.3 V (tt) it oscillates too (10 ns means spanning 57.5 mV in the window
of a converter run at tt, code 45, extracted). The PWM comparator's delay is 2.7 to 3.7 ns against
its 1 ns budget, and its offset 1.03 mV (1 sigma) against 0.7 mV. ``signoff/pending`` lists every
row not met.

Layout
------

.. image:: power_stage_layout.png

The drawn power stage (``make plot``). PMOS devices sit in one n-well row along the VIN rail and
the NMOS devices, timers and capacitors in a substrate row along the GND rail, with a channel of
metal-3 tracks between them. SW1 and SW2 leave at the outer edges. Wire resistance is not
extracted.
