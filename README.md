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
on the drawn and extracted power stage: efficiency 63.2 to 65.7%, output error -0.01 to +0.19%,
ripple 7.3 to 10.3 mV, imbalance 1.1 to 3.4% (single converter runs of this tree, counting the
power path). The stage is drawn by layout/power_stage.tcl from the kit's Magic device generators
(54,791 um2, doc/power_stage_layout.png) with its VIN, GND and switch-node paths on TopMetal1 and
TopMetal2 over the switch arrays, and is clean in DRC and LVS. Extraction is capacitance only, so
the power path's metal, counted by hand at 0.054 to 0.092 ohm for each path of a phase, is carried
as resistors beside the stage in cells/norphase.spice and counted in every converter figure
(doc/design_notes.rst, The power path of the drawn stage). The sequencer goes through the stock OpenROAD flow with no negative
slack and no routing violation.

The loop is the principal open fault. It reads 57.6 degrees at 12 MHz at tt, but 22 degrees at
ff_hot, 10 degrees at code 45, a crossover below 6 MHz at ss, and it oscillates near 22 MHz at
75 mA at the low codes and at code 45 with 3.6 V, and at code 45 with 150 mA at 3.3 V (tt). The
loop-gain bench prints the loop as four terms; at tt (loop-gain bench at code 60, 150 mA, extracted stage) the modulator gives only 0.90
of duty per volt of COMP in the loop against 1.68 on its own bench (schematic), because each ramp's reset kicks COMP while the other phase's comparator decides
(doc/design_notes.rst, The loop's terms, and three attempts at the model's margin). A trial that
keeps the kick off COMP took ff_hot from 22 to 55 degrees (single loop-gain runs, extracted stage) but did not stop the light-load
oscillation, and waits on a new start table. The converter and load-step post scripts now
judge their own window (drift, load error and the span of the 10 ns output means) and give no
figure from a window that moves, so the accuracy, controller-current and undershoot rows stand
unmet with the size of what moved. The switches see 4.69 V from VIN to the switch node at 3.6 V,
beyond their 3.3 V rating. Every specification row not met, and every part not built yet, is
listed with its reason in signoff/pending, which CI prints. doc/datasheet.rst is the user guide
with every row's figure, doc/design_notes.rst has the design failures met on the way, and
doc/design_review.rst the review's findings with the tests that cover them.

The whole CI run (`.ci/run`) of an earlier tree, f31e816, whose cells and decks stand unchanged in
commit 0dfe186 of this history, on a clean clone, with an empty HOME on 8 cores, took
4577 s and ended SIGNOFF OPEN for the converter configuration (everything that failed is in
signoff/pending) and SIGNOFF PASS for the power stage configuration, after 155 project tests had
passed. Its converter-level runs took 430 CPU-minutes by the table that CI prints (242 for the 56
converter runs of 3.5 to 5.0 minutes each, 74 for the five loop-gain runs, 59 for the four supply
faults), the start-up runs at ss_hot and ff_hot 80 more until their 40-minute limit stopped them,
the model bench 11 CPU-minutes over its four corners (4.5 at tt), the OpenROAD flow 2.1 minutes and
the power stage configuration 3 minutes: about 530 CPU-minutes in all. The figures of the table
below, and of the datasheet's row table, were read again on that run unless their run says
otherwise.

