# Merge the parallel fingers of an extracted netlist
# usage: tclsh layout/merge_fingers.tcl IN OUT
#
# Magic extracts every finger of a multi-finger device as a device of its own, which makes the
# drawn stage cost about six times the CPU of its schematic in every closed-loop run. Fingers with
# the same gate, bulk, model and length whose drain and source join the same two nets are one
# device: their widths and junction areas and perimeters add, and their count becomes ng. Every
# other line, the parasitic capacitors included, is copied unchanged.

namespace eval merge {}

# split a SPICE value into a number
proc merge::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$} $text -> mantissa suffix]} {
        error "cannot read the value '$text'"
    }
    return [expr {$mantissa * [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1} $suffix]}]
}

# merge the MOS lines of a netlist text, returning the new text and the device counts
proc merge::netlist {text} {
    set out {}
    set groups [dict create]
    set order {}
    set before 0
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string toupper [string index $line 0]] ne "X" || [llength $fields] < 6
                || ![string match "sg13_*mos" [lindex $fields 5]]} {
            lappend out $line
            continue
        }
        incr before
        lassign $fields name drain gate source bulk model
        set params [dict create]
        foreach pair [lrange $fields 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key value]} {
                error "cannot read '$pair' in $name"
            }
            dict set params $key $value
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "$name has no $key"
            }
        }
        # drain and source are interchangeable, so the pair is sorted for the key
        set ends [lsort [list $drain $source]]
        set key [list {*}$ends $gate $bulk $model [dict get $params l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create name $name drain [lindex $ends 0] source [lindex $ends 1] \
                gate $gate bulk $bulk model $model l [dict get $params l] w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0 \
                extra [dict remove $params w l ad as pd ps ng m]]
            lappend order $key
            lappend out "@@$key"
        }
        set group [dict get $groups $key]
        set fingers [expr {[dict exists $params ng] ? int([merge::number [dict get $params ng]]) : 1}]
        if {[dict exists $params m]} {
            set fingers [expr {$fingers * int([merge::number [dict get $params m]])}]
        }
        dict set group ng [expr {[dict get $group ng] + $fingers}]
        dict set group w [expr {[dict get $group w] + [merge::number [dict get $params w]]}]
        # the drain side of this finger may be the group's source side
        set flipped [expr {$drain ne [dict get $group drain]}]
        foreach {a b} {ad as pd ps} {
            set first [expr {[dict exists $params $a] ? [merge::number [dict get $params $a]] : 0.0}]
            set second [expr {[dict exists $params $b] ? [merge::number [dict get $params $b]] : 0.0}]
            if {$flipped} {
                lassign [list $second $first] first second
            }
            dict set group $a [expr {[dict get $group $a] + $first}]
            dict set group $b [expr {[dict get $group $b] + $second}]
        }
        dict set groups $key $group
    }
    set result {}
    foreach line $out {
        if {[string range $line 0 1] ne "@@"} {
            lappend result $line
            continue
        }
        set g [dict get $groups [string range $line 2 end]]
        set text [format "%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
            [dict get $g name] [dict get $g drain] [dict get $g gate] [dict get $g source] [dict get $g bulk] \
            [dict get $g model] [expr {[dict get $g w] * 1e6}] [dict get $g l] [dict get $g ng] \
            [expr {[dict get $g ad] * 1e12}] [expr {[dict get $g as] * 1e12}] \
            [expr {[dict get $g pd] * 1e6}] [expr {[dict get $g ps] * 1e6}]]
        dict for {k v} [dict get $g extra] {
            append text " $k=$v"
        }
        lappend result $text
    }
    return [list [join $result "\n"] $before [llength $order]]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl IN OUT"
        exit 2
    }
    lassign $argv in_path out_path
    if {![file readable $in_path]} {
        puts stderr "no extracted netlist $in_path"
        exit 1
    }
    set handle [open $in_path r]
    set text [read $handle]
    close $handle
    lassign [merge::netlist $text] merged before after
    if {$before == 0} {
        puts stderr "$in_path holds no MOS device"
        exit 1
    }
    set handle [open $out_path w]
    puts -nonewline $handle $merged
    close $handle
    puts "merged $before MOS fingers into $after devices: $out_path"
}
