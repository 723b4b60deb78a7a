# Load-step figures
source [file join [file dirname [info script]] measure.tcl]

# times of the deck's load step
namespace eval load_step {
    variable period 10e-9
    variable settled_from 40e-9
    variable step 100e-9
    variable level_from 60e-9
    variable final_from 220e-9
    variable stop 260e-9
}

# work out every figure from one table
proc load_step::figures {table} {
    variable period
    variable settled_from
    variable step
    variable level_from
    variable final_from
    variable stop
    set times [measure::column $table time]
    set vout [measure::column $table v(vout)]

    # state of the six cycles before the step
    set cycles [expr {round(($step - $settled_from) / $period)}]
    set middle [expr {0.5 * ($settled_from + $step)}]
    set drift [expr {[measure::mean $times $vout $middle $step] - [measure::mean $times $vout $settled_from $middle]}]
    set spread [measure::span [measure::cycle_means $times $vout $settled_from $period $cycles]]
    set phases {}
    foreach i1 [measure::column $table l.xpair.l1#branch] i2 [measure::column $table l.xpair.l2#branch] {
        lappend phases [expr {$i1 + $i2}]
    }
    set i_phases [measure::mean $times $phases $settled_from $step]
    set i_load [measure::mean $times [measure::column $table i(vload)] $settled_from $step]
    if {$i_load <= 0} {
        error "no load current"
    }

    # dip after the step and the level it settles to
    set before [measure::mean $times $vout $level_from $step]
    lassign [measure::extremes $times $vout $step $stop] lowest
    set after [measure::mean $times $vout $final_from $stop]

    return [dict create \
        drift_mv [expr {1000.0 * $drift}] \
        load_error_pct [expr {100.0 * ($i_phases - $i_load) / $i_load}] \
        cycle_spread_mv [expr {1000.0 * $spread}] \
        shift_mv [expr {1000.0 * ($after - $before)}] \
        undershoot_mv [expr {1000.0 * ($before - $lowest)}]]
}

# lines to print for one table, the undershoot only from a settled start
proc load_step::report {table} {
    set figures [load_step::figures $table]
    set reasons [measure::unsettled [dict get $figures drift_mv] [dict get $figures load_error_pct] \
        [dict get $figures cycle_spread_mv]]
    return [measure::judged $figures {drift_mv load_error_pct cycle_spread_mv shift_mv} $reasons]
}

# report the figures of a run folder
if {[info exists argv0] && [file tail $argv0] eq "load_step.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    foreach line [load_step::report [measure::table [file join $folder load_step.txt]]] {
        puts $line
    }
}
