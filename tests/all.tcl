# Project test runner
package require tcltest

# run every test file and fail on any failed test
set here [file dirname [file normalize [info script]]]
set failed 0
set passed_total 0
foreach file [lsort [glob -directory $here *.test]] {
    puts "running [file tail $file]"
    set output [exec tclsh $file 2>@1]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failures]} {
        puts "no result line from [file tail $file]"
        exit 1
    }
    if {$total == 0} {
        puts "[file tail $file] ran no test"
        exit 1
    }
    incr failed $failures
    incr passed_total $passed
}

puts "tests: $passed_total passed, $failed failed"
if {$failed} {
    exit 1
}
