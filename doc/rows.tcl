#!/usr/bin/env tclsh
# Datasheet table of sign-off rows
package require json
package require csv

namespace eval rows {}

# read a whole file, failing on a missing one
proc rows::slurp {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# map each row to the netlists its values were read on
# The CSV is signoff's own: row,where,value,unit,netlist, with quotes round a field that holds a
# comma. "configured" is the netlist of the project's own commands (the model, the RTL, the flow).
proc rows::netlists {csv_text} {
    set lines [split [string trim $csv_text] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "values table has an unknown header: [lindex $lines 0]"
    }
    set kinds [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            error "values table line is not five fields: $line"
        }
        lassign $fields row where value unit netlist
        switch -- $netlist {
            layout {set kind extracted}
            schematic {set kind schematic}
            configured {set kind "own command"}
            default {error "values table names an unknown netlist '$netlist' for $row"}
        }
        if {![dict exists $kinds $row] || $kind ni [dict get $kinds $row]} {
            dict lappend kinds $row $kind
        }
    }
    return $kinds
}

# map each [[spec]] row of a configuration's text to the bench of its figure ("bench.figure")
# The files keep one key a line, as signoff's examples do.
proc rows::spec_benches {toml_text} {
    set benches [dict create]
    set in_spec 0
    set name ""
    set bench ""
    foreach line [concat [split $toml_text "\n"] {[end]}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$in_spec} {
                if {$name eq "" || $bench eq ""} {
                    error "a \[\[spec\]\] row lacks its name or its figure (name '$name')"
                }
                dict set benches $name $bench
            }
            set in_spec [expr {$line eq {[[spec]]}}]
            set name ""
            set bench ""
        } elseif {$in_spec && [regexp {^name = "([^"]+)"} $line -> found]} {
            set name $found
        } elseif {$in_spec && [regexp {^figure = "([^".]+)\.[^"]+"} $line -> found]} {
            set bench $found
        }
    }
    return $benches
}

# the benches whose runs had a drawn cell extracted: {bench cell ...}, read from the first
# line of each bench's cells.spice that names a cell as "extracted by the project"
proc rows::extracted_benches {spec_folder} {
    set found [dict create]
    foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec_folder *]] {
        set cells [lindex [lsort [glob -nocomplain -directory $bench_folder */cells.spice]] 0]
        if {$cells eq ""} {
            continue
        }
        foreach line [split [rows::slurp $cells] "\n"] {
            if {[regexp {^\* (\S+), extracted by the project$} $line -> cell]} {
                dict set found [file tail $bench_folder] $cell
                break
            }
        }
    }
    return $found
}

# list the spec items of one report as {name status text}
proc rows::items {report_text} {
    set report [json::json2dict $report_text]
    if {![dict exists $report checks spec items]} {
        error "report has no spec check"
    }
    set found {}
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "spec item lacks its $key"
            }
        }
        set name [dict get $item name]
        if {$name eq "corners" || [string match pending/* $name]} {
            continue
        }
        lappend found [list $name [dict get $item status] [dict get $item text]]
    }
    return $found
}

# say what a row was read on: a label the configuration gives it, its netlists, or nothing
# A run that signoff calls schematic may have had a drawn cell extracted; that is named.
proc rows::read_on {name kinds labels {benches {}} {extracted {}}} {
    if {[dict exists $labels $name]} {
        return [dict get $labels $name]
    }
    if {![dict exists $kinds $name]} {
        return "no figure"
    }
    set words {}
    foreach kind [dict get $kinds $name] {
        if {$kind eq "schematic" && [dict exists $benches $name]
                && [dict exists $extracted [dict get $benches $name]]} {
            set kind "schematic, [dict get $extracted [dict get $benches $name]] extracted"
        }
        lappend words $kind
    }
    return [join $words ", "]
}

# one list-table of every row of one configuration
proc rows::table {title items kinds labels {benches {}} {extracted {}}} {
    set status_words {pass met fail unmet error {unmet, a run gave no value}}
    set lines [list ".. list-table:: $title" "   :header-rows: 1" "   :widths: 18 8 56 18" ""]
    lappend lines "   * - Row" "     - Status" "     - Worst case and where" "     - Read on"
    foreach item $items {
        lassign $item name status text
        set word [string map $status_words $status]
        lappend lines "   * - $name" "     - $word" "     - [string map {* \\* | \\|} $text]" \
            "     - [rows::read_on $name $kinds $labels $benches $extracted]"
    }
    return [join $lines "\n"]
}

# what the project's own commands read their rows on
set rows::labels {
    model_agreement "model against extracted"
    model_stability "model against extracted"
    sequencer_bench "RTL around the model"
    sequencer_reset "RTL"
    sequencer_slack "routed"
    sequencer_route "routed"
}

# the [[spec]] rows of a configuration and of the file it includes, by bench
proc rows::config_benches {config} {
    set text [rows::slurp $config]
    if {[regexp -line {^include = "([^"]+)"} $text -> included]} {
        append text "\n" [rows::slurp $included]
    }
    return [rows::spec_benches $text]
}

# write the rows of each configuration: {title folder config ...}
proc rows::main {out configurations} {
    set parts [list ".. This file is generated by doc/rows.tcl from a sign-off run's report.json," \
        "   spec/values.csv and cells.spice files; edit the generator, not this file." ""]
    foreach {title folder config} $configurations {
        set items [rows::items [rows::slurp [file join $folder report.json]]]
        set kinds [rows::netlists [rows::slurp [file join $folder spec values.csv]]]
        set benches [rows::config_benches $config]
        set extracted [rows::extracted_benches [file join $folder spec]]
        lappend parts [rows::table $title $items $kinds $rows::labels $benches $extracted] ""
    }
    set handle [open $out w]
    puts -nonewline $handle [join $parts "\n"]
    close $handle
    puts "rows: wrote $out"
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 4 || [llength $argv] % 3 != 1} {
        puts stderr "usage: tclsh doc/rows.tcl OUT TITLE FOLDER CONFIG ?TITLE FOLDER CONFIG ...?"
        exit 2
    }
    rows::main [lindex $argv 0] [lrange $argv 1 end]
}
