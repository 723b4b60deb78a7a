# Converter figures over the last 10 cycles
source [file join [file dirname [info script]] measure.tcl]

namespace eval converter {
    variable period 10e-9
    variable cycles 10
}

# work out every figure from one table
proc converter::figures {table} {
    variable period
    variable cycles
    set times [measure::column $table time]
    set stop [lindex $times end]
    set start [expr {$stop - $cycles * $period}]

    # read the conditions the deck wrote beside the waveforms
    set code [measure::at $times [measure::column $table v(p_code)] $stop]
    set vin [measure::at $times [measure::column $table v(p_vin)] $stop]
    set vdd [measure::at $times [measure::column $table v(p_vdd)] $stop]
    set vref [measure::at $times [measure::column $table v(p_vref)] $stop]
    set target [expr {0.02 * $code}]
    if {$target <= 0} {
        error "code $code gives no target"
    }

    # output level, ripple, drift and the spread of the cycle means
    # The drift is the mean over the last five cycles less that over the first five.
    set vout [measure::column $table v(vout)]
    set mean_out [measure::mean $times $vout $start $stop]
    lassign [measure::extremes $times $vout $start $stop] low high
    set middle [expr {$start + 0.5 * $cycles * $period}]
    set drift [expr {[measure::mean $times $vout $middle $stop] - [measure::mean $times $vout $start $middle]}]
    set spread [measure::span [measure::cycle_means $times $vout $start $period $cycles]]

    # power in from the three supplies, power out into the load
    # Each source current is taken as flowing into its positive terminal, as ngspice reports it.
    set p_vin [expr {-$vin * [measure::mean $times [measure::column $table i(v.xvin.vsrc)] $start $stop]}]
    set i_vdd [expr {-[measure::mean $times [measure::column $table i(v.xvdd.vsrc)] $start $stop]}]
    set p_vref [expr {-$vref * [measure::mean $times [measure::column $table i(vref)] $start $stop]}]
    set p_in [expr {$p_vin + $vdd * $i_vdd + $p_vref}]
    set p_out [measure::mean_product $times $vout [measure::column $table i(vload)] $start $stop]
    if {$p_in <= 0} {
        error "no input power"
    }

    # phase currents and their balance
    set i1 [measure::mean $times [measure::column $table l.xpair.l1#branch] $start $stop]
    set i2 [measure::mean $times [measure::column $table l.xpair.l2#branch] $start $stop]
    set share [expr {0.5 * ($i1 + $i2)}]
    if {$share <= 0} {
        error "the phases carry no load"
    }

    # phase currents against the load, whose difference charges the output capacitor
    set i_load [measure::mean $times [measure::column $table i(vload)] $start $stop]
    if {$i_load <= 0} {
        error "no load current"
    }

    # duty of each phase and the shift between the switch nodes
    set duty1 [converter::duty $times [measure::column $table v(sw1)] $vin $start $stop]
    set duty2 [converter::duty $times [measure::column $table v(sw2)] $vin $start $stop]
    set shift [converter::shift $times [measure::column $table v(sw1)] [measure::column $table v(sw2)] $vin $start $stop]

    # body-diode time per edge, with the switch node beyond a rail by 0.3 V
    set rail [measure::column $table v(vin)]
    set diode_high 0.0
    set diode_low 0.0
    foreach node {v(sw1) v(sw2)} {
        lassign [converter::beyond $times [measure::column $table $node] $rail $start $stop] above below
        set diode_high [expr {$diode_high + $above}]
        set diode_low [expr {$diode_low + $below}]
    }
    set edges [expr {2.0 * $cycles}]

    return [dict create \
        efficiency_pct [expr {100.0 * $p_out / $p_in}] \
        vout_v $mean_out \
        vout_error_pct [expr {100.0 * ($mean_out - $target) / $target}] \
        ripple_mv [expr {1000.0 * ($high - $low)}] \
        drift_mv [expr {1000.0 * $drift}] \
        cycle_spread_mv [expr {1000.0 * $spread}] \
        load_error_pct [expr {100.0 * ($i1 + $i2 - $i_load) / $i_load}] \
        phase_imbalance_pct [expr {100.0 * abs($i1 - $i2) / $share}] \
        phase1_ma [expr {1000.0 * $i1}] \
        phase2_ma [expr {1000.0 * $i2}] \
        controller_ua [expr {1e6 * $i_vdd}] \
        input_mw [expr {1000.0 * $p_in}] \
        duty1 $duty1 \
        duty2 $duty2 \
        phase_shift_deg $shift \
        diode_high_ps [expr {1e12 * $diode_high / $edges}] \
        diode_low_ps [expr {1e12 * $diode_low / $edges}]]
}

# share of the window that a switch node spends above half the input
proc converter::duty {times values vin start stop} {
    set high {}
    foreach v $values {
        lappend high [expr {$v > 0.5 * $vin ? 1.0 : 0.0}]
    }
    return [measure::mean $times $high $start $stop]
}

# time a switch node spends above its input rail and below ground, by more than 0.3 V
proc converter::beyond {times values rail start stop} {
    set above {}
    set below {}
    foreach v $values r $rail {
        lappend above [expr {$v > $r + 0.3 ? 1.0 : 0.0}]
        lappend below [expr {$v < -0.3 ? 1.0 : 0.0}]
    }
    set span [expr {$stop - $start}]
    return [list [expr {$span * [measure::mean $times $above $start $stop]}] \
                 [expr {$span * [measure::mean $times $below $start $stop]}]]
}

# mean delay from each rising edge of phase 1 to the next of phase 2, in degrees
proc converter::shift {times first second vin start stop} {
    variable period
    set level [expr {0.5 * $vin}]
    set edges1 [measure::crossings $times $first $level rise $start $stop]
    set edges2 [measure::crossings $times $second $level rise $start $stop]
    if {[llength $edges1] < 2 || [llength $edges2] < 2} {
        error "the switch nodes do not switch in the window"
    }
    set total 0.0
    set count 0
    foreach edge $edges1 {
        foreach other $edges2 {
            if {$other > $edge} {
                set total [expr {$total + $other - $edge}]
                incr count
                break
            }
        }
    }
    if {$count == 0} {
        error "no phase 2 edge follows a phase 1 edge"
    }
    return [expr {360.0 * $total / $count / $period}]
}

# lines to print for one table, the figures only from a settled run
proc converter::report {table} {
    set figures [converter::figures $table]
    set reasons [measure::unsettled [dict get $figures drift_mv] [dict get $figures load_error_pct] \
        [dict get $figures cycle_spread_mv]]
    return [measure::judged $figures {drift_mv load_error_pct cycle_spread_mv} $reasons]
}

# report the figures of a run folder
if {[info exists argv0] && [file tail $argv0] eq "converter.tcl"} {
    set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
    foreach line [converter::report [measure::table [file join $folder converter.txt]]] {
        puts $line
    }
}
