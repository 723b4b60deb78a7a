# Loop gain and phase margin from injected tones
source [file join [file dirname [info script]] measure.tcl]

namespace eval loop_gain {
    variable tones {6e6 14e6 24e6 40e6}
    variable pi 3.141592653589793
}

# complex amplitude of one tone over a whole table, by the trapezoid rule
proc loop_gain::phasor {times values frequency} {
    variable pi
    set from [lindex $times 0]
    set to [lindex $times end]
    set real 0.0
    set imaginary 0.0
    set previous_t $from
    set previous_c [expr {[lindex $values 0] * cos(2 * $pi * $frequency * $previous_t)}]
    set previous_s [expr {[lindex $values 0] * sin(2 * $pi * $frequency * $previous_t)}]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set c [expr {$v * cos(2 * $pi * $frequency * $t)}]
        set s [expr {$v * sin(2 * $pi * $frequency * $t)}]
        set real [expr {$real + 0.5 * ($c + $previous_c) * ($t - $previous_t)}]
        set imaginary [expr {$imaginary - 0.5 * ($s + $previous_s) * ($t - $previous_t)}]
        set previous_t $t
        set previous_c $c
        set previous_s $s
    }
    set scale [expr {2.0 / ($to - $from)}]
    return [list [expr {$scale * $real}] [expr {$scale * $imaginary}]]
}

# one column of the run with tones less the same column of the run without
proc loop_gain::difference {quiet tones name} {
    set with [measure::column $tones $name]
    set without [measure::column $quiet $name]
    set result {}
    foreach a $with b $without {
        lappend result [expr {$a - $b}]
    }
    return $result
}

# return ratio T = -y/x at each tone, as magnitude and phase in degrees
# x is the sense side of the injection and y the output side, each with the quiet run taken off.
proc loop_gain::response {quiet tones} {
    variable pi
    set times [measure::column $tones time]
    set quiet_times [measure::column $quiet time]
    if {[llength $times] != [llength $quiet_times]} {
        error "the runs hold [llength $times] and [llength $quiet_times] points, not the same grid"
    }
    foreach a $times b $quiet_times {
        if {abs($a - $b) > 1e-15} {
            error "the runs differ in time at $a and $b"
        }
    }
    set x [loop_gain::difference $quiet $tones v(sense)]
    set y [loop_gain::difference $quiet $tones v(vout)]
    if {[lindex $times end] - [lindex $times 0] < 2.0 / [lindex $loop_gain::tones 0]} {
        error "the window holds fewer than two periods of the lowest tone"
    }
    set rows {}
    foreach frequency $loop_gain::tones {
        lassign [loop_gain::phasor $times $x $frequency] xr xi
        lassign [loop_gain::phasor $times $y $frequency] yr yi
        set denominator [expr {$xr * $xr + $xi * $xi}]
        if {$denominator < 1e-12} {
            error "no tone at [expr {$frequency / 1e6}] MHz on the sense side"
        }
        # -y / x
        set tr [expr {-($yr * $xr + $yi * $xi) / $denominator}]
        set ti [expr {-($yi * $xr - $yr * $xi) / $denominator}]
        lappend rows [list $frequency [expr {hypot($tr, $ti)}] [expr {180.0 / $pi * atan2($ti, $tr)}]]
    }
    return $rows
}

# mean of one column of a table
proc loop_gain::mean {table name} {
    set values [measure::column $table $name]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# complex ratio a / b of two phasors
proc loop_gain::ratio {a b} {
    lassign $a ar ai
    lassign $b br bi
    set power [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $power}] [expr {($ai * $br - $ar * $bi) / $power}]]
}

