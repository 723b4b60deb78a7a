# Tests of the real-number model and the model bench's measurements
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/model.tcl]
set scratch [makeDirectory model_scratch]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# compile the model bench with one parameter set and coupling, in a folder with no other parameters
proc compile_model {parameters coupling} {
    global root scratch cases
    set image [file join $scratch model.vvp]
    file delete $image
    exec sh -c "cd '$scratch' && iverilog -g2012 -I '[file join $cases $parameters]' -P model_tb.COUPLING=$coupling -o model.vvp '$root/model/norphase.sv' '$root/benches/model/model_tb.sv'" 2>@1
    return $image
}

# run the open-loop ideal stage at a duty of 0.38 and 150 mA
proc ideal_run {parameters coupling} {
    set image [compile_model $parameters $coupling]
    return [exec vvp -n $image +code=60 +load_ma=150 +vin=3.3 +comp=1.02 +settle_ns=1500 +window_ns=1000 +sample_ns=0.05]
}

puts "model: ideal stage, uncoupled"
set uncoupled [ideal_run model_ideal 0]
set vout [model::figure $uncoupled vout_v]
set duty [model::figure $uncoupled duty]
set drop [expr {0.075 * 0.785}]

test model-duty {COMP sets the duty as gain times COMP less its zero, 0.25 x (1.02 + 0.5)} -body {
    near $duty 0.38 0.002
} -result 1

test model-output {an ideal buck gives D x VIN less the winding's drop at half the load} -body {
    near $vout [expr {0.38 * 3.3 - $drop}] 0.005
} -result 1

test model-phase-ripple {uncoupled winding ripple is (VIN - VOUT - I R) D T / L} -body {
    set expected [expr {(3.3 - $vout - $drop) * $duty * 10.0 / 25.0}]
    near [expr {[model::figure $uncoupled phase_ripple_ma] / 1000.0}] $expected [expr {0.03 * $expected}]
} -result 1

test model-output-ripple {two interleaved phases give the summed ripple over 8 f C at 200 MHz} -body {
    set summed [expr {(3.3 - 2 * $vout - 2 * $drop) * $duty * 10.0 / 25.0}]
    set expected [expr {$summed / (8 * 0.2 * 20.0)}]
    set ripple [expr {[model::figure $uncoupled ripple_mv] / 1000.0}]
    expr {$ripple > 0.9 * $expected && $ripple < 1.3 * $expected}
} -result 1

test model-efficiency {only the windings dissipate, with the triangle's RMS} -body {
    set ripple [expr {[model::figure $uncoupled phase_ripple_ma] / 1000.0}]
    set output [expr {$vout * 0.15}]
    set winding [expr {2 * 0.785 * (0.075 * 0.075 + $ripple * $ripple / 12.0)}]
    near [model::figure $uncoupled efficiency_pct] [expr {100.0 * $output / ($output + $winding)}] 0.5
} -result 1

puts "model: ideal stage, inversely coupled"
test model-coupled-ripple {with k = -0.66 the winding rises by (L e1 - M e2) / (L^2 - M^2) over its on time} -body {
    set run [ideal_run model_ideal -0.66]
    set vout [model::figure $run vout_v]
    set duty [model::figure $run duty]
    set mutual [expr {-0.66 * 25.0}]
    set e1 [expr {3.3 - $vout - $drop}]
    set e2 [expr {-$vout - $drop}]
    set expected [expr {(25.0 * $e1 - $mutual * $e2) / (625.0 - $mutual * $mutual) * $duty * 10.0}]
    near [expr {[model::figure $run phase_ripple_ma] / 1000.0}] $expected [expr {0.03 * $expected}]
} -result 1

puts "model: drive charge and controller current"
test model-drive {0.05 nC a cycle on each phase at 3.3 V and 100 MHz is 33 mW} -body {
    near [model::figure [ideal_run model_lossy 0] drive_mw] 33.0 0.2
} -result 1

test model-missing-parameter {a parameter set without the gate charge does not compile} -body {
    compile_model model_incomplete 0
} -returnCodes error -match glob -result {*GATE_CHARGE*}

