# Time of each bench run of a sign-off
# Each run is one ngspice thread, so its time from deck to last log line stands for its CPU time.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh benches/post/run_times.tcl OUT_FOLDER"
    exit 2
}
set root [file join [lindex $argv 0] spec]
if {![file isdirectory $root]} {
    puts stderr "no sign-off runs under $root"
    exit 1
}

# list every run folder with its deck and log
set rows {}
foreach deck [lsort [glob -nocomplain -directory $root */*/run.sp */*/*/run.sp]] {
    set folder [file dirname $deck]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        lappend rows [list [string range $folder [string length $root]+1 end] "no log"]
        continue
    }
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    set name [string range $folder [string length $root]+1 end]

    # a log without ngspice's closing lines belongs to a run that was stopped from outside
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp {Simulation executed|simulation\(s\) aborted|no simulations run} $text]} {
        lappend rows [list $name "stopped before its end, no time"]
        continue
    }
    lappend rows [list $name [format "%.1f min" [expr {$seconds / 60.0}]]]
}
if {![llength $rows]} {
    puts stderr "no bench runs under $root"
    exit 1
}

# print the table
puts "run time of each bench run (one ngspice thread each):"
foreach row $rows {
    puts [format "  %-50s %s" {*}$row]
}
