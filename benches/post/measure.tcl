# Waveform measurements for the bench post scripts

namespace eval measure {}

# read a wrdata table written with wr_singlescale and wr_vecnames
proc measure::table {path} {
    if {![file readable $path]} {
        error "no data file $path"
    }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} {
        error "$path holds too few lines"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    if {$width < 2 || [lindex $names 0] ne "time"} {
        error "$path has no header beginning with time"
    }
    for {set i 0} {$i < $width} {incr i} {
        set column($i) {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, not $width"
        }
        set i 0
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "$path line $number: '$value' is not a number"
            }
            lappend column($i) $value
            incr i
        }
    }
    set table [dict create]
    set i 0
    foreach name $names {
        dict set table $name $column($i)
        incr i
    }
    return $table
}

# pick a column, failing on a missing name
proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# take the samples inside a window, with the end points interpolated
proc measure::window {times values from to} {
    if {$to <= $from} {
        error "empty window $from to $to"
    }
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error "window $from to $to lies outside the data"
    }
    set t_out [list $from]
    set v_out [list [measure::at $times $values $from]]
    foreach t $times v $values {
        if {$t > $from && $t < $to} {
            lappend t_out $t
            lappend v_out $v
        }
    }
    lappend t_out $to
    lappend v_out [measure::at $times $values $to]
    return [list $t_out $v_out]
}

# interpolate a value at one time
proc measure::at {times values time} {
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    if {$time <= $previous_t} {
        return $previous_v
    }
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_t} {
                return $v
            }
            return [expr {$previous_v + ($v - $previous_v) * ($time - $previous_t) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return $previous_v
}

# average over a window by the trapezoid rule
proc measure::mean {times values from to} {
    lassign [measure::window $times $values $from $to] t_list v_list
    set area 0.0
    set previous_t [lindex $t_list 0]
    set previous_v [lindex $v_list 0]
    foreach t [lrange $t_list 1 end] v [lrange $v_list 1 end] {
        set area [expr {$area + 0.5 * ($v + $previous_v) * ($t - $previous_t)}]
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($to - $from)}]
}

# average of a product of two columns over a window
proc measure::mean_product {times first second from to} {
    set product {}
    foreach a $first b $second {
        lappend product [expr {$a * $b}]
    }
    return [measure::mean $times $product $from $to]
}

# highest and lowest value in a window
proc measure::extremes {times values from to} {
    lassign [measure::window $times $values $from $to] t_list v_list
    set low [lindex $v_list 0]
    set high $low
    foreach v $v_list {
        if {$v < $low} {set low $v}
        if {$v > $high} {set high $v}
    }
    return [list $low $high]
}

# times at which a waveform crosses a level in one direction
proc measure::crossings {times values level edge from to} {
    if {$edge ni {rise fall}} {
        error "edge is rise or fall, not $edge"
    }
    set found {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t >= $from && $t <= $to} {
            set up [expr {$previous_v < $level && $v >= $level}]
            set down [expr {$previous_v > $level && $v <= $level}]
            if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
                lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $v
    }
    return $found
}

# time after start at which a waveform enters a band around its final value for good, before stop
proc measure::settle {times values start stop final band} {
    if {$stop <= $start || [lindex $times end] < $stop} {
        error "no data from $start to $stop"
    }
    set last_out $start
    set inside 0
    foreach t $times v $values {
        if {$t < $start || $t > $stop} {
            continue
        }
        if {abs($v - $final) > $band} {
            set last_out $t
            set inside 0
        } else {
            set inside 1
        }
    }
    if {!$inside} {
        error "the waveform is not within $band of $final at $stop"
    }
    return [expr {$last_out - $start}]
}

# means of consecutive cycles from a start time
proc measure::cycle_means {times values from period count} {
    set means {}
    for {set k 0} {$k < $count} {incr k} {
        set begin [expr {$from + $k * $period}]
        lappend means [measure::mean $times $values $begin [expr {$begin + $period}]]
    }
    return $means
}

# largest value of a list less its smallest
proc measure::span {values} {
    if {[llength $values] == 0} {
        error "no values to span"
    }
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# limits of a settled output
namespace eval measure {
    variable drift_limit_mv 2.0
    variable load_error_limit_pct 1.0
    variable spread_limit_mv 4.0
}

# list why a run is not settled, nothing when it is
proc measure::unsettled {drift_mv load_error_pct spread_mv} {
    variable drift_limit_mv
    variable load_error_limit_pct
    variable spread_limit_mv
    foreach value [list $drift_mv $load_error_pct $spread_mv] {
        if {![string is double -strict $value] || $value != $value} {
            error "'$value' is not a number"
        }
    }
    set reasons {}
    if {!(abs($drift_mv) <= $drift_limit_mv)} {
        lappend reasons [format "the output's mean moves by %+.3g mV from the first half of the window to the second" $drift_mv]
    }
    if {!(abs($load_error_pct) <= $load_error_limit_pct)} {
        lappend reasons [format "the phase currents' sum misses the load by %+.3g%%" $load_error_pct]
    }
    if {!($spread_mv <= $spread_limit_mv)} {
        lappend reasons [format "the output's cycle means span %.3g mV" $spread_mv]
    }
    return $reasons
}

# one figure as signoff reads it
proc measure::line {name value} {
    return [format "%s = %.6g" $name $value]
}

# print one figure
proc measure::report {name value} {
    puts [measure::line $name $value]
}

# give the evidence, then either the other figures or the reasons that withhold them
# A withheld figure leaves its row unmet, and the reason lines hold no equals sign, so that
# signoff never reads one of them as a figure.
proc measure::judged {figures evidence reasons} {
    set lines {}
    foreach name $evidence {
        lappend lines [measure::line $name [dict get $figures $name]]
    }
    if {[llength $reasons] > 0} {
        foreach reason $reasons {
            lappend lines "no figure: $reason"
        }
        return $lines
    }
    dict for {name value} $figures {
        if {$name ni $evidence} {
            lappend lines [measure::line $name $value]
        }
    }
    return $lines
}
