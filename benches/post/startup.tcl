# Start-up figures from enable to a settled output
source [file join [file dirname [info script]] measure.tcl]

namespace eval startup {
    variable band 0.02
}

# work out settling, overshoot and the peak phase current from one table
proc startup::figures {table} {
    variable band
    set times [measure::column $table time]
    set stop [lindex $times end]
    set vout [measure::column $table v(vout)]
    set code [measure::at $times [measure::column $table v(p_target)] $stop]
    set target [expr {0.02 * $code}]
    if {$target <= 0} {
        error "code $code gives no target"
    }

    # time the enable edge at half its swing
    set enable [measure::column $table v(ensrc)]
    lassign [measure::extremes $times $enable [lindex $times 0] $stop] low high
    if {$high - $low < 0.5} {
        error "the enable never rises"
    }
    set edges [measure::crossings $times $enable [expr {0.5 * ($low + $high)}] rise [lindex $times 0] $stop]
    if {![llength $edges]} {
        error "the enable never rises"
    }
    set start [lindex $edges 0]

    # settle into the band for good, and the peak above the target
    set settle [measure::settle $times $vout $start $stop $target [expr {$band * $target}]]
    lassign [measure::extremes $times $vout $start $stop] bottom peak

    # peak phase current during the ramp
    set current 0.0
    foreach name {l.xpair.l1#branch l.xpair.l2#branch} {
        lassign [measure::extremes $times [measure::column $table $name] $start $stop] least most
        foreach value [list $least $most] {
            if {abs($value) > $current} {
                set current [expr {abs($value)}]
            }
        }
    }

    return [dict create \
        settle_us [expr {1e6 * $settle}] \
        overshoot_pct [expr {100.0 * ($peak - $target) / $target}] \
        peak_phase_ma [expr {1000.0 * $current}]]
}

# report the figures of a run folder
if {[info exists argv0] && [file tail $argv0] eq "startup.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    set figures [startup::figures [measure::table [file join $folder startup.txt]]]
    dict for {name value} $figures {
        measure::report $name $value
    }
}
