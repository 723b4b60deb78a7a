Design review
=============

The plan was reviewed before design work by reading and hand arithmetic, with no circuit
simulation, and again once the first cut ran. Each finding below has a failing case, a fix in the
plan or the circuit, and the bench or run that covers it. Where that bench is not written yet, the
row says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 9 30 21

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A switch whose turn-on waits for the switch-node sense leaves its body diode on for the
       whole sense-to-gate delay (0.75 to 1 ns), about 22 mW, which takes efficiency at ss_hot
       below 60%.
     - serious
     - Each turn-on taper starts from the PWM edge after a delay matched to the transition. The
       sense only holds off the final stage, with a 1 ns timeout. The pad ESD diodes on each
       switch node clamp the low side's dead-time excursion near -1.1 V instead of -2.6 V.
     - ``converter`` efficiency at every corner (62.6 to 66.7% at code 60, 150 mA, 3.3 V) and
       its diode time per edge (about 220 ps below ground on the low side at tt, near 0 on the
       high side); ``benches/blocks/power_stage.sp`` prints the same in open loop.
   * - R2
     - A 50% duty clamp leaves the rail near 1.08 V at ss_hot, 3.0 V and 150 mA, where the phase
       needs about 0.53.
     - serious
     - Maximum duty about 90%, set by a minimum off-time at each phase's own SET pulse.
     - ``converter`` regulation and ``startup`` at ss_hot; the converter bench prints each duty.
   * - R3
     - A ramp amplitude of VIN T / (R C) moves the crossover from 3 to 28 MHz over the corners.
     - serious
     - The ramp amplitude is regulated to VFF = 0.15 x VIN, and the type-III zeros sit on the
       output filter's real poles.
     - ``loop_gain`` and ``error_amp_ac`` at every corner; the ``ramp_gen`` block rows.
   * - R4
     - 200 ps of skew between the phases raises the ripple at 3.6 V and code 45 past 20 mV.
     - serious
     - Phase skew of 80 ps or less, with SET1, SET2 and the ramp resets on matched paths.
     - ``ripple`` at every corner; the converter bench prints the phase shift and the
       ``ramp_gen`` bench the skew.
   * - R5
     - The sign-off's CPU time had no margin against CI's limit.
     - serious
     - Operating-point starts with the slow states held by ``.ic``, short windows, and a CPU
       budget per bench. Superseded in its figures by R15.
     - Run times printed by ``.ci/run``.
   * - R6
     - A 2 kohm rhigh segment at 0.5 um width gives 4.9 mV (1 sigma) at the output at code 45.
     - moderate
     - Each DAC segment is 3.2 um by 4.5 um (14.4 um2).
     - ``accuracy_mismatch``.
   * - R7
     - With VDDC lost and VIN present, latching shifters can leave a high side on.
     - serious
     - The enable shifter holds no state and needs RUN actively high, and a VDDC-present
       detector forces ENH low below about 0.9 V.
     - The project row ``vddc_detector`` on the level_shift bench (ENH forced low at 0.82 to
       0.89 V of VDDC). The ``supply_faults`` bench is not written yet.
   * - R8
     - VDDC before VIN, or a VIN dip, winds COMP up, and the output overshoots when VIN returns.
     - serious
     - A VIN undervoltage detector feeds ``power_ok``. COMP is clamped and the type-III
       capacitors reset while RUN is low, and the sequencer restarts from code 0.
     - ``sequencer`` bench, and the project row ``undervoltage_falling`` on the level_shift
       bench (2.63 to 2.67 V falling, from VREF). The ``supply_faults`` bench is not written yet.
   * - R9
     - With the clock lost, both low sides hold the rail at 0 and the loop winds up.
     - serious
     - A missing-clock detector in ``ramp_gen`` drops CLK_OK, and so POWER_OK, and raises it
       only after four or more clock cycles.
     - ``ramp_gen`` block bench. The ``clock_loss`` bench is not written yet.
   * - R10
     - The hv switches at 0.45 and 0.4 um see up to 3.6 V, beyond their rating.
     - moderate
     - Every hv device but the four switches uses the rated lengths. Efficiency at the rated
       lengths is to be measured at ss_hot.
     - ``converter`` at ss_hot gives 62.6% at 3.3 V with the short switches. The switches at the
       rated lengths have not been simulated.
   * - R11
     - Below code 40 the NMOS input pair is off at ss_cold, and the output jumps when it wakes.
     - moderate
     - A complementary input stage, and COMP's low clamp just below the ramp valley.
     - ``startup`` at ss_cold, which prints the peak phase current.
   * - R12
     - A VIN dip shorter than a clock period slips past a synchroniser, so the rail restarts at
       full code with COMP carried above the ramp.
     - serious
     - The sequencer catches every ``power_ok`` low asynchronously and restarts from code 0.
       level_shift holds POWER_OK low for at least four clock cycles after a cause of 5 ns or
       more; a 2 ns VIN dip at the slow corners can give a shorter low, which the sequencer still
       catches.
     - ``sequencer`` bench (a 3 ns ``power_ok`` pulse between two edges) and the project row
       ``power_ok_hold`` on the level_shift bench (a 5 ns VIN dip to 2.5 V holds POWER_OK low for
       55 to 87 ns over the corners). The ``supply_faults`` bench is not written yet.
   * - R13
     - The balance rows run with identical phases. Comparator offsets alone give about 30%
       imbalance at 3 sigma.
     - serious
     - The offset difference between the phases is budgeted at 3 mV (3 sigma), by device area.
       A project row holds the imbalance to 15% in the mismatch run.
     - The project row ``balance_mismatch`` (0.6 to 13.6% over six samples at tt, met) and
       ``comparator_offset_sigma`` (1.03 mV against 0.7 mV, in ``signoff/pending``).
   * - R14
     - The output leads the soft start by 35 to 40 mV and overshoots by 3.4% at typical.
     - serious
     - The last ten codes of a rising ramp take four cycles each, 1.8 us in all.
     - ``startup`` at every corner; the ``sequencer`` bench times the code steps.
   * - R15
     - The first cut's converter run cost 14 CPU-minutes for 0.8 us, and its post script 3 more.
     - serious
     - Operating-point start with the slow states held by ``.ic`` (the ramp generator's valley
       shunt and filtered mean among them), 0.3 us simulated, only the window stored, reltol =
       1e-3, lean controller cells, and a post script linear in the table's length.
     - Run times printed by ``.ci/run``. A converter run at tt cost 4.9 CPU-minutes for 0.35 us
       on one thread before the run was shortened to 0.3 us.
   * - R16
     - Figures read on a moving output: at ss_hot the output's 20 ns means ran 1.213 to 1.230 V
       through the window, and a run whose phase currents summed 6.3 mA over the load read about
       2 points of efficiency that charged the capacitor. The ``.ic`` values came from tt.
     - serious
     - Each closed-loop deck starts from the settled state of its own corner, from the table
       ``benches/settled.inc`` that ``make settled`` writes from 1 us runs; the converter and
       load-step benches print the drift and the phase currents' sum against the load.
     - Project rows ``drift``, ``drift_ripple``, ``drift_accuracy``, ``drift_mismatch``,
       ``drift_accuracy_mismatch`` and ``drift_step`` (2 mV), and the ``load_error`` rows (1%),
       at every point where a converter or load-step figure is read; tests in
       ``tests/post.test`` and ``tests/settled.test``.
   * - R17
     - The loop-gain reading takes drift as loop gain and third-order products as response.
     - serious
     - The deck runs twice, without and with the tones, and the post script subtracts the runs
       point by point; tones at 6, 14, 24 and 40 MHz that no product of two or three reaches; a
       crossover outside the tones fails. The margin is not yet checked by a second method (load-step
       ring or single tones), which stands in ``signoff/pending``.
     - ``loop_gain`` at every corner; ``tests/loop_gain.test`` (a known 60 degrees read through
       a 50 mV shared drift, crossovers below and above the tones fail).
   * - R18
     - The crossover is low and moves with rhigh and MIM; the comparator's delay costs phase.
     - serious
     - Measured plant (about 12 MHz / f from COMP at tt), mid-band gain set by rppd over rppd
       in a network whose R2 and R3 are rppd, crossover near 12 MHz at tt with the comparator's
       measured 2.7 to 3.7 ns in the phase budget. At ss the stage's gain is about half, and the
       crossover lies near 4.5 MHz (in ``signoff/pending``). The comparator stays above its 1 ns
       row, listed with its attempts.
     - ``loop_stability``, ``loop_stability_low_code`` (code 45), ``loop_crossover`` (8 MHz),
       ``undershoot`` at every corner; ``comparator_delay`` and ``comparator_ramp_delay``.
   * - R19
     - The low side conducts in reverse about 220 to 360 ps per edge, and Magic cannot extract
       the pad ESD devices inside the stage.
     - serious
     - The pad clamps moved to the bench network as the pad ring. Five faster low-side turn-ons
       were tried (design notes); the kept one reorders the node-gated pull-up, 205 ps at tt.
       The block bench prints the peak VIN to switch node and gate to switch node.
     - ``power_stage`` (its own configuration, ``stage_efficiency`` on the extraction),
       ``converter`` efficiency at every corner on the extracted stage, ``diode_low_ps``.
   * - R20
     - Runs stop with "timestep too small" at 3.6 V and at ff_hot, and some fail their
       operating point.
     - serious
     - The stage's turn-on (R19); the undervoltage detector's latch and POWER_OK held at their
       running state by ``.ic``. The tt run at code 45 and 3.6 V, which stopped at 207 ns, now
       finishes.
     - Every converter-class bench at every corner in the sign-off run: all 56 converter, 4
       load-step and 5 loop-gain runs finish; the start-up runs and the two VIN-dip runs still
       stop (``hard_switching`` in ``signoff/pending``).
   * - R21
     - Phase balance fails 15% at about 1.8 sigma of comparator offset.
     - serious
     - A 120 um2 input pair in weak inversion reached 0.571 mV (1 sigma, six samples) against
       1.03 mV, but raised the loop's gain at tt by 1.46 and its margin fell to 31 degrees, so it
       was not kept. The balance row is judged as 3 sigma about the mean of its samples.
     - ``balance_mismatch`` (statistic 3sigma) and ``comparator_offset_sigma``.
   * - R22
     - The hold timeouts were 0.15 to 0.35 ns, and their rhigh saw VIN with its body at ground.
     - moderate
     - A MOS timer with no resistor: one narrow hv NMOS finger discharging 120 fF, 1.14 ns at tt.
     - ``benches/blocks/power_stage_hard.sp``, a 600 mA overload with positive valleys, where
       the timeout releases the high side with the node still near -0.9 V.
   * - R23
     - The start-up run cannot finish within its CPU limit.
     - serious
     - The run ends at 2.2 us, and the bench has 60 minutes. In the sign-off run the tt and
       ss_cold runs still stop with "timestep too small" at the stage's low-side hold device
       (10.5 and 13.9 minutes), and the ss_hot and ff_hot runs reach their 60 minutes.
     - ``startup`` at every corner (in ``signoff/pending``).