# tables of a quiet run and a run with one tone for a loop T = (fc / f) exp(-j (90 + lag))
# COMP carries the output's tone over a modulator gain of 2 and the same ripple.
proc tone_tables {frequency args} {
    array set option {crossover 10e6 lag 30 sign -1 tone 0.004 ripple 0.01}
    array set option $args
    set pi 3.141592653589793
    set magnitude [expr {$option(crossover) / $frequency}]
    set phase [expr {-(90.0 + $option(lag)) * $pi / 180.0 + ($option(sign) < 0 ? $pi : 0.0)}]
    foreach name {time vout sense comp} {
        set quiet($name) {}
        set tones($name) {}
    }
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {1.5e-6 + $n * 0.25e-9}]
        set base [expr {1.2 + $option(ripple) * sin(2 * $pi * 200e6 * $t) + 0.002 * $t / 1e-6}]
        set x [expr {$option(tone) * cos(2 * $pi * $frequency * $t)}]
        set y [expr {$option(tone) * $magnitude * cos(2 * $pi * $frequency * $t + $phase)}]
        foreach table {quiet tones} {
            lappend ${table}(time) $t
        }
        lappend quiet(vout) $base
        lappend quiet(sense) $base
        lappend quiet(comp) [expr {0.5 + $base / 10.0}]
        lappend tones(vout) [expr {$base + $y}]
        lappend tones(sense) [expr {$base + $x}]
        lappend tones(comp) [expr {0.5 + $base / 10.0 + $y / 2.0}]
    }
    return [list [dict create {*}[array get quiet]] [dict create {*}[array get tones]]]
}

# rows of a sweep over the bench's coarse tones
proc sweep {args} {
    set rows {}
    foreach frequency {3e6 4e6 6e6 8e6 10e6 12e6 14e6 17e6 20e6 24e6 30e6 40e6} {
        lassign [tone_tables $frequency {*}$args] quiet tones
        lappend rows [model::tone $quiet $tones $frequency]
    }
    return $rows
}

puts "model: loop by injected tones"
test tone-ratio {the tone ratio reads |T| = fc / f and a phase of -120 degrees} -body {
    lassign [tone_tables 6e6] quiet tones
    lassign [model::tone $quiet $tones 6e6] frequency magnitude phase gain
    list [near $magnitude [expr {10.0 / 6.0}] 0.01] [near $phase -120 0.5] [near $gain 2.0 0.01]
} -result {1 1 1}

test tone-margin {a 1/f loop with 30 degrees of extra lag has 60 degrees at 10 MHz} -body {
    set loop [model::crossover [sweep]]
    list [near [dict get $loop phase_margin_deg] 60 0.5] [near [dict get $loop crossover_mhz] 10 0.1]
} -result {1 1}

test tone-margin-lag {75 degrees of extra lag at 14 MHz reads 15 degrees} -body {
    set loop [model::crossover [sweep crossover 14e6 lag 75]]
    list [near [dict get $loop phase_margin_deg] 15 0.5] [near [dict get $loop crossover_mhz] 14 0.15]
} -result {1 1}

test tone-sign {positive feedback does not read as 60 degrees} -body {
    expr {abs([dict get [model::crossover [sweep sign 1]] phase_margin_deg] - 60) > 90}
} -result 1

test tone-order {rows in falling frequency give the same crossover} -body {
    near [dict get [model::crossover [lreverse [sweep]]] phase_margin_deg] 60 0.5
} -result 1

test tone-below {a crossover below the lowest tone fails} -body {
    model::crossover [sweep crossover 2e6]
} -returnCodes error -match glob -result {*below the tones*}

test tone-above {a gain above unity at every tone fails} -body {
    model::crossover [sweep crossover 60e6]
} -returnCodes error -match glob -result {*does not fall through unity*}

test tone-missing {a run without its tone fails} -body {
    lassign [tone_tables 6e6 tone 0] quiet tones
    model::tone $quiet $tones 6e6
} -returnCodes error -match glob -result {*no tone*}

