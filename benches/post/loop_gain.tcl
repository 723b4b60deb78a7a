# Loop gain and phase margin from injected tones
source [file join [file dirname [info script]] measure.tcl]

namespace eval loop_gain {
    variable tones {6e6 10e6 14e6 18e6}
    variable window 500e-9
    variable pi 3.141592653589793
}

# complex amplitude of one tone over a window, by the trapezoid rule
proc loop_gain::phasor {times values frequency from to} {
    variable pi
    lassign [measure::window $times $values $from $to] t_list v_list
    set real 0.0
    set imaginary 0.0
    set previous_t [lindex $t_list 0]
    set previous_c [expr {[lindex $v_list 0] * cos(2 * $pi * $frequency * $previous_t)}]
    set previous_s [expr {[lindex $v_list 0] * sin(2 * $pi * $frequency * $previous_t)}]
    foreach t [lrange $t_list 1 end] v [lrange $v_list 1 end] {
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

# return ratio T = -y/x at each tone, as magnitude and phase in degrees
# x is the sense side of the injection and y the output side.
proc loop_gain::response {table} {
    variable tones
    variable window
    variable pi
    set times [measure::column $table time]
    set stop [lindex $times end]
    set from [expr {$stop - $window}]
    set x [measure::column $table v(sense)]
    set y [measure::column $table v(vout)]
    set rows {}
    foreach frequency $tones {
        lassign [loop_gain::phasor $times $x $frequency $from $stop] xr xi
        lassign [loop_gain::phasor $times $y $frequency $from $stop] yr yi
        set denominator [expr {$xr * $xr + $xi * $xi}]
        if {$denominator <= 0} {
            error "no tone at [expr {$frequency / 1e6}] MHz on the sense side"
        }
        # -y / x
        set tr [expr {-($yr * $xr + $yi * $xi) / $denominator}]
        set ti [expr {-($yi * $xr - $yr * $xi) / $denominator}]
        lappend rows [list $frequency [expr {hypot($tr, $ti)}] [expr {180.0 / $pi * atan2($ti, $tr)}]]
    }
    return $rows
}

# crossover and phase margin, interpolated in log frequency between the tones around |T| = 1
proc loop_gain::figures {table} {
    set rows [loop_gain::response $table]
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
                    gain_low_db [expr {20 * log10([lindex $rows 0 1])}]]
            }
        }
        set previous $row
    }
    error "the loop gain does not cross unity between the tones ([join [lmap row $rows {format %.2f [lindex $row 1]}] {, }])"
}

# report the figures of a run folder
if {[info exists argv0] && [file tail $argv0] eq "loop_gain.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set table [measure::table [file join $folder loop_gain.txt]]
    foreach row [loop_gain::response $table] {
        lassign $row frequency magnitude phase
        puts [format "tone %.0f MHz: |T| %.3f, phase %.1f deg" [expr {$frequency / 1e6}] $magnitude $phase]
    }
    dict for {name value} [loop_gain::figures $table] {
        measure::report $name $value
    }
}
