# Tests of the bench post scripts
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/converter.tcl]
source [file join $root benches/post/load_step.tcl]
set scratch [makeDirectory post_scratch]

# write a table in the form wrdata gives
proc write_table {path names rows} {
    set handle [open $path w]
    puts $handle " [join $names {  }]"
    foreach row $rows {
        puts $handle " [join $row {  }]"
    }
    close $handle
    return $path
}

# synthesise a converter run with known figures
# 80 cycles of 10 ns, 100 points a cycle. Phase 1 is high for the first
# duty1 of its cycle and phase 2 the same, delayed by delay2.
proc converter_case {path args} {
    array set option {duty1 0.4 duty2 0.4 delay2 5e-9 i1 0.080 i2 0.070 ripple 0.010
                      vout 1.2 code 60 vin 3.3 vdd 1.2 ivin 0.10 ivdd 700e-6 iload 0.150
                      above1 0 below1 0 below2 0 slope 0 swing 0 swing_hz 22e6}
    array set option $args
    set names {time v(vout) v(sw1) v(sw2) v(vin) i(v.xvin.vsrc) i(v.xvdd.vsrc) i(vref) i(vload)
               l.xpair.l1#branch l.xpair.l2#branch v(p_code) v(p_vin) v(p_vdd) v(p_vref)}
    set rows {}
    set step 1e-10
    for {set n 0} {$n <= 8000} {incr n} {
        set t [expr {$n * $step}]
        set phase1 [expr {($n % 100) / 100.0}]
        set phase2 [expr {(($n - round($option(delay2) / $step)) % 100) / 100.0}]
        set sw1 [expr {$phase1 < $option(duty1) ? $option(vin) : 0.0}]
        set sw2 [expr {$phase2 < $option(duty2) ? $option(vin) : 0.0}]
        # diode excursions of a given number of 0.1 ns steps after each edge
        set step1 [expr {$n % 100}]
        set step2 [expr {($n - round($option(delay2) / $step)) % 100}]
        if {$step1 < $option(above1)} {set sw1 [expr {$option(vin) + 0.7}]}
        set fall1 [expr {round($option(duty1) * 100)}]
        if {$step1 >= $fall1 && $step1 < $fall1 + $option(below1)} {set sw1 -0.7}
        set fall2 [expr {round($option(duty2) * 100)}]
        if {$step2 >= $fall2 && $step2 < $fall2 + $option(below2)} {set sw2 -0.7}
        set vout [expr {$option(vout) + $option(slope) * ($t - 750e-9) + 0.5 * $option(ripple) * sin(2 * 3.141592653589793 * 200e6 * $t)
                        + 0.5 * $option(swing) * sin(2 * 3.141592653589793 * $option(swing_hz) * $t)}]
        lappend rows [list $t $vout $sw1 $sw2 $option(vin) [expr {-$option(ivin)}] [expr {-$option(ivdd)}] -5e-6 \
            $option(iload) $option(i1) $option(i2) $option(code) $option(vin) $option(vdd) 0.64]
    }
    return [write_table $path $names $rows]
}

proc figures_of {args} {
    global scratch
    set path [converter_case [file join $scratch run.txt] {*}$args]
    return [converter::figures [measure::table $path]]
}

proc report_of {args} {
    global scratch
    set path [converter_case [file join $scratch run.txt] {*}$args]
    return [converter::report [measure::table $path]]
}

# value of one printed figure, or none
proc printed {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            return $value
        }
    }
    return none
}

# lines that give no figure
proc reasons_in {lines} {
    return [lsearch -all -inline -glob $lines {no figure: *}]
}