test tone-short {a window shorter than two periods of the tone fails} -body {
    lassign [tone_tables 6e6] quiet tones
    model::tone $quiet $tones 1e6
} -returnCodes error -match glob -result {*fewer than two periods*}

test tone-garbled {a garbled run table fails} -body {
    measure::table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*not a number*}

test tone-no-file {a missing run table fails} -body {
    measure::table [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no data file*}

puts "model: worst of the points"
test least-first {the least margin is found in the first place} -body {
    model::least {45_150 38.5 60_150 52.0}
} -result {45_150 38.5}

test least-second {the least margin is found in the second place} -body {
    model::least {45_150 52.0 60_150 38.5}
} -result {60_150 38.5}

test least-negative {a negative margin is the least} -body {
    model::least {45_75 -12.0 60_75 20.0}
} -result {45_75 -12.0}

test least-garbled {a margin that is no number fails} -body {
    model::least {45_150 52.0 60_150 nan}
} -returnCodes error -match glob -result {*not a number*}

test efficiency-error {the error is the difference in points, in both orders} -body {
    list [near [model::efficiency_error 61.5 64.8] 3.3 1e-9] [near [model::efficiency_error 64.8 61.5] 3.3 1e-9]
} -result {1 1}

test efficiency-garbled {an efficiency that is no percentage fails} -body {
    model::efficiency_error 63.0 -5
} -returnCodes error -match glob -result {*not a percentage*}

puts "model: block figures"
test figure-read {a figure is read from its line} -body {
    set handle [open [file join $cases model_run.log] r]
    set text [read $handle]
    close $handle
    list [model::figure $text r_high_ohm] [model::figure $text "stage 150 diode_v"]
} -result {3.02381 -0.918877}

test figure-empty {a figure printed empty by a failed measure fails} -body {
    model::figure [exec cat [file join $cases model_run.log]] r_low_ohm
} -returnCodes error -match glob -result {*not a number*}

test figure-nan {a figure printed as nan fails} -body {
    model::figure [exec cat [file join $cases model_run.log]] "stage 150 drive_mw"
} -returnCodes error -match glob -result {*not a number*}

test figure-missing {a figure missing from the output fails} -body {
    model::figure [exec cat [file join $cases model_run.log]] "stage 75 diode_v"
} -returnCodes error -match glob -result {*no figure*}

test fit-line {a line through three points returns its slope and intercept} -body {
    lassign [model::fit {0.42 0.50 0.58} {0.3293 0.4543 0.5793}] slope intercept
    list [near $slope 1.5625 1e-6] [near $intercept -0.3270 1e-4]
} -result {1 1}

test fit-flat {points on one abscissa fail} -body {
    model::fit {0.5 0.5} {0.3 0.4}
} -returnCodes error -match glob -result {*one abscissa*}

test high-sides {the widest high side on each switch node is found inside the stage} -body {
    model::high_sides [file join $cases model_stage.spice]
} -result {x12 x7}

test high-sides-missing {a stage without a high side on SW2 fails} -body {
    set path [file join $scratch stage.spice]
    set handle [open $path w]
    puts $handle ".subckt power_stage VIN GND SW1 SW2\nX1 SW1 g VIN VIN sg13_hv_pmos w=2500u l=0.4u\n.ends"
    close $handle
    model::high_sides $path
} -returnCodes error -match glob -result {*no high-side switch on SW2*}

# tables whose loop terms are known: COMP = a x, PWM duty = m COMP, node duty = d PWM duty and
# output = p node duty, with the PWM and node columns written as running integrals in ns and V ns
proc split_tables {frequency args} {
    array set option {amplifier {0.8 -150} modulator {1.6 -20} drivers {0.9 -10} plant {3.0 -40}
        vin 3.3 drop {}}
    array set option $args
    set pi 3.141592653589793
    set omega [expr {2 * $pi * $frequency}]
    foreach name {time vout sense comp pwm1 pwm2 node1 node2} {
        set quiet($name) {}
        set tones($name) {}
    }
    set gains [list 0.004]
    set lags [list 0.0]
    foreach term {amplifier modulator drivers plant} {
        lassign $option($term) magnitude degrees
        lappend gains [expr {[lindex $gains end] * $magnitude}]
        lappend lags [expr {[lindex $lags end] + $degrees * $pi / 180.0}]
    }
    for {set n 0} {$n <= 4000} {incr n} {
        set t [expr {1.5e-6 + $n * 0.25e-9}]
        set ripple [expr {0.01 * sin(2 * $pi * 200e6 * $t)}]
        set wave {}
        foreach gain $gains lag $lags {
            lappend wave [expr {$gain * cos($omega * $t + $lag)}] [expr {$gain * sin($omega * $t + $lag) / $omega}]
        }
        lassign $wave x - c - - d - s y -
        if {$option(drop) eq "comp"} {
            set c 0.0
        }
        foreach table {quiet tones} {
            lappend ${table}(time) $t
        }
        set duty_area [expr {1e9 * 0.4 * $t}]
        set node_area [expr {1e9 * 0.4 * $option(vin) * $t}]
        lappend quiet(vout) [expr {1.2 + $ripple}]
        lappend quiet(sense) [expr {1.2 + $ripple}]
        lappend quiet(comp) [expr {0.5 + $ripple / 10.0}]
        lappend quiet(pwm1) $duty_area
        lappend quiet(pwm2) $duty_area
        lappend quiet(node1) $node_area
        lappend quiet(node2) $node_area
        lappend tones(vout) [expr {1.2 + $ripple + $y}]
        lappend tones(sense) [expr {1.2 + $ripple + $x}]
        lappend tones(comp) [expr {0.5 + $ripple / 10.0 + $c}]
        lappend tones(pwm1) [expr {$duty_area + 1e9 * $d}]
        lappend tones(pwm2) [expr {$duty_area + 1e9 * $d}]
        lappend tones(node1) [expr {$node_area + 1e9 * $option(vin) * $s}]
        lappend tones(node2) [expr {$node_area + 1e9 * $option(vin) * $s}]
    }
    return [list [dict create {*}[array get quiet]] [dict create {*}[array get tones]]]
}

puts "model: the loop's terms"
test split-known {each term reads back its magnitude and phase} -body {
    lassign [split_tables 14e6] quiet tones
    lassign [model::terms $quiet $tones 14e6 3.3] f a ap m mp d dp p pp
    set good 1
    foreach {value expected} [list $a 0.8 $ap -150 $m 1.6 $mp -20 $d 0.9 $dp -10 $p 3.0 $pp -40] {
        if {abs($value - $expected) > 0.02 * abs($expected)} {
            set good 0
        }
    }
    set good
} -result 1

test split-unequal {half the modulator and an inverted plant read as such, at another VIN} -body {
    lassign [split_tables 6e6 modulator {0.8 -20} plant {3.0 140} vin 3.6] quiet tones
    lassign [model::terms $quiet $tones 6e6 3.6] f a ap m mp d dp p pp
    list [near $m 0.8 0.016] [near $pp 140 1] [near $d 0.9 0.018] [near $p 3.0 0.06]
} -result {1 1 1 1}

test split-wrong-vin {the node duty is taken over the VIN it is given} -body {
    lassign [split_tables 6e6] quiet tones
    lassign [model::terms $quiet $tones 6e6 1.65] f a ap m mp d dp p pp
    list [near $d 1.8 0.036] [near $p 1.5 0.03]
} -result {1 1}

test split-no-comp {a COMP with no tone fails} -body {
    lassign [split_tables 6e6 drop comp] quiet tones
    model::terms $quiet $tones 6e6 3.3
} -returnCodes error -match glob -result {no tone at 6* MHz before the PWM term}

test split-no-vin {a VIN of zero fails} -body {
    lassign [split_tables 6e6] quiet tones
    model::terms $quiet $tones 6e6 0
} -returnCodes error -match glob -result {VIN of 0 V*}

test split-missing {tables without the integral columns fail} -body {
    lassign [tone_tables 6e6] quiet tones
    model::terms $quiet $tones 6e6 3.3
} -returnCodes error -match glob -result {no column pwm1*}

cleanupTests
