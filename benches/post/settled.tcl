# Write the settled-state table from the long runs at each corner
# usage: tclsh benches/post/settled.tcl TABLE tt=LOG ss_cold=LOG ss_hot=LOG ff_hot=LOG

namespace eval settled {
    variable corners {tt ss_cold ss_hot ff_hot}
    variable names {vin_v comp_v y_v integrator_v filtered_mean_v valley_v shunt_gate_v drift_mv}
    variable drift_limit_mv 1.0
}

# read the printed figures of one run log
proc settled::read_log {path} {
    variable names
    if {![file readable $path]} {
        error "no run log $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "$path prints no $name"
        }
        if {![string is double -strict $value]} {
            error "$path: $name is '$value', not a number"
        }
        dict set values $name $value
    }
    return $values
}

# check that each run settled, then format the table
proc settled::table {runs} {
    variable corners
    variable drift_limit_mv
    set lines {
        "* Settled states for the closed-loop starts"
        "* Written by benches/post/settled.tcl (make settled) from 1 us runs of benches/settle.sp at code 60,"
        "* 150 mA and the input that make settled gives; rerun it whenever a cell changes. Do not edit by hand."
    }
    foreach corner $corners {
        if {![dict exists $runs $corner]} {
            error "no run for corner $corner"
        }
        set v [dict get $runs $corner]
        if {abs([dict get $v drift_mv]) > $drift_limit_mv} {
            error "the $corner run still drifts [dict get $v drift_mv] mV over its last 100 ns"
        }
        set entry [list ".param"]
        foreach {key name} {vin vin_v comp comp_v y y_v integrator integrator_v filtered_mean filtered_mean_v
                            valley valley_v shunt_gate shunt_gate_v} {
            lappend entry [format "%s_%s = %.4f" $key $corner [dict get $v $name]]
        }
        lappend lines [join $entry " "]
    }
    return [join $lines "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "settled.tcl"} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh benches/post/settled.tcl TABLE tt=LOG ss_cold=LOG ss_hot=LOG ff_hot=LOG"
        exit 2
    }
    set runs [dict create]
    foreach pair [lrange $argv 1 end] {
        lassign [split $pair =] corner path
        puts "reading $corner from $path"
        dict set runs $corner [settled::read_log $path]
    }
    # build the whole table before the old one is overwritten
    set table [settled::table $runs]
    set handle [open [lindex $argv 0] w]
    puts $handle $table
    close $handle
    puts "wrote [lindex $argv 0]"
}
