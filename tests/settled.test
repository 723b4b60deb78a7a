# Tests of the settled-state table writer
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/settled.tcl]
set scratch [makeDirectory settled_scratch]

# write a run log with the figures a settle run prints
proc write_log {name args} {
    global scratch
    array set value {vin_v 3.3 comp_v 0.512 y_v 0.64 integrator_v 0.47 filtered_mean_v 0.534
                     valley_v 0.281 shunt_gate_v 0.29 drift_mv 0.2}
    array set value $args
    set path [file join $scratch $name.log]
    set handle [open $path w]
    puts $handle "Circuit: norphase settled state"
    foreach key [lsort [array names value]] {
        puts $handle "$key = $value($key)"
    }
    close $handle
    return $path
}

proc runs_of {args} {
    set runs [dict create]
    foreach corner {tt ss_cold ss_hot ff_hot} {
        dict set runs $corner [settled::read_log [write_log $corner]]
    }
    foreach {corner key value} $args {
        dict set runs $corner [settled::read_log [write_log $corner $key $value]]
    }
    return $runs
}

test settled-entry {a corner's values land in its own entry, the others untouched} -body {
    set table [settled::table [runs_of ss_hot comp_v 0.547]]
    list [regexp {comp_ss_hot = 0\.5470} $table] [regexp {comp_tt = 0\.5120} $table] \
         [regexp {comp_ss_cold = 0\.5120} $table]
} -result {1 1 1}

test settled-drift {a run still drifting 1.5 mV fails, up or down} -body {
    list [catch {settled::table [runs_of ff_hot drift_mv 1.5]}] [catch {settled::table [runs_of tt drift_mv -1.5]}] \
         [catch {settled::table [runs_of tt drift_mv 0.5]}]
} -result {1 1 0}

test settled-missing-corner {a missing corner fails} -body {
    set runs [runs_of]
    dict unset runs ss_cold
    settled::table $runs
} -returnCodes error -match glob -result {no run for corner ss_cold}

test settled-missing-figure {a log without one of the figures fails} -body {
    global scratch
    set path [file join $scratch short.log]
    set handle [open $path w]
    puts $handle "comp_v = 0.5"
    close $handle
    settled::read_log $path
} -returnCodes error -match glob -result {*prints no vin_v}

test settled-garbled {a garbled figure fails} -body {
    settled::read_log [write_log garbled comp_v 0.5x]
} -returnCodes error -match glob -result {*comp_v is '0.5x', not a number}

test settled-no-log {a missing log fails} -body {
    settled::read_log /nonexistent/run.log
} -returnCodes error -match glob -result {no run log*}

cleanupTests
