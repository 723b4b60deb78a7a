# Bias start-up time
source [file join [file dirname [info script]] measure.tcl]

# read the currents of the four copies
set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
set table [measure::table [file join $folder bias_start.txt]]
set times [measure::column $table time]

# time each copy to within 10% after the VDDC ramp and after the EN edge
# Each final value is the mean of the last 200 ns before the next event.
set worst 0.0
foreach {start end} {1.0e-6 2.0e-6 3.0e-6 4.0e-6} {
    foreach copy {i(vm1) i(vm2) i(vm3) i(vm4)} {
        set values [measure::column $table $copy]
        set final [measure::mean $times $values [expr {$end - 200e-9}] $end]
        if {$final <= 0} {
            error "$copy carries no current before $end"
        }
        set settle [measure::settle $times $values $start $end $final [expr {0.1 * $final}]]
        puts "copy $copy after [expr {$start * 1e6}] us: [format %.1f [expr {$settle * 1e9}]] ns"
        if {$settle > $worst} {
            set worst $settle
        }
    }
}
measure::report settle_ns [expr {$worst * 1e9}]
