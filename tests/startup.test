# Tests of the start-up post script
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/startup.tcl]
set scratch [makeDirectory startup_scratch]

# write a synthetic start-up: enable at 20 ns, an exponential rise and an optional bump
proc startup_case {args} {
    global scratch
    array set option {tau 200e-9 bump 0.0 bump_at 1.5e-6 i1 0.2 i2 0.1 enable rise code 60 stop 3e-6}
    array set option $args
    set path [file join $scratch startup.txt]
    set handle [open $path w]
    puts $handle " time  v(vout)  v(ensrc)  v(p_target)  l.xpair.l1#branch  l.xpair.l2#branch"
    set target [expr {0.02 * $option(code)}]
    for {set n 0} {$n <= 3000} {incr n} {
        set t [expr {$n * $option(stop) / 3000.0}]
        if {$option(enable) eq "rise"} {
            set enable [expr {$t < 20e-9 ? 0.0 : 1.2}]
        } else {
            set enable [expr {$t < 20e-9 ? 1.2 : 0.0}]
        }
        set since [expr {max(0.0, $t - 20e-9)}]
        set vout [expr {$target * (1.0 - exp(-$since / $option(tau))) \
            + $option(bump) * exp(-pow(($t - $option(bump_at)) / 20e-9, 2))}]
        set share [expr {$since > 0 ? 1.0 : 0.0}]
        puts $handle " $t $vout $enable $option(code) [expr {$option(i1) * $share}] [expr {-$option(i2) * $share}]"
    }
    close $handle
    return [startup::figures [measure::table $path]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test startup-exponential {an exponential settles to 2% at tau ln 50 after enable} -body {
    set f [startup_case]
    near [dict get $f settle_us] [expr {0.2 * log(50)}] 0.002
} -result 1

test startup-overshoot {a 30 mV bump on 1.2 V reads 2.5%, and the bump sets the settling} -body {
    set f [startup_case bump 0.030 bump_at 2.0e-6]
    list [near [dict get $f overshoot_pct] 2.5 0.02] [expr {[dict get $f settle_us] > 1.95}]
} -result {1 1}

test startup-no-overshoot {an output that only approaches its target has no positive overshoot} -body {
    expr {[dict get [startup_case] overshoot_pct] <= 0}
} -result 1

test startup-target {the band follows the target code} -body {
    set f [startup_case code 45]
    near [dict get $f settle_us] [expr {0.2 * log(50)}] 0.002
} -result 1

test startup-peak-current-order {the larger phase current is taken whichever winding carries it} -body {
    set a [dict get [startup_case i1 0.3 i2 0.1] peak_phase_ma]
    set b [dict get [startup_case i1 0.1 i2 0.3] peak_phase_ma]
    list [near $a 300 0.01] [near $b 300 0.01]
} -result {1 1}

test startup-never-settles {an output still outside the band at the end fails} -body {
    startup_case tau 2e-6
} -returnCodes error -match glob -result {*is not within*}

test startup-enable-falls {an enable that falls instead of rising fails} -body {
    startup_case enable fall
} -returnCodes error -match glob -result {*never rises*}

test startup-missing-column {a table without the output fails} -body {
    set path [file join $scratch bare.txt]
    set handle [open $path w]
    puts $handle " time  v(ensrc)"
    puts $handle " 0 0"
    puts $handle " 1e-9 1.2"
    puts $handle " 2e-9 1.2"
    close $handle
    startup::figures [measure::table $path]
} -returnCodes error -match glob -result {no column v(vout)*}

cleanupTests
