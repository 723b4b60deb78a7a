#!/usr/bin/env tclsh
# Datasheet plots

namespace eval plots {}

# read a whole file, failing on a missing one: the rows table's reader
source [file join [file dirname [info script]] rows.tcl]
interp alias {} plots::slurp {} rows::slurp

# efficiency points by input from the converter runs' post logs: {vin {load efficiency ...} ...}
# Each run is {folder log}, the folder named by signoff from its conditions. A run that gave
# no efficiency figure leaves its point out.
proc plots::efficiency_points {runs} {
    set points [dict create]
    foreach {folder log} $runs {
        if {![regexp {iload_ma_([0-9.]+)} $folder -> load] || ![regexp {vin_([0-9.]+)} $folder -> vin]} {
            error "run folder without its load and input: $folder"
        }
        set value ""
        foreach line [split $log "\n"] {
            if {[regexp {^efficiency_pct = (.*)$} $line -> value]} {
                if {![string is double -strict $value]} {
                    error "efficiency value '$value' is not a number"
                }
            }
        }
        if {$value ne ""} {
            dict lappend points [format %.1f $vin] $load $value
        }
    }
    if {[dict size $points] == 0} {
        error "no run gave an efficiency figure"
    }
    dict for {vin pairs} $points {
        set sorted {}
        foreach {load value} $pairs {
            lappend sorted [list $load $value]
        }
        dict set points $vin [concat {*}[lsort -real -index 0 $sorted]]
    }
    return $points
}

# tones of a loop-gain post log: {frequency_mhz magnitude phase_deg ...}
proc plots::tones {log_text} {
    set found {}
    foreach line [split $log_text "\n"] {
        if {[regexp {^tone ([0-9.]+) MHz: \|T\| ([0-9.eE+-]+), phase ([0-9.eE+-]+) deg$} $line -> f m p]} {
            lappend found $f $m $p
        } elseif {[string match "tone *" $line]} {
            error "tone line not understood: $line"
        }
    }
    if {[llength $found] == 0} {
        error "loop-gain log holds no tone"
    }
    return $found
}

# phases in degrees made continuous: each moved by whole turns to within 180 degrees of the one before
proc plots::unwrap {phases} {
    set out {}
    foreach phase $phases {
        if {[llength $out] > 0} {
            set before [lindex $out end]
            while {$phase - $before > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$before - $phase > 180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        lappend out $phase
    }
    return $out
}

# ripple table of the model bench: rows of {k code45 code53 code60}
proc plots::ripple_table {text} {
    set rows {}
    set header ""
    foreach line [split [string trim $text] "\n"] {
        if {[string match "#*" $line]} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne "k code45_mv code53_mv code60_mv"} {
                error "ripple table has an unknown header: $header"
            }
            continue
        }
        if {[llength $line] != 4} {
            error "ripple table line is not four numbers: $line"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "ripple table line is not four numbers: $line"
            }
        }
        lappend rows $line
    }
    if {[llength $rows] == 0} {
        error "ripple table holds no row"
    }
    return $rows
}

# start-up trace of the model testbench: rows of {t_ns vout_v code}, which must reach its end line
proc plots::startup_rows {text} {
    set rows {}
    set ended 0
    foreach line [split $text "\n"] {
        if {$line eq "trace ends, ready at the target"} {
            set ended 1
        } elseif {[string match "trace *" $line]} {
            if {![regexp {^trace ([0-9.]+) (-?[0-9.]+) ([0-9]+)$} $line -> t v code]} {
                error "trace line not understood: $line"
            }
            lappend rows [list $t $v $code]
        }
    }
    if {[llength $rows] == 0} {
        error "start-up log holds no trace"
    }
    if {!$ended} {
        error "start-up trace did not reach the target"
    }
    return $rows
}

# run gnuplot on a script, with its data inline
proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    exec gnuplot << $script
}

proc plots::header {png title xlabel ylabel} {
    return [join [list "set terminal pngcairo size 640,400 font 'DejaVu Sans,10'" \
        "set output '$png'" "set title \"$title\"" "set xlabel '$xlabel'" "set ylabel '$ylabel'" \
        "set grid" "set key bottom right"] "\n"]
}