# the loop split into its terms at each tone, each as magnitude and phase in degrees:
# sense to COMP (the amplifier in its network), COMP to the PWM duty (the modulator), the PWM duty
# to the switch nodes' duty (the drivers and the switches), and the switch nodes' duty to the output.
# A duty is the mean of the two phases' signals over its rail (VDDC for PWM, VIN for the nodes),
# so its tone is the tone of the cycle averages.
proc loop_gain::terms {quiet tones} {
    variable pi
    set times [measure::column $tones time]
    set vdd [loop_gain::mean $quiet v(vddc)]
    set vin [loop_gain::mean $quiet v(vin)]
    if {$vdd <= 0 || $vin <= 0} {
        error "a rail reads $vdd V and $vin V, so no duty can be taken"
    }
    set phasors {}
    foreach {name other rail} [list v(sense) {} 1.0 v(xdut.comp) {} 1.0 v(xdut.pwm1) v(xdut.pwm2) $vdd \
            v(sw1) v(sw2) $vin v(vout) {} 1.0] {
        set signal [loop_gain::difference $quiet $tones $name]
        if {$other ne ""} {
            set signal [lmap a $signal b [loop_gain::difference $quiet $tones $other] {expr {0.5 * ($a + $b) / $rail}}]
        }
        lappend phasors $name $signal
    }
    set rows {}
    foreach frequency $loop_gain::tones {
        set at {}
        foreach {name signal} $phasors {
            set phasor [loop_gain::phasor $times $signal $frequency]
            if {hypot([lindex $phasor 0], [lindex $phasor 1]) < 1e-9} {
                error "no tone at [expr {$frequency / 1e6}] MHz in $name"
            }
            lappend at $phasor
        }
        set row [list $frequency]
        foreach from [lrange $at 0 end-1] to [lrange $at 1 end] {
            lassign [loop_gain::ratio $to $from] real imaginary
            lappend row [expr {hypot($real, $imaginary)}] [expr {180.0 / $pi * atan2($imaginary, $real)}]
        }
        lappend rows $row
    }
    return $rows
}

# crossover and phase margin, interpolated in log frequency between the tones around |T| = 1
# A crossover outside the tones is a failure, never an extrapolation.
proc loop_gain::figures {quiet tones} {
    set rows [loop_gain::response $quiet $tones]
    set readings [join [lmap row $rows {format %.2f [lindex $row 1]}] {, }]
    if {[lindex $rows 0 1] < 1.0} {
        error "the loop gain is below unity at the lowest tone ($readings), so the crossover lies below the tones"
    }
    if {[lindex $rows end 1] >= 1.0} {
        error "the loop gain is above unity at the highest tone ($readings), so the crossover lies above the tones"
    }
    set previous {}
    foreach row $rows {
        lassign $row frequency magnitude phase
        if {[llength $previous]} {
            lassign $previous f0 m0 p0
            if {$m0 >= 1.0 && $magnitude < 1.0} {
                set share [expr {log($m0) / (log($m0) - log($magnitude))}]
                set crossover [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
                # unwrap the phase step before interpolating
                set step [expr {$phase - $p0}]
                while {$step > 180} {set step [expr {$step - 360}]}
                while {$step < -180} {set step [expr {$step + 360}]}
                set at [expr {$p0 + $share * $step}]
                set margin [expr {180.0 + $at}]
                while {$margin > 180} {set margin [expr {$margin - 360}]}
                while {$margin <= -180} {set margin [expr {$margin + 360}]}
                return [dict create phase_margin_deg $margin crossover_mhz [expr {$crossover / 1e6}] \
                    gain_low_db [expr {20 * log10([lindex $rows 0 1])}] \
                    gain_high_db [expr {20 * log10([lindex $rows end 1])}]]
            }
        }
        set previous $row
    }
    error "the loop gain does not cross unity between the tones ($readings)"
}

# report the figures of a run folder
if {[info exists argv0] && [file tail $argv0] eq "loop_gain.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set quiet [measure::table [file join $folder loop_quiet.txt]]
    set tones [measure::table [file join $folder loop_tones.txt]]
    foreach row [loop_gain::response $quiet $tones] {
        lassign $row frequency magnitude phase
        puts [format "tone %.0f MHz: |T| %.3f, phase %.1f deg" [expr {$frequency / 1e6}] $magnitude $phase]
    }
    foreach row [loop_gain::terms $quiet $tones] {
        lassign $row frequency amplifier amplifier_phase modulator modulator_phase drivers drivers_phase \
            plant plant_phase
        set mhz [expr {round($frequency / 1e6)}]
        puts [format "tone %d MHz: sense to COMP %.3f at %.1f deg, COMP to PWM duty %.3f /V at %.1f deg,\
            PWM to node duty %.3f at %.1f deg, node duty to output %.3f V at %.1f deg" $mhz $amplifier\
            $amplifier_phase $modulator $modulator_phase $drivers $drivers_phase $plant $plant_phase]
        measure::report split_amplifier_${mhz}mhz $amplifier
        measure::report split_modulator_${mhz}mhz $modulator
        measure::report split_drivers_${mhz}mhz $drivers
        measure::report split_plant_${mhz}mhz $plant
    }
    dict for {name value} [loop_gain::figures $quiet $tones] {
        measure::report $name $value
    }
}
