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
- A VIN undervoltage detector, a missing-clock detector and a VDDC-present detector. Any of them
  takes POWER_OK low for at least four clock cycles, the sequencer drops DRV_EN at once, and the
  soft start begins again from code 0.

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
VREF      in         0.640 V         reference for the DAC string
CLK       in         VDDC            100 MHz, 50% duty; phase 1 starts on the rising edge
BIAS_EN   in         VDDC            from the sequencer; enables the bias and the detectors
DRV_EN    in         VDDC            from the sequencer; low holds every switch off
B5 to B0  in         VDDC            DAC code, 20 mV of output per step
POWER_OK  out        VDDC            VIN above its threshold and the clock present
========  =========  ==============  ===========================================================

Bench parts
-----------

The figures assume the bench network of ``benches/network.inc``: 25 nH per winding with a
coupling of -0.66 and 0.785 ohm (Q of 20 at 100 MHz), 20 nF with 5 mohm, VIN through 0.1 ohm and
1 nH with 10 nF at the pins, VDDC through 1 ohm with 1 nF, and four pairs of the kit's 4 kV pad
diodes on each switch pin.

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
the drawn stage (capacitance only), "schematic" a run on the cells' netlists. The sign-off run of
both configurations gives every row at every corner in ``build/signoff/norphase/report.json`` and
``build/signoff/power_stage/report.json``; the rows that are not met are listed with their reasons
in ``signoff/pending``.

=================================================  ===========================================  =========
figure                                             value                                        source
=================================================  ===========================================  =========
efficiency, 3.3 V to 1.2 V at 150 mA               64.8% at tt, 62.6 to 64.7% over the corners  extracted
                                                   (limit 60%)
power stage alone, same point                      65.1% at tt                                  extracted
output error, code 60, 150 mA, 3.3 V               -0.31 to +0.60% over the corners             extracted
ripple, code 60, 150 mA, 3.3 V                     8.6 to 11.6 mV over the corners              extracted
phase imbalance, same point                        1.5 to 3.6% over the corners                 extracted
controller current from VDDC, tt                   704 uA (limit 900 uA)                        extracted
loop phase margin, code 60, 150 mA, tt             57.6 degrees at 12.0 MHz                     extracted
undershoot, 75 to 150 mA in 5 ns                   53 mV at tt, up to 95 mV (limit 150 mV)      extracted
shutdown current from VIN, ff_hot                  0.12 uA (limit 3 uA)                         extracted
error amplifier margin in its network              51.7 to 57.0 degrees over the corners        schematic
power stage area                                   60,435 um2                                   drawn
=================================================  ===========================================  =========

The undershoot is read on an output that still moves by 13 to 55 mV before the step, because the
75 mA state the run starts from oscillates (see below).

Stress and limits
-----------------

The hv switches are drawn below their rated lengths (PMOS 0.4 um, NMOS 0.45 um) and see more than
the process's 3.3 V rating. At tt, 3.3 V and 150 mA the peak VIN to switch node is 4.33 V, the
high-side gate to switch node 4.03 V and the low-side gate to switch node 3.60 V, because each
low-side node falls to about -1.1 V for about 200 ps per edge before its switch turns on. At the
rated lengths the stage loses about 3 points of efficiency at ss_hot. These figures are schematic
runs of the open-loop stage bench (``benches/blocks/power_stage.sp``) at 3.3 V and 150 mA. The
macro's own checks do not judge device voltages.

The loop is not stable over the whole range. At ss the power stage's gain from COMP to the output
is about half of tt's and the crossover falls below 6 MHz, at ff_hot the margin is 22 degrees, at
code 45 and tt 10 degrees, and at 75 mA at the low codes (codes 45 and 53 at tt, code 45 at
ss_cold, every code at ff_hot), and at code 45 with 3.6 V at every corner, the output oscillates
near 22 MHz with 97 to 238 mV peak to peak. Output errors at those points are means of the
oscillation. The PWM comparator's delay is 2.7 to 3.7 ns against its 1 ns budget, and its offset
1.03 mV (1 sigma) against 0.7 mV. ``signoff/pending`` lists every row not met.

Layout
------

.. image:: power_stage_layout.png

The drawn power stage (``make plot``). PMOS devices sit in one n-well row along the VIN rail and
the NMOS devices, timers and capacitors in a substrate row along the GND rail, with a channel of
metal-3 tracks between them. SW1 and SW2 leave at the outer edges. Wire resistance is not
extracted.
