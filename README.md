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

The converter regulates with both phases interleaved, on the drawn and extracted power stage. The
stage is drawn by layout/power_stage.tcl from the kit's Magic device generators (60,435 um2, both
phases mirrored about a common axis, doc/power_stage_layout.png) and is clean in DRC and LVS. Its
pad clamps now sit in the bench network as the pad ring, and its hold timeouts are 1 ns MOS timers.
The loop-gain bench subtracts a run without tones from the run with them, and the closed-loop decks
start from a table of each corner's settled state. The loop reads 57.6 degrees at 12 MHz at tt, but
at ss the stage's gain from COMP is about half and the crossover falls below 6 MHz. Every
specification row not met, and every part not built yet, is listed with its reason in
signoff/pending, which CI prints; doc/design_notes.rst has the design failures met on the way and
doc/design_review.rst the review's findings with the tests that cover them.

Each figure below names its run. "extracted" means the closed loop or the stage ran on Magic's
extraction of the drawn stage (capacitance only, fingers merged by layout/merge_fingers.tcl);
"schematic" means the stage ran from cells/power_stage.spice.

| figure | result | run |
|---|---|---|
| converter, code 60, 150 mA, 3.3 V, tt | efficiency 64.9%, output +0.22%, ripple 10.4 mV, drift -0.78 mV, phase currents 0.11% under the load, imbalance 2.1%, phase shift 179.7 degrees, controller 707 uA, low side below ground 204 ps per edge (schematic stage, amplifier network before its last change) | `signoff sim signoff/norphase.toml converter --corner tt --samples 0 --at code=60 --at iload_ma=150 --at vin=3.3` |
| power stage alone, 3.3 V, 150 mA, duty for 1.2 V | 65.10% at tt (extracted); 64.86% at tt, 61.83% at ss_hot, 64.23% at ff_hot (schematic) | `signoff sim signoff/power_stage.toml power_stage --corner tt`; `signoff sim benches/blocks.toml power_stage --at losses=1` |
| loop phase margin by injection, code 60, 150 mA | 57.6 degrees at 12.0 MHz at tt; crossover below 6 MHz at ss_hot (|T| 0.76 at 6 MHz) (extracted) | `signoff sim signoff/norphase.toml loop_gain --corner C --samples 0 --at code=60` |
| error amplifier phase margin in its network | 51.7 to 57.0 degrees over the corners (schematic) | `signoff sim signoff/norphase.toml error_amp_ac --corner C` |
| hold timeout, forced hard switching at 600 mA | timer 1.14 ns at tt, 1.66 ns at ss_hot; the high side turns on with its node still near -0.9 V (schematic) | `signoff sim benches/blocks.toml power_stage_hard --corner C` |
| peak stress, 3.3 V, 150 mA | VIN to switch node 4.33 V, high-side gate to switch node 4.03 V, low-side gate to switch node 3.60 V at tt, above the hv devices' 3.3 V rating (schematic) | `signoff sim benches/blocks.toml power_stage --at losses=1` |
| 3 ns VIN dip to 2.5 V, 3.3 V, tt | drivers back 116 ns after the dip at code 0, output peak 0.6% below 1.2 V | `signoff sim signoff/norphase.toml supply_faults --at fault=4` (run with the 120 um2 comparator pair that was not kept) |
| clock stopped 1 us, 3.3 V, tt | drivers back 46 ns after the clock at code 0, output peak +0.09% | `signoff sim signoff/norphase.toml clock_loss` (same comparator caveat) |
| power stage layout | 60,435 um2, DRC and LVS clean | `signoff run signoff/power_stage.toml --only drc,lvs` |
| sequencer self-checking bench and reset test | 0 failures, 0 unknown outputs | `signoff run`, benches sequencer and sequencer_reset |

The figures of the whole sign-off at every corner come from the CI run, whose report is
build/signoff/norphase/report.json.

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
