# norphase

norphase is a two-phase interleaved buck converter hard macro for the core rail of an IHP SG13G2
processor. It steps a 3.0 to 3.6 V input down to a programmable 0.90 to 1.20 V at up to 150 mA.
Each phase switches at 100 MHz, 180 degrees apart, into an inversely coupled inductor pair
(25 nH per winding, coupling 0.66, Q of 20) and a 20 nF output capacitor, which are bench parts
outside the macro. One voltage-mode loop sets both duty cycles: a type-III error amplifier compares
half the output with a 6-bit DAC level, and two comparators cut each phase's ramp at its output.
The ramp amplitude is regulated to 0.15 x VIN, so the modulator gain is a ratio over input, process
and temperature. The power stage is built for zero-voltage switching: the coupled pair's ripple
carries each switch node to the opposite rail in the dead time, and a switch-node sense holds off
the final driver stage until it gets there, with a 1 ns timeout. A SystemVerilog sequencer enables
the bias, ramps the DAC code as a soft start and back down at power-down.

```
          VREF   CODE[5:0]                 VOUT (sense)
            |       |                        |
        +---v-------v--+   REF         +-----v------+   COMP
        |   ref_dac    |-------------->| error_amp  |--------------+
        +--------------+               +------------+              |
 CLK -->+------------+  RAMP1, SET1    +-----------------+ PWM1     |
 VREF ->|  ramp_gen  |---------------->| pwm_comparator  |------+<--+
 VFF -->|            |  RAMP2, SET2    +-----------------+      |   |
        |            |---------------->| pwm_comparator  |----+ |<--+
        +------------+  CLK_OK         +-----------------+    | |
 bias: 10 uA copies to error_amp, ramp_gen and both comparators | |
                                                              v v
 VIN, VREF ------------------------------------------>+-------------+ PH1, PH2, ENH +-------------+ SW1, SW2
 DRV_EN, CLK_OK ------------------------------------->| level_shift |-------------->| power_stage |--> coupled pair
                                                      +-------------+               +-------------+
                                                       VFF to ramp_gen, POWER_OK to the sequencer
```

## Status

The converter regulates with both phases interleaved at code 60, 150 mA and 3.3 V at every corner,
on the drawn and extracted power stage: efficiency 62.6 to 64.8%, output error -0.31 to +0.60%,
ripple 8.6 to 11.6 mV, imbalance 1.5 to 3.6%. The stage is drawn by layout/power_stage.tcl from the
kit's Magic device generators (60,435 um2, both phases mirrored about a common axis,
doc/power_stage_layout.png) and is clean in DRC and LVS. Its pad clamps sit in the bench network
as the pad ring, and its hold timeouts are 1 ns MOS timers. The loop-gain bench subtracts a run
without tones from the run with them, and the closed-loop decks start from a table of each
corner's settled state.

The loop is the principal open fault. It reads 57.6 degrees at 12 MHz at tt, but 22 degrees at
ff_hot, 10 degrees at code 45, a crossover below 6 MHz at ss, and it oscillates near 22 MHz at
75 mA at the low codes and at code 45 with 3.6 V. The power stage's gain from COMP to the output moves by about 3
over the corners and more over load, because its ZVS timing makes the duty depend on the winding
current, and no fixed network covers that spread. The start-up runs at tt and ss_cold stop with
"timestep too small" at the stage's low-side hold device. Every specification row not met, and
every part not built yet, is listed with its reason in signoff/pending, which CI prints;
doc/design_notes.rst has the design failures met on the way, doc/design_review.rst the review's
findings with the tests that cover them, and doc/datasheet.rst the functions and figures.

Each figure below names its run. "extracted" means the closed loop or the stage ran on Magic's
extraction of the drawn stage (capacitance only, fingers merged by layout/merge_fingers.tcl);
"schematic" means the stage ran from cells/power_stage.spice. "CI run" is `make test` on a clean
clone of this tree, whose reports are build/signoff/norphase/report.json and
build/signoff/power_stage/report.json.

