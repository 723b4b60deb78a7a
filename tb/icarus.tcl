#!/usr/bin/env tclsh
# Icarus testbench runner

# read the arguments
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh tb/icarus.tcl TOP \[-IFOLDER\] SOURCE..."
    exit 2
}
set top [lindex $argv 0]
set sources {}
set includes {}
foreach argument [lrange $argv 1 end] {
    if {[string match -I* $argument]} {
        lappend includes $argument
    } else {
        lappend sources $argument
    }
}
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder build/tb
}
file mkdir $folder
set image [file join $folder $top.vvp]

# compile
puts "compiling $top"
if {[catch {exec iverilog -g2012 -Wall {*}$includes -s $top -o $image {*}$sources 2>@1} message]} {
    if {![file exists $image]} {
        puts stderr "iverilog failed: $message"
        exit 1
    }
}

# run and relay the output
puts "running $top"
if {[catch {exec vvp -n $image 2>@1} output]} {
    puts $output
    puts stderr "vvp failed"
    exit 1
}
puts $output
if {![regexp {\$finish called} $output]} {
    puts stderr "$top did not reach its end"
    exit 1
}
