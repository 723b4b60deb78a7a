# Model bench measurements
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] loop_gain.tcl]

namespace eval model {}

# the high-side switch of each phase in the extracted stage, by its drain and width
proc model::high_sides {netlist} {
    set handle [open $netlist r]
    set text [read $handle]
    close $handle
    set inside 0
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\.subckt\s+power_stage\s} $line]} {set inside 1; continue}
        if {$inside && [regexp -nocase {^\.ends} $line]} {break}
        if {!$inside} continue
        if {[regexp -nocase {^(x\S+)\s+(sw[12])\s+\S+\s+vin\s+vin\s+sg13_hv_pmos\s.*\mw=([0-9.]+)u} $line -> device node width]} {
            set node [string tolower $node]
            if {![dict exists $found $node] || $width > [lindex [dict get $found $node] 1]} {
                dict set found $node [list [string tolower $device] $width]
            }
        }
    }
    foreach node {sw1 sw2} {
        if {![dict exists $found $node]} {
            error "no high-side switch on [string toupper $node] in $netlist"
        }
    }
    return [list [lindex [dict get $found sw1] 0] [lindex [dict get $found sw2] 0]]
}

# a finite number, which Tcl's double check alone does not ensure
proc model::finite {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# read one "name = number" figure from a run's output
proc model::figure {text name} {
    set pattern "(?:^|\\n)\\s*[string map {. \\.} $name]\\s*=\\s*(\\S*)"
    if {![regexp $pattern $text -> value]} {
        error "no figure $name in the run's output"
    }
    if {![model::finite $value]} {
        error "figure $name is '$value', not a number"
    }
    return $value
}

# least-squares line through points, as slope and intercept
proc model::fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "a line needs two or more points with both coordinates"
    }
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set spread [expr {$count * $sxx - $sx * $sx}]
    if {$spread == 0} {
        error "the points share one abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $spread}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# return ratio T = -vout / sense and the gain vout / COMP at one tone
# Both tables come from runs with one start, with and without the tone, and are subtracted
# point by point, so the switching ripple and any drift drop out.
proc model::tone {quiet tones frequency} {
    set times [measure::column $tones time]
    if {[llength $times] != [llength [measure::column $quiet time]]} {
        error "the runs hold different numbers of points"
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    if {$span * $frequency < 2.0} {
        error "the window holds fewer than two periods of [expr {$frequency / 1e6}] MHz"
    }
    set phasors {}
    foreach name {sense vout comp} {
        lassign [loop_gain::phasor $times [loop_gain::difference $quiet $tones $name] $frequency] real imaginary
        lappend phasors $real $imaginary
    }
    lassign $phasors xr xi yr yi cr ci
    set x_power [expr {$xr * $xr + $xi * $xi}]
    set c_power [expr {$cr * $cr + $ci * $ci}]
    if {$x_power < 1e-12 || $c_power < 1e-16} {
        error "no tone at [expr {$frequency / 1e6}] MHz in the run"
    }
    set tr [expr {-($yr * $xr + $yi * $xi) / $x_power}]
    set ti [expr {-($yi * $xr - $yr * $xi) / $x_power}]
    set pi 3.141592653589793
    return [list $frequency [expr {hypot($tr, $ti)}] [expr {180.0 / $pi * atan2($ti, $tr)}] \
        [expr {sqrt(($yr * $yr + $yi * $yi) / $c_power)}]]
}

# tone of the rate of a running integral, in the integral's unit per second
# The integral's difference between the runs is detrended over the window first, so a change in
# its mean rate does not leak into the tone.
proc model::rate {times integral frequency} {
    set t0 [lindex $times 0]
    set t1 [lindex $times end]
    set a0 [lindex $integral 0]
    set a1 [lindex $integral end]
    set flat [lmap t $times a $integral {expr {$a - $a0 - ($a1 - $a0) * ($t - $t0) / ($t1 - $t0)}}]
    lassign [loop_gain::phasor $times $flat $frequency] real imaginary
    set omega [expr {2.0 * 3.141592653589793 * $frequency}]
    return [list [expr {-$omega * $imaginary}] [expr {$omega * $real}]]
}

# the model's loop split into the transistor bench's terms at one tone, as magnitude and phase:
# sense to COMP, COMP to the PWM duty, the PWM duty to the switch nodes' duty over VIN, and the
# nodes' duty to the output. The PWM and node columns are running integrals in ns and V ns.
proc model::terms {quiet tones frequency vin} {
    if {$vin <= 0} {
        error "VIN of $vin V gives no node duty"
    }
    set times [measure::column $tones time]
    set signals [list [loop_gain::phasor $times [loop_gain::difference $quiet $tones sense] $frequency] \
        [loop_gain::phasor $times [loop_gain::difference $quiet $tones comp] $frequency]]
    foreach {first second scale} [list pwm1 pwm2 1e-9 node1 node2 [expr {1e-9 / $vin}]] {
        set integral [lmap a [loop_gain::difference $quiet $tones $first] \
            b [loop_gain::difference $quiet $tones $second] {expr {0.5 * ($a + $b) * $scale}}]
        lappend signals [model::rate $times $integral $frequency]
    }
    lappend signals [loop_gain::phasor $times [loop_gain::difference $quiet $tones vout] $frequency]
    set row [list $frequency]
    foreach from [lrange $signals 0 end-1] to [lrange $signals 1 end] name {COMP PWM node output} {
        if {hypot([lindex $from 0], [lindex $from 1]) < 1e-9} {
            error "no tone at [expr {$frequency / 1e6}] MHz before the $name term"
        }
        lassign [loop_gain::ratio $to $from] real imaginary
        lappend row [expr {hypot($real, $imaginary)}] [expr {57.29577951308232 * atan2($imaginary, $real)}]
    }
    return $row
}

# the two tones around the crossover, from rows of frequency, |T| and phase
proc model::bracket {rows} {
    set rows [lsort -real -index 0 $rows]
    if {[lindex $rows 0 1] < 1.0} {
        error "the loop gain is below unity at the lowest tone, so the crossover lies below the tones"
    }
    set previous {}
    foreach row $rows {
        if {[llength $previous] && [lindex $previous 1] >= 1.0 && [lindex $row 1] < 1.0} {
            return [list $previous $row]
        }
        set previous $row
    }
    error "the loop gain does not fall through unity within the tones"
}

# crossover and phase margin, interpolated in log frequency between the tones around |T| = 1
proc model::crossover {rows} {
    lassign [model::bracket $rows] low high
    lassign $low f0 m0 p0
    lassign $high f1 m1 p1
    set share [expr {log($m0) / (log($m0) - log($m1))}]
    set step [expr {$p1 - $p0}]
    while {$step > 180} {set step [expr {$step - 360}]}
    while {$step < -180} {set step [expr {$step + 360}]}
    set margin [expr {180.0 + $p0 + $share * $step}]
    while {$margin > 180} {set margin [expr {$margin - 360}]}
    while {$margin <= -180} {set margin [expr {$margin + 360}]}
    return [dict create phase_margin_deg $margin \
        crossover_mhz [expr {exp(log($f0) + $share * (log($f1) - log($f0))) / 1e6}]]
}

# the least of named values, as name and value
proc model::least {values} {
    if {![dict size $values]} {
        error "no values to compare"
    }
    set worst {}
    dict for {name value} $values {
        if {![model::finite $value]} {
            error "value of $name is '$value', not a number"
        }
        if {$worst eq "" || $value < [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# efficiency difference in points, whichever is higher
proc model::efficiency_error {model transistors} {
    foreach value [list $model $transistors] {
        if {![model::finite $value] || $value <= 0 || $value > 100} {
            error "efficiency '$value' is not a percentage above 0"
        }
    }
    return [expr {abs($model - $transistors)}]
}
