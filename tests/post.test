# Tests of the bench post scripts
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/converter.tcl]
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
                      above1 0 below1 0 below2 0 slope 0}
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
        set vout [expr {$option(vout) + $option(slope) * ($t - 750e-9) + 0.5 * $option(ripple) * sin(2 * 3.141592653589793 * 200e6 * $t)}]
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

cleanupTests
