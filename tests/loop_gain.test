# Tests of the loop gain post script
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/loop_gain.tcl]
set scratch [makeDirectory loop_gain_scratch]

# write both sides of an injection for a loop T = (fc / f) exp(-j (90 + lag)) degrees
proc loop_case {args} {
    global scratch
    array set option {crossover 9e6 lag 30 sign -1 drop {} ripple 0.01}
    array set option $args
    set pi 3.141592653589793
    set path [file join $scratch loop.txt]
    set handle [open $path w]
    puts $handle " time  v(vout)  v(sense)"
    for {set n 0} {$n <= 6000} {incr n} {
        set t [expr {$n * 0.1e-9}]
        set x 0.0
        set y [expr {$option(ripple) * sin(2 * $pi * 200e6 * $t)}]
        foreach f $loop_gain::tones {
            set magnitude [expr {$option(crossover) / $f}]
            set phase [expr {-(90.0 + $option(lag)) * $pi / 180.0}]
            set x [expr {$x + 0.004 * cos(2 * $pi * $f * $t)}]
            # y = sign * T * x, so the default sign -1 is the negative feedback loop
            set shift [expr {$option(sign) < 0 ? $pi : 0.0}]
            set y [expr {$y + 0.004 * $magnitude * cos(2 * $pi * $f * $t + $phase + $shift)}]
        }
        if {$option(drop) ne ""} {
            set x [expr {0.0}]
        }
        puts $handle " $t $y $x"
    }
    close $handle
    return [measure::table $path]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test loop-known {a 1/f loop with 30 degrees of extra lag reads 60 degrees at 9 MHz} -body {
    set f [loop_gain::figures [loop_case]]
    list [near [dict get $f phase_margin_deg] 60 0.5] [near [dict get $f crossover_mhz] 9 0.05]
} -result {1 1}

test loop-gain-scale {twice the gain moves the crossover from 8 to 16 MHz} -body {
    list [near [dict get [loop_gain::figures [loop_case crossover 8e6]] crossover_mhz] 8 0.1] \
        [near [dict get [loop_gain::figures [loop_case crossover 16e6]] crossover_mhz] 16 0.1]
} -result {1 1}

test loop-lag {more lag reads less margin} -body {
    near [dict get [loop_gain::figures [loop_case lag 60]] phase_margin_deg] 30 0.5
} -result 1

test loop-sign {positive feedback reads 180 degrees away} -body {
    near [dict get [loop_gain::figures [loop_case sign 1]] phase_margin_deg] -120 0.5
} -result 1

test loop-no-crossing {a loop above unity at every tone fails} -body {
    loop_gain::figures [loop_case crossover 40e6]
} -returnCodes error -match glob -result {*does not cross unity*}

test loop-no-tone {a sense side with no tone fails} -body {
    loop_gain::figures [loop_case drop yes]
} -returnCodes error -match glob -result {no tone*}

test loop-missing {a table without the sense column fails} -body {
    set path [file join $scratch bare.txt]
    set handle [open $path w]
    puts $handle " time  v(vout)"
    puts $handle " 0 0"
    puts $handle " 1e-9 0"
    puts $handle " 2e-9 0"
    close $handle
    loop_gain::figures [measure::table $path]
} -returnCodes error -match glob -result {no column v(sense)*}

cleanupTests
