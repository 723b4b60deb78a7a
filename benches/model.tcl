#!/usr/bin/env tclsh
# Model bench: block runs, then the real-number model
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches/post/model.tcl]
source [file join $root benches/post/converter.tcl]

# read the corner
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VIN} {
    if {![info exists env($name)]} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set vin $env(SIGNOFF_VIN)
set typical [expr {$corner eq "tt"}]
file mkdir $folder

# print a figure of this bench
proc report {name value} {
    measure::report $name $value
    flush stdout
}

# copy a deck with its project includes written out in place
proc expand {path} {
    global root
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] "\n"] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)} $line -> name]} {
            set file [expr {[file pathtype $name] eq "relative" ? [file join $root $name] : $name}]
            lappend lines "* from [string map [list $root/ {}] $file]" [expand $file]
        } else {
            lappend lines $line
        }
    }
    return [join $lines "\n"]
}

# write a deck of the listed cells at this corner
proc deck {name source {map {}}} {
    global folder env
    set body [string map $map [expand $source]]
    set lines [split $body "\n"]
    set handle [open [file join $folder $name.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle [join [lrange $lines 1 end] "\n"]
    close $handle
    return [file join $folder $name.sp]
}

# start ngspice on a deck in the run folder
proc start {name} {
    global folder
    return [open "|sh -c {cd '$folder' && exec ngspice -b $name.sp > $name.log 2>&1}" r]
}

# wait for a run, failing on its exit status or an ngspice error
proc finish {pipe name} {
    global folder
    set failed [catch {read $pipe; close $pipe} message]
    set handle [open [file join $folder $name.log] r]
    set text [read $handle]
    close $handle
    if {$failed || [regexp -line {^Error|timestep too small|simulation\(s\) aborted} $text line]} {
        error "the $name run failed ([expr {$failed ? $message : $line}])"
    }
    return $text
}

# load the kit's device models in each run folder, on one thread
set handle [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] r]
set init [read $handle]
close $handle
set handle [open [file join $folder .spiceinit] w]
puts $handle $init
puts $handle "set num_threads=1"
close $handle
set env(PDK) ihp-sg13g2

if {[catch {
    # write the block decks
    lassign [model::high_sides $env(SIGNOFF_NETLIST)] high1 high2
    deck stage [file join $root benches/model/stage.sp] [list \
        "{HIGH1}" "@n.xdut.$high1.nsg13_hv_pmos\[ids\]" "{HIGH2}" "@n.xdut.$high2.nsg13_hv_pmos\[ids\]"]
    deck modulator [file join $root benches/model/modulator.sp]
    deck error_amp [file join $root benches/model/error_amp.sp]

    # run the whole converter beside the blocks at typical, two runs at a time
    if {$typical} {
        set converter_deck [deck converter [file join $root benches/converter.sp]]
        set pipe [start converter]
    }
    puts "model bench: block runs at $corner"
    set stage [finish [start stage] stage]
    set modulator [finish [start modulator] modulator]
    set amplifier [finish [start error_amp] error_amp]
    if {$typical} {
        puts "model bench: waiting for the transistor converter"
        finish $pipe converter
    }
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

if {[catch {
    # switch resistances, reverse conduction and edge delays from the stage
    set figures [dict create VDD $vdd]
    dict set figures R_HIGH [model::figure $stage r_high_ohm]
    dict set figures R_LOW [model::figure $stage r_low_ohm]
    dict set figures DIODE_V [model::figure $stage "stage 150 diode_v"]
    dict set figures DIODE_TIME [expr {[model::figure $stage "stage 150 diode_ps"] / 1000.0}]
    foreach edge {rise fall} current {valley peak} {
        set full [model::figure $stage "stage 150 ${edge}_delay_ns"]
        set half [model::figure $stage "stage 75 ${edge}_delay_ns"]
        set full_current [expr {[model::figure $stage "stage 150 ${current}_ma"] / 1000.0}]
        set half_current [expr {[model::figure $stage "stage 75 ${current}_ma"] / 1000.0}]
        if {abs($full_current - $half_current) < 1e-3} {
            error "the $current current moves by under 1 mA between the loads"
        }
        set upper [string toupper $edge]
        dict set figures ${upper}_DELAY $full
        dict set figures ${upper}_SLOPE [expr {($full - $half) / ($full_current - $half_current)}]
        dict set figures ${upper}_CURRENT $full_current
    }

    # gate charge per cycle of one phase, from the drive power of both at 100 MHz
    set drive_mw [model::figure $stage "stage 150 drive_mw"]
    dict set figures GATE_CHARGE [expr {$drive_mw / (200.0 * $vin)}]

    # modulator gain, comparator delay and the PWM's on edge
    set levels {0.42 0.50 0.58}
    set duties {}
    foreach stop {440 480 520} {
        lappend duties [expr {0.5 * ([model::figure $modulator "step $stop duty1"] + [model::figure $modulator "step $stop duty2"])}]
    }
    lassign [model::fit $levels $duties] gain intercept
    if {$gain <= 0} {
        error "the duty falls as COMP rises ($duties)"
    }
    dict set figures MODULATOR_GAIN $gain
    dict set figures MODULATOR_ZERO [expr {-$intercept / $gain}]
    dict set figures COMPARATOR_DELAY [model::figure $modulator comparator_delay_ns]
    dict set figures ON_DELAY [model::figure $modulator on_delay_ns]

    # amplifier gain and bandwidth, and the controller current
    dict set figures AMP_GAIN [expr {pow(10.0, [model::figure $amplifier gain_db] / 20.0)}]
    dict set figures AMP_GBW_MHZ [model::figure $amplifier gbw_mhz]
    dict set figures CONTROLLER_UA [expr {[model::figure $modulator modulator_ua] + [model::figure $amplifier amplifier_ua]}]

    # refuse figures that no working block gives
    foreach {name low high} {R_HIGH 0 100 R_LOW 0 100 DIODE_TIME 0 5 GATE_CHARGE 0 1
            COMPARATOR_DELAY 0 10 ON_DELAY 0 10 MODULATOR_GAIN 0.2 10 AMP_GAIN 10 1e7 AMP_GBW_MHZ 1 1e4} {
        set value [dict get $figures $name]
        if {$value <= $low || $value >= $high} {
            error "block figure $name is $value, outside $low to $high"
        }
    }
} message]} {
    puts stderr "model bench: $message"
    exit 1
}

# print the block figures
dict for {name value} $figures {
    report block_[string tolower $name] $value
}

# write the model's parameters for this corner
set handle [open [file join $folder norphase_params.svh] w]
puts $handle "// norphase model parameters at $corner"
puts $handle "// Written by benches/model.tcl from the block runs of the model bench. Do not edit by hand."
dict for {name value} $figures {
    puts $handle [format "localparam real %s = %.6g;" $name $value]
}
close $handle

# compile the model with these parameters, once for each coupling
proc compile {name coupling} {
    global root folder
    set image [file join $folder $name.vvp]
    exec iverilog -g2012 -Wall -I $folder -P model_tb.COUPLING=$coupling -o $image \
        [file join $root model/norphase.sv] [file join $root benches/model/model_tb.sv] 2>@1
    return $image
}

# run the model at one point and return its output
proc model_run {image args} {
    set output [exec vvp -n $image {*}$args]
    if {![regexp {\$finish called} $output]} {
        error "the model run stopped early: $output"
    }
    return $output
}

# settle for 1 us, then read 500 ns, so every tone on the 2 MHz grid fits the window
set point {+settle_ns=1000 +window_ns=500 +sample_ns=0.25}

if {[catch {
    set image [compile model -0.66]
    set start_comp [expr {[dict get $figures MODULATOR_ZERO] + 1.3 * 1.2 / $vin / [dict get $figures MODULATOR_GAIN]}]

    # efficiency at 1.2 V and 150 mA against the transistors
    set run [model_run $image +code=60 +load_ma=150 +vin=$vin +comp=$start_comp {*}$point]
    set efficiency [model::figure $run efficiency_pct]
    report model_efficiency_pct $efficiency
    report model_vout_v [model::figure $run vout_v]
    report model_ripple_mv [model::figure $run ripple_mv]
    report model_drive_mw [model::figure $run drive_mw]
    if {$typical} {
        set transistors [converter::figures [measure::table [file join $folder converter.txt]]]
        report transistor_efficiency_pct [dict get $transistors efficiency_pct]
        report transistor_drift_mv [dict get $transistors drift_mv]
        report efficiency_error_pts [model::efficiency_error $efficiency [dict get $transistors efficiency_pct]]
    }

    # loop by tones at the divider top, at the ends and middle of the range and two loads
    set coarse {4e6 6e6 8e6 10e6 12e6 14e6 16e6 20e6 24e6 30e6 40e6}
    set margins [dict create]
    foreach code {45 53 60} {
        foreach load {150 75} {
            set common [list +code=$code +load_ma=$load +vin=$vin +comp=$start_comp {*}$point]
            set quiet_file [file join $folder quiet_${code}_$load.txt]
            set run [model_run $image {*}$common +out=$quiet_file]
            report ripple_${code}_${load}_mv [model::figure $run ripple_mv]
            set quiet [measure::table $quiet_file]
            set rows {}
            set tones $coarse
            for {set pass 0} {$pass < 2} {incr pass} {
                foreach frequency $tones {
                    set file [file join $folder tone_${code}_${load}_[expr {round($frequency / 1e6)}].txt]
                    model_run $image {*}$common +tone_mv=4 +tone_mhz=[expr {$frequency / 1e6}] +out=$file
                    set table [measure::table $file]
                    lappend rows [model::tone $quiet $table $frequency]
                    file delete $file
                    # the loop's terms at code 60 at the transistor bench's tones
                    set mhz [expr {round($frequency / 1e6)}]
                    if {$code == 60 && $mhz in {6 14 24 40}} {
                        foreach term {amplifier modulator drivers plant} {magnitude phase} \
                                [lrange [model::terms $quiet $table $frequency $vin] 1 end] {
                            report model_split_${term}_${mhz}mhz_${load}ma $magnitude
                            report model_split_${term}_phase_${mhz}mhz_${load}ma $phase
                        }
                    }
                }
                # refine with tones on the 2 MHz grid between the two around the crossover
                lassign [model::bracket $rows] low high
                set tones {}
                for {set f [expr {round([lindex $low 0] / 1e6) + 2}]} {$f < round([lindex $high 0] / 1e6)} {incr f 2} {
                    if {[lsearch -real -index 0 $rows [expr {$f * 1e6}]] < 0} {
                        lappend tones [expr {$f * 1e6}]
                    }
                }
            }
            set loop [model::crossover $rows]
            report phase_margin_${code}_${load}_deg [dict get $loop phase_margin_deg]
            report crossover_${code}_${load}_mhz [dict get $loop crossover_mhz]
            dict set margins ${code}_$load [dict get $loop phase_margin_deg]

            # gain from COMP to the output at the transistor bench's tones
            if {$code == 60 && $load == 150} {
                foreach frequency {6e6 14e6 24e6 40e6} {
                    set row [lsearch -inline -real -index 0 $rows $frequency]
                    report model_comp_gain_[expr {round($frequency / 1e6)}]mhz [lindex $row 3]
                }
            }
        }
    }
    lassign [model::least $margins] worst margin
    puts "least phase margin at code and load $worst"
    report phase_margin_deg $margin

    # ripple against the coupling, for the datasheet
    set handle [open [file join $folder ripple_vs_k.txt] w]
    puts $handle "# model output ripple in mV peak to peak at 3.3 V and 150 mA against the inverse coupling k"
    puts $handle "# written by benches/model.tcl from the real-number model at corner $corner"
    puts $handle "k code45_mv code53_mv code60_mv"
    foreach k {0.0 0.2 0.4 0.6 0.8} {
        set image [compile model_k [expr {-$k}]]
        set line $k
        foreach code {45 53 60} {
            set run [model_run $image +code=$code +load_ma=150 +vin=3.3 +comp=$start_comp {*}$point]
            set ripple [model::figure $run ripple_mv]
            report ripple_k[string map {. p} $k]_code${code}_mv $ripple
            append line " " [format %.3f $ripple]
        }
        puts $handle $line
    }
    close $handle
} message]} {
    puts stderr "model bench: $message"
    exit 1
}