| figure | result | run |
|---|---|---|
| efficiency, code 60, 150 mA, 3.3 V | 64.8% at tt, 62.6% at ss_hot, 64.7% at ss_cold, 64.3% at ff_hot (limit 60%, stretch 72%), extracted | CI run, bench converter |
| output error, same point | -0.31% at tt, -0.31 to +0.60% over the corners (limit 2.5%), extracted | CI run, bench converter |
| output error at 75 mA, codes 45, 53, 60 | -0.01 to +1.92% over the corners and mismatch samples (limit 2.5%), but read as the mean of an oscillating output at codes 45 and 53, extracted | CI run, bench converter |
| ripple, 150 mA, 3.0 and 3.6 V, codes 45 and 60 | 10.4 to 19.4 mV at 3.0 V except ss_hot at code 60 (46.7 mV); 137 to 161 mV at code 45 and 3.6 V (limit 20 mV), extracted | CI run, bench converter |
| phase imbalance over six mismatch samples at tt | 0.08 to 14.8% (project row as 3 sigma about the mean, limit 15%), extracted | CI run, bench converter |
| controller current from VDDC, code 60, 75 mA, tt | 704 uA (limit 900 uA), extracted | CI run, bench converter |
| loop phase margin by injection, code 60, 150 mA | 57.6 degrees at 12.0 MHz at tt, 22.0 degrees at 18.2 MHz at ff_hot, crossover below 6 MHz at ss (limit 45 degrees); 10.3 degrees at code 45 at tt, extracted | CI run, bench loop_gain |
| undershoot, 75 to 150 mA in 5 ns | 53 mV at tt, 71 to 95 mV over the corners (limit 150 mV), read on an output that still moves by 13 to 55 mV before the step, extracted | CI run, bench load_step |
| shutdown current from VIN | 0.12 uA at ff_hot (limit 3 uA), extracted | CI run, bench shutdown |
| power stage alone, 3.3 V, 150 mA, duty for 1.2 V | 65.10% at tt (extracted); 64.86% at tt, 61.83% at ss_hot, 64.23% at ff_hot (schematic; the ss_hot and ff_hot runs were made in a separate copy of the tree with the same stage, and not made again in this one) | `signoff sim signoff/power_stage.toml power_stage --corner tt`; `signoff sim benches/blocks.toml power_stage --at losses=1` |
| low side below ground per edge | 355 ps at tt in the closed loop (extracted), 205 ps in the open-loop stage (schematic), against 100 ps | CI run, bench converter; block bench |
| hold timeout, forced hard switching at 600 mA | timer 1.14 ns at tt, 1.66 ns at ss_hot (both runs made in a separate copy of the tree with the same stage); the high side turns on with its node still near -0.9 V, schematic | `signoff sim benches/blocks.toml power_stage_hard --corner C` |
| peak stress, 3.3 V, 150 mA, tt | VIN to switch node 4.33 V, high-side gate to switch node 4.03 V, low-side gate to switch node 3.60 V, above the hv devices' 3.3 V rating, schematic (run made in a separate copy of the tree with the same stage) | `signoff sim benches/blocks.toml power_stage --at losses=1` |
| error amplifier phase margin in its network | 51.7 to 57.0 degrees over the corners, schematic | `signoff sim signoff/norphase.toml error_amp_ac --corner C` |
| 3 ns VIN dip to 2.5 V at 3.6 V, tt | drivers back 116 ns after the dip at code 0, output peak +1.86%; the run then stops at 336 ns with "timestep too small", extracted | CI run, bench supply_faults |
| power stage layout | 60,435 um2, DRC and LVS clean, the planted floating-gate fault caught by LVS | CI run, configuration power_stage |

## Use

You need the sign-off command `signoff` on the PATH, with ngspice 45 (with OSDI and d_cosim),
Icarus Verilog 13, Magic, netgen and KLayout, and the IHP SG13G2 kit under `$PDK_ROOT`. Only a
last line of SIGNOFF PASS from `signoff run` means the design is signed off; SIGNOFF OPEN means
that what failed is on the pending list.

Run the converter at typical (code 60, 150 mA, 3.3 V) on the extracted power stage and print its
figures:

    make converter

Run the project's tests and the whole sign-off of both configurations, as CI does:

    make test

Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the power stage from cells/power_stage.spice into build/layout/power_stage.gds |
| `make extract` | extracts the drawn stage and merges its parallel fingers into the netlist the closed-loop runs simulate |
| `make settled` | runs each corner's closed loop for 1 us and writes benches/settled.inc, the decks' start table; rerun it whenever a cell changes |
| `make blocks` | runs the reference DAC, the hard-switched stage and the open-loop stage with its loss split, at typical |
| `make plot` | writes doc/power_stage_layout.png from the drawn stage |

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level norphase.spice |
| benches/ | ngspice decks of the whole converter, the fault benches, the block benches under blocks/, the settled-state table, and the Tcl post scripts under post/ |
| layout/ | the Magic Tcl script that draws the power stage, its plot script, and the finger merge of its extraction |
| rtl/, tb/ | the sequencer and its Icarus testbenches, and the d_cosim wrapper |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the post scripts and the netlist merge, the planted faults under faults/ |
| doc/ | the design review table, the design notes and the layout plot |