# span of the 10 ns means over 700 to 800 ns of a sine of a given peak-to-peak swing
proc sine_spread {swing hertz} {
    set omega [expr {2 * 3.141592653589793 * $hertz}]
    set means {}
    for {set k 0} {$k < 10} {incr k} {
        set from [expr {700e-9 + $k * 10e-9}]
        lappend means [expr {0.5 * $swing * (cos($omega * $from) - cos($omega * ($from + 10e-9))) / ($omega * 10e-9)}]
    }
    return [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# table reading
test table-missing {a missing data file fails} -body {
    measure::table [file join $scratch none.txt]
} -returnCodes error -match glob -result {no data file*}

test table-garbled {a garbled number fails} -body {
    measure::table [file join $root tests/cases/garbled_table.txt]
} -returnCodes error -match glob -result {*is not a number}

test table-short-row {a short row fails} -body {
    measure::table [file join $root tests/cases/short_row_table.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test column-missing {a missing column fails} -body {
    set path [write_table [file join $scratch two.txt] {time v(a)} {{0 1} {1 2} {2 3}}]
    measure::column [measure::table $path] v(b)
} -returnCodes error -match glob -result {no column v(b)*}

# basic measurements
test mean-trapezoid {the mean of a ramp from 0 to 1 is 0.5 on an uneven grid} -body {
    near [measure::mean {0 0.1 0.5 1.0} {0 0.1 0.5 1.0} 0 1] 0.5 1e-12
} -result 1

test mean-window {a window outside the data fails} -body {
    measure::mean {0 1 2} {0 1 2} 1 3
} -returnCodes error -match glob -result {*outside the data}

test crossings-edge {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    list [measure::crossings $times $values 0.5 rise 0 4] [measure::crossings $times $values 0.5 fall 0 4]
} -result {{0.5 2.5} {1.5 3.5}}

test settle-exponential {an exponential settles to 10% at tau ln 10} -body {
    set times {}
    set values {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 1e-9}]
        lappend times $t
        lappend values [expr {1.0 - exp(-$t / 100e-9)}]
    }
    near [measure::settle $times $values 0 2e-6 1.0 0.1] [expr {100e-9 * log(10)}] 1.5e-9
} -result 1

test settle-never {a waveform outside its band at the end fails} -body {
    measure::settle {0 1 2} {0 0 0} 0 2 1.0 0.1
} -returnCodes error -match glob -result {*is not within*}

# converter figures with known answers
test converter-known {figures of a synthetic run} -body {
    set f [figures_of]
    list [near [dict get $f ripple_mv] 10.0 0.1] \
         [near [dict get $f vout_error_pct] 0.0 0.01] \
         [near [dict get $f phase_imbalance_pct] [expr {100 * 0.01 / 0.075}] 0.01] \
         [near [dict get $f duty1] 0.4 0.01] \
         [near [dict get $f phase_shift_deg] 180 1] \
         [near [dict get $f controller_ua] 700 0.1] \
         [near [dict get $f efficiency_pct] [expr {100 * 1.2 * 0.15 / (3.3 * 0.1 + 1.2 * 700e-6 + 0.64 * 5e-6)}] 0.05]
} -result {1 1 1 1 1 1 1}

test converter-imbalance-order {the imbalance is the same with the phases swapped} -body {
    set a [dict get [figures_of i1 0.080 i2 0.060] phase_imbalance_pct]
    set b [dict get [figures_of i1 0.060 i2 0.080] phase_imbalance_pct]
    list [near $a $b 1e-9] [near $a [expr {100 * 0.02 / 0.07}] 0.01]
} -result {1 1}

test converter-error-sign {an output 2% low reads -2%} -body {
    near [dict get [figures_of vout 1.176] vout_error_pct] -2.0 0.01
} -result 1

test converter-shift {a quarter-period delay reads 90 degrees, not 270} -body {
    near [dict get [figures_of delay2 2.5e-9] phase_shift_deg] 90 1
} -result 1

test converter-duty-each {each phase has its own duty} -body {
    set f [figures_of duty1 0.45 duty2 0.35]
    list [near [dict get $f duty1] 0.45 0.01] [near [dict get $f duty2] 0.35 0.01]
} -result {1 1}

test converter-no-switching {switch nodes that never switch fail} -body {
    figures_of duty1 0.0 duty2 0.0
} -returnCodes error -match glob -result {*do not switch*}

test converter-diode {diode excursions of 0.3 ns and 0.5 ns per edge read back per edge} -body {
    set f [figures_of above1 3 below1 4 below2 6]
    list [near [dict get $f diode_high_ps] 150 15] [near [dict get $f diode_low_ps] 500 15]
} -result {1 1}

test converter-diode-none {clean edges show no diode time} -body {
    set f [figures_of]
    list [dict get $f diode_high_ps] [dict get $f diode_low_ps]
} -result {0.0 0.0}

test converter-drift {an output rising 0.2 mV/ns reads 10 mV of drift, falling reads -10 mV} -body {
    list [near [dict get [figures_of slope 2e5] drift_mv] 10.0 0.05] \
         [near [dict get [figures_of slope -2e5] drift_mv] -10.0 0.05] \
         [near [dict get [figures_of] drift_mv] 0.0 0.05]
} -result {1 1 1}

test converter-load-error {phase currents 5 mA over the load read +3.33%, 5 mA under read -3.33%} -body {
    list [near [dict get [figures_of i1 0.080 i2 0.075] load_error_pct] [expr {100 * 0.005 / 0.15}] 0.01] \
         [near [dict get [figures_of i1 0.070 i2 0.075] load_error_pct] [expr {-100 * 0.005 / 0.15}] 0.01] \
         [near [dict get [figures_of] load_error_pct] 0.0 0.01]
} -result {1 1 1}

test converter-no-load {a run with no load current fails} -body {
    figures_of iload 0.0
} -returnCodes error -match glob -result {no load current}

# cycle means and the settled checks
test cycle-means-ramp {a ramp's cycle means step by its rise over a cycle, up or down} -body {
    set times {0 1 2 3 4}
    list [measure::cycle_means $times {0 1 2 3 4} 0 2 2] [measure::span {3.0 1.0 2.0}] [measure::span {1.0 3.0 2.0}]
} -result {{1.0 3.0} 2.0 2.0}

test span-empty {an empty list has no span} -body {
    measure::span {}
} -returnCodes error -result {no values to span}

test unsettled-limits {drift, load error and spread pass just inside their limits and fail just outside, either sign} -body {
    list [measure::unsettled 1.9 0.9 3.9] [measure::unsettled -1.9 -0.9 3.9] \
         [llength [measure::unsettled 2.1 0 0]] [llength [measure::unsettled -2.1 0 0]] \
         [llength [measure::unsettled 0 1.1 0]] [llength [measure::unsettled 0 -1.1 0]] \
         [llength [measure::unsettled 0 0 4.1]] [llength [measure::unsettled 2.1 1.1 4.1]]
} -result {{} {} 1 1 1 1 1 3}

test unsettled-garbled {a figure that is not a number fails, as does nan} -body {
    list [catch {measure::unsettled 0 0 1.2O} message] $message [catch {measure::unsettled nan 0 0}]
} -result {1 {'1.2O' is not a number} 1}

test converter-settled {a settled run prints its figures with their known values} -body {
    set lines [report_of]
    list [reasons_in $lines] [near [printed $lines cycle_spread_mv] 0.0 0.01] \
         [near [printed $lines ripple_mv] 10.0 0.1] [near [printed $lines vout_error_pct] 0.0 0.01] \
         [near [printed $lines controller_ua] 700 0.1] [near [printed $lines drift_mv] 0.0 0.05]
} -result {{} 1 1 1 1 1}

test converter-settled-error {a settled output 2% high reads +2%} -body {
    near [printed [report_of vout 1.224] vout_error_pct] 2.0 0.01
} -result 1

test converter-oscillating {a 22 MHz swing of 100 mV gives its cycle-mean spread and no figure} -body {
    set lines [report_of swing 0.100]
    set spread [printed $lines cycle_spread_mv]
    list [near $spread [expr {1000 * [sine_spread 0.100 22e6]}] 0.05] [expr {$spread > 50}] \
         [lmap name {vout_error_pct ripple_mv efficiency_pct phase_imbalance_pct controller_ua vout_v} {printed $lines $name}] \
         [llength [lsearch -all -glob [reasons_in $lines] "*cycle means span [format %.3g $spread] mV"]]
} -result {1 1 {none none none none none none} 1}

test converter-oscillating-small {a 22 MHz swing of 4 mV stays inside the spread limit and 12 mV does not} -body {
    list [reasons_in [report_of swing 0.004]] [llength [reasons_in [report_of swing 0.012]]]
} -result {{} 1}

test converter-drifting {an output rising or falling 0.05 mV/ns gives no figure, with its drift of 2.5 mV} -body {
    set up [report_of slope 5e4]
    set down [report_of slope -5e4]
    list [near [printed $up drift_mv] 2.5 0.02] [near [printed $down drift_mv] -2.5 0.02] \
         [near [printed $up cycle_spread_mv] 4.5 0.02] [near [printed $down cycle_spread_mv] 4.5 0.02] \
         [printed $up vout_error_pct] [printed $down ripple_mv] \
         [llength [lsearch -all -glob [reasons_in $up] "*moves by +2.5 mV*"]] \
         [llength [lsearch -all -glob [reasons_in $down] "*moves by -2.5 mV*"]]
} -result {1 1 1 1 none none 1 1}

test converter-load-error-withheld {phase currents 3 mA over or under the load give no figure} -body {
    set over [report_of i1 0.078 i2 0.075]
    set under [report_of i1 0.072 i2 0.075]
    list [near [printed $over load_error_pct] 2.0 0.01] [near [printed $under load_error_pct] -2.0 0.01] \
         [printed $over efficiency_pct] [printed $under phase_imbalance_pct] \
         [reasons_in $over] [reasons_in $under]
} -result {1 1 none none {{no figure: the phase currents' sum misses the load by +2%}} {{no figure: the phase currents' sum misses the load by -2%}}}

test converter-reason-lines {no reason line reads as a figure} -body {
    set lines [report_of swing 0.2 slope 2e5 i1 0.09]
    list [llength [reasons_in $lines]] [llength [lsearch -all $lines *=*]]
} -result {3 3}

test converter-missing-table {a missing table gives no lines} -body {
    converter::report [measure::table [file join $scratch none.txt]]
} -returnCodes error -match glob -result {no data file*}

test converter-garbled-table {a garbled table gives no lines} -body {
    converter::report [measure::table [file join $root tests/cases/garbled_table.txt]]
} -returnCodes error -match glob -result {*is not a number}

# synthesise a load-step run from 38 to 260 ns, 0.1 ns a point
# The load steps from 75 to 150 mA over 100 to 105 ns. The output dips by dip at tau after the
# step and moves by shift towards its new level with a 20 ns time constant.
proc load_step_case {path args} {
    array set option {vout 1.2 ripple 0 swing 0 swing_hz 22e6 slope 0 dip 0.080 tau 10e-9 shift 0
                      load_error 0}
    array set option $args
    set rows {}
    for {set n 380} {$n <= 2600} {incr n} {
        set t [expr {$n * 1e-10}]
        set iload [expr {$t <= 100e-9 ? 0.075 : ($t >= 105e-9 ? 0.150 : 0.075 + 0.075 * ($t - 100e-9) / 5e-9)}]
        set vout [expr {$option(vout) + $option(slope) * ($t - 70e-9)
                        + 0.5 * $option(ripple) * sin(2 * 3.141592653589793 * 200e6 * $t)
                        + 0.5 * $option(swing) * sin(2 * 3.141592653589793 * $option(swing_hz) * $t)}]
        if {$t > 100e-9} {
            set x [expr {($t - 100e-9) / $option(tau)}]
            set vout [expr {$vout - $option(dip) * $x * exp(1 - $x) + $option(shift) * (1 - exp(-($t - 100e-9) / 20e-9))}]
        }
        set phase [expr {0.5 * $iload * (1 + $option(load_error))}]
        lappend rows [list $t $vout $iload $phase $phase]
    }
    return [write_table $path {time v(vout) i(vload) l.xpair.l1#branch l.xpair.l2#branch} $rows]
}

proc step_report_of {args} {
    global scratch
    set path [load_step_case [file join $scratch step.txt] {*}$args]
    return [load_step::report [measure::table $path]]
}

# span of the six 10 ns means over 40 to 100 ns of a sine
proc step_sine_spread {swing hertz} {
    set omega [expr {2 * 3.141592653589793 * $hertz}]
    set means {}
    for {set k 0} {$k < 6} {incr k} {
        set from [expr {40e-9 + $k * 10e-9}]
        lappend means [expr {0.5 * $swing * (cos($omega * $from) - cos($omega * ($from + 10e-9))) / ($omega * 10e-9)}]
    }
    return [expr {[tcl::mathfunc::max {*}$means] - [tcl::mathfunc::min {*}$means]}]
}

# load-step figures with known answers
test step-settled {a settled start with an 80 mV dip reads 80 mV of undershoot} -body {
    set lines [step_report_of]
    list [reasons_in $lines] [near [printed $lines undershoot_mv] 80.0 0.02] [near [printed $lines drift_mv] 0.0 0.01] \
         [near [printed $lines cycle_spread_mv] 0.0 0.01] [near [printed $lines load_error_pct] 0.0 0.01] \
         [near [printed $lines shift_mv] 0.0 0.01]
} -result {{} 1 1 1 1 1}

test step-dip-sizes {dips of 40 and 160 mV read back as such} -body {
    list [near [printed [step_report_of dip 0.040] undershoot_mv] 40.0 0.02] \
         [near [printed [step_report_of dip 0.160] undershoot_mv] 160.0 0.05]
} -result {1 1}

test step-overshoot {an output that rises after the step shows no undershoot} -body {
    near [printed [step_report_of dip -0.080] undershoot_mv] 0.0 0.01
} -result 1

test step-ripple {a ripple of 10 mV with no dip reads 5 mV of undershoot} -body {
    set lines [step_report_of dip 0 ripple 0.010]
    list [reasons_in $lines] [near [printed $lines undershoot_mv] 5.0 0.02] [near [printed $lines cycle_spread_mv] 0.0 0.01]
} -result {{} 1 1}

test step-shift {an output that settles 5 mV low or high reads a shift of -5 or +5 mV} -body {
    list [near [printed [step_report_of dip 0 shift -0.005] shift_mv] -5.0 0.02] \
         [near [printed [step_report_of dip 0 shift 0.005] shift_mv] 5.0 0.02]
} -result {1 1}

test step-oscillating {a 22 MHz swing of 100 mV before the step gives no undershoot, with its spread} -body {
    set lines [step_report_of swing 0.100]
    set spread [printed $lines cycle_spread_mv]
    list [near $spread [expr {1000 * [step_sine_spread 0.100 22e6]}] 0.05] [expr {$spread > 50}] \
         [printed $lines undershoot_mv] [string is double -strict [printed $lines shift_mv]] \
         [string is double -strict [printed $lines drift_mv]] \
         [llength [lsearch -all -glob [reasons_in $lines] "*cycle means span [format %.3g $spread] mV"]]
} -result {1 1 none 1 1 1}

test step-drifting {an output rising or falling 0.1 mV/ns before the step gives no undershoot} -body {
    set up [step_report_of slope 1e5]
    set down [step_report_of slope -1e5]
    list [near [printed $up drift_mv] 3.0 0.02] [near [printed $down drift_mv] -3.0 0.02] \
         [near [printed $up cycle_spread_mv] 5.0 0.02] [near [printed $down cycle_spread_mv] 5.0 0.02] \
         [printed $up undershoot_mv] [printed $down undershoot_mv] \
         [llength [lsearch -all -glob [reasons_in $up] "*moves by +3 mV*"]] \
         [llength [lsearch -all -glob [reasons_in $down] "*moves by -3 mV*"]]
} -result {1 1 1 1 none none 1 1}

test step-load-error {phase currents 2% over or under the load before the step give no undershoot} -body {
    set over [step_report_of load_error 0.02]
    set under [step_report_of load_error -0.02]
    list [near [printed $over load_error_pct] 2.0 0.01] [near [printed $under load_error_pct] -2.0 0.01] \
         [printed $over undershoot_mv] [printed $under undershoot_mv] [llength [reasons_in $over]] [llength [reasons_in $under]]
} -result {1 1 none none 1 1}

test step-missing-table {a missing table fails} -body {
    load_step::report [measure::table [file join $scratch none.txt]]
} -returnCodes error -match glob -result {no data file*}

test step-garbled-table {a garbled table fails} -body {
    load_step::report [measure::table [file join $root tests/cases/garbled_table.txt]]
} -returnCodes error -match glob -result {*is not a number}

test step-short-window {a table that stops before the end of the window fails} -body {
    set path [write_table [file join $scratch short_step.txt] {time v(vout) i(vload) l.xpair.l1#branch l.xpair.l2#branch} \
        {{38e-9 1.2 0.075 0.0375 0.0375} {100e-9 1.2 0.075 0.0375 0.0375} {200e-9 1.2 0.15 0.075 0.075}}]
    load_step::report [measure::table $path]
} -returnCodes error -match glob -result {*outside the data}

test step-no-column {a table without the phase currents fails} -body {
    set path [write_table [file join $scratch bare_step.txt] {time v(vout) i(vload)} \
        {{38e-9 1.2 0.075} {100e-9 1.2 0.075} {260e-9 1.2 0.15}}]
    load_step::report [measure::table $path]
} -returnCodes error -match glob -result {no column l.xpair.l1#branch*}

cleanupTests
