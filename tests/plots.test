# Tests of the datasheet plots' readers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc/plots.tcl]

test efficiency-sorted {points come out by input, sorted by load whatever their order} -body {
    plots::efficiency_points [list \
        tt_code_60.0_iload_ma_150.0_vin_3.3 "drift_mv = 0.9\nefficiency_pct = 64.8" \
        tt_code_60.0_iload_ma_50.0_vin_3.3 "efficiency_pct = 55.2" \
        tt_code_60.0_iload_ma_100.0_vin_3.0 "efficiency_pct = 66.1"]
} -result {3.3 {50.0 55.2 150.0 64.8} 3.0 {100.0 66.1}}

test efficiency-withheld {a run that gave no figure leaves its point out} -body {
    plots::efficiency_points [list \
        tt_code_60.0_iload_ma_150.0_vin_3.3 "efficiency_pct = 64.8" \
        tt_code_60.0_iload_ma_50.0_vin_3.3 "no figure: the output's cycle means span 15 mV"]
} -result {3.3 {150.0 64.8}}

test efficiency-none {runs without any efficiency figure fail} -body {
    plots::efficiency_points [list tt_code_60.0_iload_ma_50.0_vin_3.3 "no figure: drift"]
} -returnCodes error -result {no run gave an efficiency figure}

test efficiency-where {a run folder without its load fails} -body {
    plots::efficiency_points [list tt_code_60.0_vin_3.3 "efficiency_pct = 64.8"]
} -returnCodes error -match glob -result {run folder without its load*}

test efficiency-garbled {a value that is not a number fails} -body {
    plots::efficiency_points [list tt_code_60.0_iload_ma_150.0_vin_3.3 "efficiency_pct = 6x.8"]
} -returnCodes error -match glob -result {*is not a number}

test tones-read {tone lines give frequency, magnitude and phase, other lines are passed over} -body {
    plots::tones [join {
        "loop gain at tt"
        "tone 6 MHz: |T| 2.110, phase -98.2 deg"
        "tone 14 MHz: |T| 0.874, phase -125.0 deg"
        "phase_margin_deg = 57.6"
    } "\n"]
} -result {6 2.110 -98.2 14 0.874 -125.0}

test tones-garbled {a tone line that is not understood fails} -body {
    plots::tones "tone 6 MHz: |T| big, phase -98.2 deg"
} -returnCodes error -match glob -result {tone line not understood*}

test tones-none {a log without tones fails} -body {
    plots::tones "phase_margin_deg = 57.6"
} -returnCodes error -result {loop-gain log holds no tone}

test slurp-missing {a missing input fails} -body {
    plots::slurp [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {cannot read*}

test ripple-table {the model's ripple table reads as rows of four numbers, comments passed over} -body {
    plots::ripple_table "# model ripple\nk code45_mv code53_mv code60_mv\n0.0 6.2 4.3 2.4\n0.8 20.0 14.7 8.7"
} -result {{0.0 6.2 4.3 2.4} {0.8 20.0 14.7 8.7}}

test ripple-header {a table with another header fails} -body {
    plots::ripple_table "k ripple\n0.0 6.2"
} -returnCodes error -match glob -result {ripple table has an unknown header*}

test ripple-garbled {a short or garbled line fails} -body {
    plots::ripple_table "k code45_mv code53_mv code60_mv\n0.0 6.2 x 2.4"
} -returnCodes error -match glob -result {ripple table line is not four numbers*}

test startup-rows {trace lines give time, output and code, other lines are passed over} -body {
    plots::startup_rows "# t_ns vout_v code\ntrace 0.0 0.00000 0\ntrace 5.0 0.42680 3\ntrace ends, ready at the target"
} -result {{0.0 0.00000 0} {5.0 0.42680 3}}

test startup-unfinished {a trace that never reached the target fails} -body {
    plots::startup_rows "trace 0.0 0.00000 0\ntrace 5.0 0.42680 3"
} -returnCodes error -result {start-up trace did not reach the target}

test startup-garbled {a trace line that is not understood fails} -body {
    plots::startup_rows "trace 0.0 x 0\ntrace ends, ready at the target"
} -returnCodes error -match glob -result {trace line not understood*}

test startup-none {a log without trace lines fails} -body {
    plots::startup_rows "trace ends, ready at the target"
} -returnCodes error -result {start-up log holds no trace}

test curves-shared {each curve reads its own copy of the rows, in the order given} -body {
    plots::curves {{1 2 3} {4 5 6}} {{using 1:2 title 'a'} {using 1:3 title 'b'}}
} -result "plot '-' using 1:2 title 'a', '-' using 1:3 title 'b'\n1 2 3\n4 5 6\ne\n1 2 3\n4 5 6\ne\n"

test unwrap-turns {a phase past -180 degrees continues below it, and a rise by a turn is taken back} -body {
    list [plots::unwrap {-81.6 -131.6 172.9 108.9}] [plots::unwrap {170.0 -175.0 -100.0}]
} -result {{-81.6 -131.6 -187.1 -251.1} {170.0 185.0 260.0}}

cleanupTests