The machine that CI runs on now is about 1.9 times slower per thread, and a whole sign-off of the
trees after f31e816 ran past CI's 120 minutes there. Commit 5cd09f0 cut what the runs simulate
(doc/design_notes.rst, "The sign-off on the CI machine"): the fault runs' bench clock stops after
the handover, the converter deck settles for 100 ns at tt and ff_hot and 200 ns at the slow
corners from a start table written again at 3.3 V, and the start-up runs stop early (now at 2 minutes). Its
whole CI run on a clean clone took 7340 s and ended SIGNOFF FAIL, on one row that was met
(vddc_lost_phase_current, 0.00031 mA, which signoff read as a misprinted unit until d229511 named
the figure as printed) and on pending rows; its 50 converter runs took 360 CPU-minutes, against
about 470 before, and the efficiency read 65.06, 64.29, 62.42 and 64.45% at tt, ss_cold, ss_hot
and ff_hot (extracted, on the earlier floorplan and without its power path's resistance). Commit 1ae9632 then solves every bench with KLU, which had stopped on one redundant
.ic: the converter run at tt took 5.36 CPU-minutes against 7.5, with the same figures to four
digits, and the project's longest runs now start first among its rows. Under the sign-off's eight
parallel runs the converter runs took as long as before (7.4 to 9.9 minutes), so the gain of KLU
is lost to the shared memory there. The whole CI run of a1c01f1 (the power path redrawn, the low
side armed earlier, the BIAS_EN shifter mended), on a clean clone with an empty HOME on 8 cores,
took 6257 s and ended exit 0: SIGNOFF OPEN for the converter configuration (everything that failed
is in signoff/pending), SIGNOFF PASS for the power stage, after 177 project tests had passed. Its
bench runs took 644 CPU-minutes by CI's table. Since then the start-up runs stop at 2 minutes
instead of 10, which CI has not run.

Each figure below names its run. "extracted" means the closed loop or the stage ran on Magic's
extraction of the drawn stage (capacitance only, fingers merged by layout/merge_fingers.tcl);
"schematic" means the stage ran from cells/power_stage.spice. "signoff sim" runs were made in this
tree with the command shown.

| figure | result | run |
|---|---|---|
| efficiency, code 60, 150 mA, 3.3 V | 65.71% at tt, 65.00% at ss_cold, 63.16% at ss_hot, 65.08% at ff_hot (limit 60%, stretch 72%), extracted, power path counted (single runs of this tree) | `signoff sim signoff/norphase.toml converter --corner C --at code=60 --at iload_ma=150 --at vin=3.3` |
| output error, same point | -0.31% at tt, -0.31 to +0.60% over the corners (limit 2.5%), extracted | same runs |
| output at 75 mA, codes 45, 53, 60 | no figure: at tt and code 45 the 10 ns means span 160 mV (an oscillation of about 190 mV), at tt and code 60 they span 4.2 mV against the 4 mV check, extracted | `signoff sim ... converter --corner tt --at iload_ma=75 --at code=N` |
| controller current, code 60, 75 mA, tt | no figure (same run as above); 709 uA at code 60 and 150 mA (limit 900 uA), extracted | same runs |
| undershoot, 75 to 150 mA in 5 ns | no figure: the 75 mA state before the step moves by -13.5 mV at tt; 53 mV when read regardless (limit 150 mV), extracted | `signoff sim ... load_step --corner tt` |
| power stage alone, 3.3 V, 150 mA, duty for 1.2 V | 66.18% at tt, 63.07% at ss_hot, 65.81% at ff_hot (limit 60%), extracted, power path not counted (the stage's own bench) | `signoff run signoff/power_stage.toml` |
| peak stress, 3.6 V, code 60, 150 mA | VIN to switch node 4.69 V at tt and 4.64 V at ff_hot, high-side gate to drain 4.61 and 4.57 V, both gates 3.63 V to source, against the hv devices' 3.3 V rating, extracted | `make stress` |
| low side below ground per edge | 210 ps at tt, 210 to 310 ps over the corners in the closed loop, against 100 ps, extracted | converter runs above |
| VDDC lost while regulating at 3.6 V, tt | 0.025 uA from VIN over the last 100 ns (limit 3 uA), 0.027 uA in the windings, output peak +2.43% (limit 3%), extracted; 0.151 uA in a single run before the power path was redrawn | CI run of a1c01f1 (`supply_faults --corner tt --at fault=1 --at vin=3.6`) |
| clock stopped for 1 us at 3.6 V, tt | restart at code 0, output peak +2.15% (limit 3%), extracted | `signoff sim ... clock_loss --corner tt` |
| model against transistors, 3.3 V, 1.2 V, 150 mA, tt | 63.9% in the model against 64.8% on the transistors, 0.82 points apart (limit 3), model | `signoff sim signoff/norphase.toml model --corner tt` |
| least model phase margin, codes 45 to 60, 150 and 75 mA | 35.7 degrees at tt, 34.3 at ff_hot, 46.1 at ss_cold, 52.6 at ss_hot (limit 45 degrees), unmet, model | model runs above, each corner |
| sequencer testbench around the model | 3358 checks, 0 failures; the planted soft-start fault gives 1 failure | `signoff sim signoff/norphase.toml sequencer` |
| sequencer through OpenROAD | worst slack +0.196 ns (hold, fast corner) with a 5% derate, 0 routing and antenna violations, 284 cells on a 140 um die | `signoff sim signoff/norphase.toml sequencer_flow` |
| power stage layout | 54,791 um2, DRC and LVS clean, the planted floating-gate fault caught by LVS | `signoff run signoff/power_stage.toml` |

## Use

You need the sign-off command `signoff` on the PATH, with ngspice 45 (with OSDI and d_cosim),
Icarus Verilog 13, Magic, netgen, KLayout, OpenROAD-flow-scripts under `$FLOW_HOME`, and the IHP
SG13G2 kit under `$PDK_ROOT`; `make plots` also needs gnuplot (Debian's gnuplot-nox). Only a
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
| `make stress` | runs the closed loop at 3.6 V and 150 mA at tt and ff_hot and prints the switches' peak voltages |
| `make sweep` | runs the converter at 50, 100 and 150 mA at 3.0, 3.3 and 3.6 V at tt, for the efficiency curve |
| `make plots` | writes the datasheet's efficiency, loop-gain, load-step and ripple-against-k plots with gnuplot, from the sweep and a whole sign-off run, and the start-up plot from the model under the sequencer |
| `make rows` | writes doc/rows.rst, the datasheet's table of every row, from a whole sign-off run |
| `make flow` | places and routes the sequencer through the stock OpenROAD flow in build/flow and prints its worst slack and routing violations |

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level norphase.spice |
| benches/ | ngspice decks of the whole converter, the fault benches, the block benches under blocks/, the settled-state table, and the Tcl post scripts under post/ |
| layout/ | the Magic Tcl script that draws the power stage, its plot script, and the finger merge of its extraction |
| rtl/, tb/ | the sequencer, its Icarus testbenches, the model's start-up trace, and the d_cosim wrapper |
| model/ | the real-number SystemVerilog model and its tt parameters, written by the model bench |
| flow/ | the sequencer's OpenROAD configuration, constraints and flow script |
| signoff/ | the two sign-off configurations, the locked limits and the pending list |
| tests/ | tests of the post scripts, the model bench, the flow script, the plots and row table and the netlist merge; the planted faults under faults/ |
| doc/ | the datasheet, the design review table, the design notes, the plots with their generator doc/plots.tcl, and the row table with its generator doc/rows.tcl |
