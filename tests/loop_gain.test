# Tests of the loop gain post script
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/loop_gain.tcl]
set scratch [makeDirectory loop_gain_scratch]

# write the quiet run and the run with tones for a loop T = (fc / f) exp(-j (90 + lag)) degrees
# Both runs carry the same drift and ripple, as two runs of one deck from one start do.
proc loop_case {args} {
    global scratch
    array set option {crossover 10e6 lag 30 sign -1 drop {} ripple 0.01 drift 0.02 points 0 shift 0}
    array set option $args
    set pi 3.141592653589793
    set quiet [open [file join $scratch quiet.txt] w]
    set tones [open [file join $scratch tones.txt] w]
    puts $quiet " time  v(vout)  v(sense)"
    puts $tones " time  v(vout)  v(sense)"
    set count [expr {$option(points) ? $option(points) : 5000}]
    for {set n 0} {$n <= $count} {incr n} {
        set t [expr {50e-9 + $n * 0.1e-9}]
        set base [expr {1.2 + $option(drift) * (1 - exp(-$t / 150e-9)) + $option(ripple) * sin(2 * $pi * 200e6 * $t)}]
        set x 0.0
        set y 0.0
        foreach f $loop_gain::tones {
            set magnitude [expr {$option(crossover) / $f}]
            set phase [expr {-(90.0 + $option(lag)) * $pi / 180.0}]
            set x [expr {$x + 0.004 * cos(2 * $pi * $f * $t)}]
            # y = sign * T * x, so the default sign -1 is the negative feedback loop
            set turn [expr {$option(sign) < 0 ? $pi : 0.0}]
            set y [expr {$y + 0.004 * $magnitude * cos(2 * $pi * $f * $t + $phase + $turn)}]
        }
        if {$option(drop) ne ""} {
            set x 0.0
        }
        puts $quiet " $t $base $base"
        set t_tones [expr {$t + $option(shift)}]
        puts $tones " $t_tones [expr {$base + $y}] [expr {$base + $x}]"
    }
    close $quiet
    close $tones
    return [list [measure::table [file join $scratch quiet.txt]] [measure::table [file join $scratch tones.txt]]]
}

