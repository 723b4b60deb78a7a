#!/usr/bin/env tclsh
# Sequencer place and route

set corners {slow fast}
# The RC corners are the flow's extraction rules scaled by 11% either way, the spread of the sign-off's own.
set rc_scale {slow 1.11 fast 0.89}
set liberty_names {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# read a timing report into its worst setup and hold slack
# Setup takes the max paths (with recovery), hold the min paths (with removal).
proc timing_slacks {text} {
    set type ""
    set slacks [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*Path Type:\s*(\S+)} $line -> type]} {
            continue
        }
        if {[regexp {slack} $line] && ![regexp {^\s*\S+\s+slack\s+\((MET|VIOLATED)\)\s*$} $line]} {
            error "unparsed slack line: [string trim $line]"
        }
        if {![regexp {^\s*(\S+)\s+slack\s+\((MET|VIOLATED)\)} $line -> slack verdict]} {
            continue
        }
        if {![string is double -strict $slack]} {
            error "slack is not a number: $slack"
        }
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "slack $slack disagrees with $verdict"
        }
        switch -- $type {
            max {set check setup}
            min {set check hold}
            default {error "slack $slack without a path type"}
        }
        if {![dict exists $slacks $check] || $slack < [dict get $slacks $check]} {
            dict set slacks $check $slack
        }
        set type ""
    }
    foreach check {setup hold} {
        if {![dict exists $slacks $check]} {
            error "no $check path in the timing report"
        }
    }
    return $slacks
}

# take the least slack over corners and checks
proc worst_slack {by_corner} {
    if {[dict size $by_corner] == 0} {
        error "no corner was timed"
    }
    set worst ""
    dict for {corner slacks} $by_corner {
        dict for {check slack} $slacks {
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return $worst
}

# count the violations that detailed routing left
# The report lists each violation once and is empty when there are none, so its count must
# agree with the last count in the log before routing completes.
proc route_drc_count {log report} {
    set end [string first {Complete detail routing.} $log]
    if {$end < 0} {
        error "detailed routing did not complete"
    }
    set counts [regexp -all -inline {Number of violations = (\d+)\.} [string range $log 0 $end]]
    if {[llength $counts] == 0} {
        error "no violation count in the routing log"
    }
    set logged [lindex $counts end]
    set listed 0
    foreach line [split $report \n] {
        if {[regexp {^violation type:} $line]} {
            incr listed
        } elseif {[string trim $line] ne "" && ![regexp {^\s+(srcs|bbox|congestion information|comment):? } $line]} {
            error "unparsed line in the routing report: [string trim $line]"
        }
    }
    if {$listed != $logged} {
        error "routing report lists $listed violations, log counts $logged"
    }
    return $logged
}

# read the antenna check's net count
proc antenna_count {log} {
    set counts [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $log]
    if {[llength $counts] == 0} {
        error "no antenna check in the log"
    }
    return [lindex $counts end]
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "missing $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# write the OpenROAD script that times one corner
proc timing_script {odb liberty sdc rules scale report antenna} {
    set spef [file rootname $report].spef
    set script [subst -nocommands {
        read_db {$odb}
        read_liberty {$liberty}
        read_sdc {$sdc}
        set_propagated_clock [all_clocks]
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file {$rules}
        adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
        write_spef {$spef}
        read_spef {$spef}
        report_checks -path_delay max -group_path_count 1 -digits 4 > {$report}
        report_checks -path_delay min -group_path_count 1 -digits 4 >> {$report}
    }]
    if {$antenna} {
        append script {
        check_antennas
        set block [ord::get_db_block]
        set unit [$block getDbUnitsPerMicron]
        set die [$block getDieArea]
        set cells 0
        foreach instance [$block getInsts] {
            if {[[$instance getMaster] getType] eq "CORE"} {
                incr cells
            }
        }
        puts [format "die %.2f by %.2f um, %d logic cells" \
            [expr {double([$die dx]) / $unit}] [expr {double([$die dy]) / $unit}] $cells]
        }
    }
    return $script
}

proc main {} {
    global env corners rc_scale liberty_names

    # find the tools and the folders
    foreach tool {make openroad} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on the path"
        }
    }
    if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
        error "FLOW_HOME does not name the flow's folder"
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[info exists env(SIGNOFF_DIR)]} {
        set folder [file normalize $env(SIGNOFF_DIR)]
    } else {
        set folder [file join $root build flow]
    }
    set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
    set stage ihp-sg13g2/sequencer/base
    set results [file join $folder results $stage]
    set reports [file join $folder reports $stage]
    set logs [file join $folder logs $stage]

    # run the flow afresh through detailed routing
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }
    file mkdir $folder
    set flow_log [file join $folder flow.log]
    puts "running the flow through detailed routing, log in $flow_log"
    if {[catch {exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$folder NUM_CORES=2 route >& $flow_log}]} {
        puts [join [lrange [split [read_text $flow_log] \n] end-20 end] \n]
        error "the flow failed"
    }

    # count routing violations
    set drc [route_drc_count [read_text [file join $logs 5_2_route.log]] \
        [read_text [file join $reports 5_route_drc.rpt]]]
    puts "detailed routing left $drc violations"

    # time each corner on the routed design
    set by_corner [dict create]
    set antennas ""
    foreach corner $corners {
        set report [file join $folder timing_$corner.rpt]
        set script [file join $folder timing_$corner.tcl]
        set log [file join $folder timing_$corner.log]
        file delete $report
        write_text $script [timing_script [file join $results 5_route.odb] \
            [file join $platform lib [dict get $liberty_names $corner]] \
            [file join $root flow sequencer.sdc] [file join $platform rcx_patterns.rules] \
            [dict get $rc_scale $corner] $report [expr {$corner eq "slow"}]]
        puts "timing the $corner corner"
        if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script >& $log}]} {
            puts [join [lrange [split [read_text $log] \n] end-20 end] \n]
            error "timing at the $corner corner failed"
        }
        if {[regexp -line {^\[ERROR} [read_text $log]]} {
            error "timing at the $corner corner logged an error"
        }
        set slacks [timing_slacks [read_text $report]]
        dict set by_corner $corner $slacks
        puts [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" \
            $corner [dict get $slacks setup] [dict get $slacks hold]]
        if {$corner eq "slow"} {
            set log_text [read_text $log]
            set antennas [antenna_count $log_text]
            if {![regexp -line {^die .*} $log_text size]} {
                error "no die size in the timing log"
            }
            puts $size
        }
    }
    puts "antenna check found $antennas net violations"

    # print the figures
    puts [format "worst_slack_ns = %.4f" [worst_slack $by_corner]]
    puts "route_violations = [expr {$drc + $antennas}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "sequencer flow: $message"
        exit 1
    }
}