Review of the drawn stage
-------------------------

The drawn and extracted stage with the recompensated loop was run again from a clean clone, and
its modulator was run alone. None of R24, R25 or R27 is fixed in the design yet, and R29 only in part.
Each stands in ``signoff/pending`` with its figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R24
     - The drawn power path's metal is in no figure: about 1.13 ohm on the high-side path and
       1.57 ohm on the low-side path per phase, about 31 mW at 150 mA, with the switch-node track
       at 3.75 times the Metal3 current density.
     - serious
     - The stage is redrawn with VIN, GND and the switch nodes on TopMetal1 and TopMetal2 over
       the arrays: 0.063, 0.087, 0.054 and 0.092 ohm per phase by the hand count, carried as
       resistors beside the stage in ``cells/norphase.spice``, every power net within the DC
       density at 75 mA.
     - ``signoff run signoff/power_stage.toml`` (DRC, LVS, stage_efficiency); every converter
       efficiency row; the count in ``doc/design_notes.rst``.
   * - R25
     - The loop's spread was put on the ZVS timing, but the modulator alone gives 1.68, 1.87 and
       1.43 of duty per volt at tt, ss_hot and ff_hot against 2.02, 2.22 and 1.85 ideal, and the
       measured stage gain holds whatever COMP does in the loop.
     - serious
     - Found, not fixed yet. The loop-gain bench and the model bench print the loop as four terms
       (sense to COMP, COMP to PWM duty, PWM to node duty, node duty to output). At tt the
       modulator gives 0.90 to 0.94 of duty per volt in the loop against 1.68 on its bench, because
       each ramp's reset kicks COMP by about 38 mV while the other phase's comparator decides; the
       stage's terms agree with the model's. A trial that gives each comparator its own RC from COMP
       restored the modulator's gain in the loop (design notes, A trial: each comparator takes
       COMP through its own RC) but is not in the design until the start table is written for it.
     - the loop_gain bench's terms at every corner, ``tests/loop_gain.test`` and
       ``tests/model.test`` (split cases); ``loop_stability``, ``light_load_oscillation`` and
       ``model_stability`` in ``signoff/pending``.
   * - R26
     - Rows were read as met on an output that oscillates, because the post script printed the
       mean.
     - serious
     - The converter and load-step post scripts check drift (2 mV), load error (1%) and the span
       of the 10 ns output means (4 mV) and print a reason in place of every figure when one fails.
     - ``tests/post.test`` with oscillating, drifting and settled cases; ``accuracy``,
       ``quiescent`` and ``undershoot`` now stand in ``signoff/pending`` with the reason.
   * - R27
     - The hv switches see 4.7 to 5.0 V, beyond their 3.3 V rating, and the pad diodes conduct
       forward at every low-side edge.
     - serious
     - Not built yet. The closed-loop stress on the extraction is measured once by ``make
       stress`` (4.69 V at tt, 4.64 V at ff_hot from VIN to the switch node at 3.6 V) and stated
       in the datasheet.
     - ``benches/stress.sp``; ``stress`` and ``reverse_conduction`` in ``signoff/pending``.
   * - R28
     - With VDDC gone, 10.4 uA still flows from VIN, because the BIAS_EN shifter latches.
     - moderate
     - A long PMOS pulls the shifter's output to VIN once neither input holds it, so the divider
       switch opens without VDDC: 0.151 uA from VIN in the VDDC-loss run at tt (limit 3 uA),
       1.2 uA more from VIN while enabled.
     - ``supply_faults`` (fault 1), row ``vddc_lost_input_current``.
   * - R29
     - The start table was copied by hand from schematic-stage runs, and the tones start before
       the loop-gain window.
     - moderate
     - make settled writes the table from 1 us runs on the extracted stage at 3.3 V at every
       corner, and refuses a run that still drifts. The tones still start 50 ns before their
       window.
     - ``benches/settled.inc``; ``settled_start`` in ``signoff/pending``; the drift rows.
   * - R30
     - The sign-off outgrew its machine: 1007 CPU-minutes in the finished runs, and five runs
       voided by their limits.
     - serious
     - The fault runs' step is capped at 1 ns, and their 2 GHz bench clock stops after the
       handover, where it used to set a breakpoint every 0.125 ns to the end of the run: the
       clock-loss run costs 13.4 CPU-minutes on the CI machine instead of 30, the VDDC-loss run 22
       instead of 37, and the VIN-late run ends in 20 where it did not within 40. The start-up
       runs stop at 2 minutes, because a whole run would need about 60. The converter deck reads its ten
       cycles after 100 ns at tt and ff_hot and 200 ns at the slow corners, from a start table
       written again on the extracted stage at 3.3 V, which the ss_hot runs now use (they used the
       ss_cold entry). The
       cost per switching nanosecond (about 1.8 CPU-seconds on the CI machine) is set by the
       controller's device evaluations, and no solver setting moved it by more than 10%.
     - CI's run-time table and wall time.

Cases of the second review
--------------------------

Three cases from the second reading of the plan were checked against the design.

1. A VIN dip shorter than a clock period resets the compensation but not the sequencer. The RTL
   half was already there (the asynchronous capture of ``power_ok``). The analog half, POWER_OK's
   hold, is R12.
2. Phase balance judged without mismatch is R13.
3. The output leading the soft start is R14, already in the RTL.