proc figures {args} {
    return [loop_gain::figures {*}[loop_case {*}$args]]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

test loop-known {a 1/f loop with 30 degrees of extra lag reads 60 degrees at 10 MHz} -body {
    set f [figures]
    list [near [dict get $f phase_margin_deg] 60 0.5] [near [dict get $f crossover_mhz] 10 0.1]
} -result {1 1}

test loop-drift {a drift of 50 mV shared by both runs leaves the reading at 60 degrees} -body {
    near [dict get [figures drift 0.05] phase_margin_deg] 60 0.5
} -result 1

test loop-gain-scale {twice the gain moves the crossover from 8 to 16 MHz} -body {
    list [near [dict get [figures crossover 8e6] crossover_mhz] 8 0.15] \
        [near [dict get [figures crossover 16e6] crossover_mhz] 16 0.15]
} -result {1 1}

test loop-lag {more lag reads less margin} -body {
    near [dict get [figures lag 60] phase_margin_deg] 30 0.5
} -result 1

test loop-sign {positive feedback reads 180 degrees away} -body {
    near [dict get [figures sign 1] phase_margin_deg] -120 0.5
} -result 1

test loop-below {a crossover below the lowest tone fails} -body {
    figures crossover 4e6
} -returnCodes error -match glob -result {*crossover lies below the tones}

test loop-above {a crossover above the highest tone fails} -body {
    figures crossover 45e6
} -returnCodes error -match glob -result {*crossover lies above the tones}

test loop-no-tone {a sense side with no tone fails} -body {
    figures drop yes
} -returnCodes error -match glob -result {no tone*}

test loop-grid {runs on different time grids fail} -body {
    figures shift 1e-11
} -returnCodes error -match glob -result {the runs differ in time*}

test loop-short {a window shorter than two periods of the lowest tone fails} -body {
    figures points 2000
} -returnCodes error -match glob -result {*fewer than two periods*}

test loop-missing {a table without the sense column fails} -body {
    set path [file join $scratch bare.txt]
    set handle [open $path w]
    puts $handle " time  v(vout)"
    puts $handle " 0 0"
    puts $handle " 1e-9 0"
    puts $handle " 2e-9 0"
    close $handle
    set bare [measure::table $path]
    loop_gain::figures $bare $bare
} -returnCodes error -match glob -result {no column v(sense)*}

# write runs whose terms are known: COMP = a x, PWM duty = m COMP, node duty = d PWM duty, and
# output = p node duty, each term a magnitude with a lag in degrees, and ripple in both runs
proc split_case {args} {
    global scratch
    array set option {amplifier {0.8 -150} modulator {1.6 -20} drivers {0.9 -10} plant {3.0 -40}
        vin 3.3 vdd 1.2 drop {}}
    array set option $args
    set pi 3.141592653589793
    set quiet [open [file join $scratch split_quiet.txt] w]
    set tones [open [file join $scratch split_tones.txt] w]
    set header " time  v(vout)  v(sense)  v(xdut.comp)  v(xdut.pwm1)  v(xdut.pwm2)  v(sw1)  v(sw2)  v(vin)  v(vddc)"
    puts $quiet $header
    puts $tones $header
    for {set n 0} {$n <= 5000} {incr n} {
        set t [expr {50e-9 + $n * 0.1e-9}]
        set ripple [expr {0.01 * sin(2 * $pi * 200e6 * $t)}]
        set base [list 1.2 1.2 0.5 [expr {0.4 * $option(vdd)}] [expr {0.4 * $option(vdd)}] \
            [expr {0.4 * $option(vin)}] [expr {0.4 * $option(vin)}] $option(vin) $option(vdd)]
        set signal {0 0 0 0 0}
        foreach f $loop_gain::tones {
            set gain 1.0
            set lag 0.0
            set terms [list [expr {0.004}]]
            foreach term {amplifier modulator drivers plant} {
                lassign $option($term) magnitude degrees
                set gain [expr {$gain * $magnitude}]
                set lag [expr {$lag + $degrees}]
                lappend terms [list $gain $lag]
            }
            set x [expr {0.004 * cos(2 * $pi * $f * $t)}]
            set values [list $x]
            foreach term [lrange $terms 1 end] {
                lassign $term gain lag
                lappend values [expr {0.004 * $gain * cos(2 * $pi * $f * $t + $lag * $pi / 180.0)}]
            }
            set signal [lmap a $signal b $values {expr {$a + $b}}]
        }
        lassign $signal x c d s y
        if {$option(drop) eq "comp"} {
            set c 0.0
        }
        set with [list [expr {1.2 + $y}] [expr {1.2 + $x}] [expr {0.5 + $c}] \
            [expr {0.4 * $option(vdd) + $option(vdd) * $d}] [expr {0.4 * $option(vdd) + $option(vdd) * $d}] \
            [expr {0.4 * $option(vin) + $option(vin) * $s}] [expr {0.4 * $option(vin) + $option(vin) * $s}] \
            $option(vin) $option(vdd)]
        puts $quiet " $t [join [lmap v $base {expr {$v + $ripple}}]]"
        puts $tones " $t [join [lmap v $with {expr {$v + $ripple}}]]"
    }
    close $quiet
    close $tones
    return [loop_gain::terms [measure::table [file join $scratch split_quiet.txt]] \
        [measure::table [file join $scratch split_tones.txt]]]
}

test split-known {each term reads back its magnitude and phase at every tone} -body {
    set rows [split_case]
    set good 1
    foreach row $rows {
        lassign $row f a ap m mp d dp p pp
        foreach {value expected} [list $a 0.8 $ap -150 $m 1.6 $mp -20 $d 0.9 $dp -10 $p 3.0 $pp -40] {
            if {abs($value - $expected) > 0.02 * abs($expected)} {
                set good 0
            }
        }
    }
    list [llength $rows] $good
} -result {4 1}

test split-unequal {a modulator of half the gain and an inverted plant read as such} -body {
    set row [lindex [split_case modulator {0.8 -20} plant {3.0 140}] 1]
    lassign $row f a ap m mp d dp p pp
    list [expr {abs($m - 0.8) < 0.016}] [expr {abs($pp - 140) < 1}] [expr {abs($a - 0.8) < 0.016}]
} -result {1 1 1}

test split-rails {the duties are taken over their own rails, VDDC for PWM and VIN for the nodes} -body {
    set row [lindex [split_case vin 3.6 vdd 1.1] 0]
    lassign $row f a ap m mp d dp p pp
    list [expr {abs($m - 1.6) < 0.032}] [expr {abs($d - 0.9) < 0.018}] [expr {abs($p - 3.0) < 0.06}]
} -result {1 1 1}

test split-no-comp {a COMP with no tone fails} -body {
    split_case drop comp
} -returnCodes error -match glob -result {no tone at 6* MHz in v(xdut.comp)}

test split-missing {a table without the switch nodes fails} -body {
    lassign [loop_case] quiet tones
    loop_gain::terms $quiet $tones
} -returnCodes error -match glob -result {no column v(vddc)*}

cleanupTests