# write one plot: the header, then the plot commands with their inline data
proc plots::draw {png title xlabel ylabel body} {
    plots::gnuplot "[plots::header $png $title $xlabel $ylabel]\n$body"
    puts "plots: wrote $png"
}

# a plot command whose curves all read the same inline rows, one clause for each curve
proc plots::curves {rows clauses} {
    set data [join $rows "\n"]
    set parts {}
    set blocks {}
    foreach clause $clauses {
        lappend parts "'-' $clause"
        lappend blocks "$data\ne"
    }
    return "plot [join $parts {, }]\n[join $blocks \n]\n"
}

# efficiency against load, one curve for each input
proc plots::efficiency {folder png} {
    set runs {}
    foreach log [lsort [glob -nocomplain -directory $folder */post.log]] {
        lappend runs [file tail [file dirname $log]] [plots::slurp $log]
    }
    set points [plots::efficiency_points $runs]
    set parts {}
    set data {}
    foreach vin [lsort [dict keys $points]] {
        lappend parts "'-' using 1:2 with linespoints title '$vin V'"
        foreach {load value} [dict get $points $vin] {
            lappend data "$load $value"
        }
        lappend data e
    }
    plots::draw $png "Efficiency at 1.2 V, tt (extracted stage, power path metal not counted)" \
        "load (mA)" "efficiency (%)" "set yrange \[50:70\]\nplot [join $parts {, }]\n[join $data \n]\n"
}

# loop gain at the tones, magnitude and phase
proc plots::loop_gain {log png} {
    set tones [plots::tones [plots::slurp $log]]
    set phases {}
    foreach {f m p} $tones {
        lappend phases $p
    }
    set rows {}
    foreach {f m p} $tones phase [plots::unwrap $phases] {
        lappend rows "$f $m [format %.1f $phase]"
    }
    plots::draw $png "Loop gain by injection, code 60, 150 mA, tt (extracted stage)" \
        "frequency (MHz)" "|T|" \
        "set logscale xy\nset y2label 'phase (deg)'\nset y2tics\nset ytics nomirror\n[plots::curves $rows \
            {{using 1:2 with linespoints title '|T|'} {using 1:3 axes x1y2 with linespoints title 'phase'}}]"
}

# output through the load step, from the deck's own table
proc plots::load_step {table png} {
    set lines [split [string trim [plots::slurp $table]] "\n"]
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time" || [lindex $names 1] ne "v(vout)"} {
        error "load-step table does not start with time and v(vout): $names"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        lassign $line t v
        if {![string is double -strict $t] || ![string is double -strict $v]} {
            error "load-step table line not understood: $line"
        }
        lappend rows "[expr {$t * 1e9}] [expr {$v * 1e3}]"
    }
    plots::draw $png "Output through a 75 to 150 mA step at 100 ns, code 60, tt (extracted stage)" \
        "time (ns)" "output (mV)" [plots::curves $rows {{using 1:2 with lines notitle}}]
}

# model ripple against the coupling at the three codes
proc plots::ripple_k {table png} {
    plots::draw $png "Output ripple against inverse coupling k, 3.3 V, 150 mA, tt (model)" \
        "k" "ripple (mV peak to peak)" "set key top left\n[plots::curves [plots::ripple_table [plots::slurp $table]] \
            {{using 1:2 with linespoints title 'code 45'} {using 1:3 with linespoints title 'code 53'} \
             {using 1:4 with linespoints title 'code 60'}}]"
}

# output and the code's target through the soft start, from the model under the sequencer
proc plots::startup {log png} {
    set rows {}
    foreach row [plots::startup_rows [plots::slurp $log]] {
        lassign $row t v code
        lappend rows "$t $v [format %.2f [expr {0.02 * $code}]]"
    }
    plots::draw $png "Soft start into 8 ohm, code 0 to 60, 3.3 V, tt (model)" \
        "time from enable (ns)" "voltage (V)" "set key top left\n[plots::curves $rows \
            {{using 1:2 with lines title 'output'} {using 1:3 with steps title 'code x 20 mV'}}]"
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh doc/plots.tcl KIND INPUT PNG (KIND: efficiency, loop_gain, load_step, ripple_k, startup)"
        exit 2
    }
    lassign $argv kind input png
    if {$kind ni {efficiency loop_gain load_step ripple_k startup}} {
        puts stderr "unknown plot $kind"
        exit 2
    }
    plots::$kind $input $png
}
