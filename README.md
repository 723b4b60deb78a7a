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

The converter regulates with both phases interleaved at every corner at code 60, 150 mA and 3.3 V,
with the power stage's pad ESD diodes clamping the dead-time excursion of the switch nodes. Some
runs at 3.6 V, and most at ff_hot, still stop with "timestep too small" at a switch-node edge, and
the start-up run does not finish within its 25 CPU-minutes. Every specification row not met, and
every part not built yet, is listed with its reason in signoff/pending, which CI prints;
doc/design_notes.rst has the design failures met on the way.

Figures below are schematic simulations. The converter, load-step and loop-gain figures come from
`signoff sim signoff/norphase.toml BENCH --corner CORNER --samples 0` runs of this tree (with the
mismatch samples at tt from the same command without `--samples 0`); the others from `signoff run`
on the blocks as they stand (the shutdown figure checked again with `signoff sim` at ff_hot after
the pad diodes were added).

| figure | result | run |
|---|---|---|
| output error, code 60, 150 mA, 3.3 V | +0.7% at tt; -0.6 to +2.0% over the corners (limit 2.5%), schematic | `signoff sim`, bench converter, each corner |
| phase imbalance, same point | 1.8% at tt; 1.6 to 3.5% over the corners (limit 15%), schematic | `signoff sim`, bench converter, each corner |
| phase imbalance over 6 mismatch samples at tt | 0.6 to 13.6% (project row, limit 15%), schematic | `signoff sim`, bench converter, tt |
| efficiency, same point | 65.6% at tt; 62.6 to 66.7% over the corners (limit 60%, stretch 72%), schematic | `signoff sim`, bench converter, each corner |
| phase shift | 179.7 degrees at tt, schematic | `signoff sim`, bench converter, tt |
| low-side conduction below ground per edge | about 220 ps at tt, clamped near -1.1 V by the pad diodes, schematic | `signoff sim`, bench converter, tt |
| controller current from VDDC, code 60, 75 mA | 702 uA at tt (limit 900 uA), schematic | `signoff sim`, bench converter, tt |
| output error over 18 mismatch samples at 75 mA | +0.20 to +1.27% at tt, codes 45, 53 and 60 (limit 2.5%), schematic | `signoff sim`, bench converter, tt |
| undershoot, 75 to 150 mA in 5 ns | 104 mV at tt, 148 mV at ss_cold, 184 mV at ss_hot (limit 150 mV); the ff_hot run stops, schematic | `signoff sim`, bench load_step, each corner |
| loop phase margin by injection | 42.2 degrees at tt, 45.7 at ss_cold, 12.5 at ss_hot (limit 45); the ff_hot run stops, and the readings at 14 MHz put the measurement in doubt, schematic | `signoff sim`, bench loop_gain, each corner |
| shutdown current from VIN | 0.17 uA at ff_hot (limit 3 uA), schematic | `signoff run`, bench shutdown |
| error amplifier phase margin in its type-III network, loaded by both comparators | 53.6 to 54.8 degrees over the corners, schematic | `signoff run`, bench error_amp_ac |
| bias start-up | 132 ns worst (limit 200 ns), schematic | `signoff run`, bench bias_start |
| ENH after DRV_EN | 2.8 to 8.2 ns over the corners, schematic | `signoff run`, bench level_shift |
| POWER_OK hold after a 5 ns dip | 55 to 87 ns, schematic | `signoff run`, bench level_shift |
| VIN undervoltage threshold | 2.63 to 2.67 V falling, 2.79 to 2.82 V rising, schematic | `signoff run`, bench level_shift |
| PWM comparator delay, 10 mV overdrive | 2.70 ns at tt (plan 1 ns, unmet), schematic | `signoff run`, bench pwm_comparator |
| start-up time and overshoot | not measured: the run does not finish within 25 CPU-minutes (at ss_cold it stops at its first time point) | `signoff run`, bench startup |
| sequencer self-checking bench and reset test | 0 failures, 0 unknown outputs | `signoff run`, benches sequencer and sequencer_reset |

## Use

You need the sign-off command `signoff` on the PATH, with ngspice 45 (with OSDI and d_cosim),
Icarus Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from
`signoff run` means the design is signed off; SIGNOFF OPEN means that what failed is on the
pending list.

Run the converter at typical (code 60, 150 mA, 3.3 V) and print its figures:

    make converter

Run the project's tests and the whole sign-off, as CI does:

    make test

`make blocks` runs the reference DAC and open-loop power stage benches at typical.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block, and the top level norphase.spice |
| benches/ | ngspice decks of the whole converter, the block benches under blocks/, and the Tcl post scripts under post/ |
| rtl/, tb/ | the sequencer and its Icarus testbenches, and the d_cosim wrapper |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the post scripts, and the planted faults under faults/ |
| doc/ | the design review table and the design notes |
