# Power stage layout

set root [file normalize [file join [file dirname [info script]] ..]]
set netlist_path [file join $root cells power_stage.spice]
set out_dir [file join $root build layout]
file mkdir $out_dir
cd $out_dir
drc off
units microns

# Set the layout constants in um
set grid 0.005
set row_gap 0.6
set stack_gap 0.6
set channel_gap 1.0
set track_space 0.4
set wide_track_space 0.8
set gate_offset 0.75
set guard_extra 0.9
set vin_width 6.0
set gnd_width 4.0
set axis_margin 3.0
set max_subrows 4

# Set the switch floorplan in um
# Metal5 bands per subrow, TopMetal1 stripes across them, TopMetal2 bands over the arrays
set switch_left 1.0
set band_split 0.15
set band_inset 0.1
set stripe_width 4.0
set stripe_gap 2.0
set rail_band_gap 5.2
set band_link 3.0

# Snap a coordinate to the manufacturing grid
proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Paint one layer or a via stack over a rectangle
proc paint_box {layers x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    foreach layer $layers {
        paint $layer
    }
}

# Convert a SPICE value to a number
proc spice_value {text} {
    set text [string tolower $text]
    if {![regexp {^([-+0-9.e]+)(meg|[fpnumk]?)} $text -> mantissa suffix]} {
        error "cannot read value $text"
    }
    set scale [dict get {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 {} 1} $suffix]
    return [expr {$mantissa * $scale}]
}

# Read subcircuits into a dictionary of ports and elements
proc read_netlist {path} {
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim [lindex [split $line "\$"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set circuits [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set key [string tolower [lindex $words 0]]
        if {$key eq ".subckt"} {
            set current [lindex $words 1]
            dict set circuits $current ports [lrange $words 2 end]
            dict set circuits $current elements {}
        } elseif {$key eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string index $key 0] eq "x"} {
            set nodes {}
            set params [dict create]
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] name value
                    dict set params [string tolower $name] $value
                } else {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set element [dict create name [lindex $words 0] model $model \
                nodes [lrange $nodes 0 end-1] params $params]
            dict with circuits $current {lappend elements $element}
        } elseif {$current ne ""} {
            puts "power_stage: skipping [lindex $words 0], not a kit device"
        }
    }
    return $circuits
}

# Read the label position of a generated cell
proc label_at {cell label} {
    load $cell
    if {[catch {findlabel $label}]} {
        return {}
    }
    lassign [box values] x1 y1 x2 y2
    return [list $x1 $y1]
}

# Generate a MOS device of nf fingers and record its geometry
# The ring sits 0.05 um further out than the generator's default in y, because the
# default leaves 0.21 um to the gate bars where M1.e asks 0.22 um for long runs.
proc make_mos {model width length fingers} {
    global guard_extra
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length nf $fingers \
        m 1 guard 1 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 1 \
        set_x_to_guard [expr {0.36 + $guard_extra}] set_y_to_guard 0.27]
    set drain [label_at $cell [expr {$fingers > 1 ? "D0" : "D"}]]
    set gate [label_at $cell G]
    set bulk [label_at $cell B]
    set bbox [property FIXED_BBOX]
    set pitch [expr {2.0 * ([lindex $gate 0] - [lindex $drain 0])}]
    return [dict create cell $cell x0 [lindex $drain 0] pitch $pitch \
        gate_x [lindex $gate 0] gate_y [lindex $gate 1] \
        ring_x [lindex $bbox 2] ring_y [expr {-[lindex $bulk 1]}]]
}

# Generate a poly resistor
proc make_res {model width length} {
    set cell [magic::gencell_makecell sg13g2::$model w $width l $length bar 0 guard 1 doports 1]
    set plus [label_at $cell R1]
    set minus [label_at $cell R2]
    set bulk [label_at $cell B]
    set bbox [property FIXED_BBOX]
    select top cell
    select area poly
    set poly [select bbox]
    select clear
    return [dict create cell $cell model $model plus $plus minus $minus poly $poly \
        ring_x [lindex $bbox 2] ring_y [expr {-[lindex $bulk 1]}]]
}

# Write rectangles into a GDS library of one cell each
proc gds_record {type data} {
    return [binary format SS [expr {4 + [string length $data]}] $type]$data
}
proc gds_real {value} {
    set exponent 0
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 0.0625} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {wide(round($value * 2**56))}]
    return [binary format c [expr {64 + $exponent}]][string range [binary format W $mantissa] 1 end]
}
proc gds_name {text} {
    if {[string length $text] % 2} {
        append text "\0"
    }
    return $text
}
proc write_gds {path structures} {
    set stamp [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set data [gds_record 0x0002 [binary format S 600]]
    append data [gds_record 0x0102 $stamp]
    append data [gds_record 0x0206 [gds_name marks]]
    append data [gds_record 0x0305 [gds_real 1e-3][gds_real 1e-9]]
    dict for {name shapes} $structures {
        append data [gds_record 0x0502 $stamp]
        append data [gds_record 0x0606 [gds_name $name]]
        foreach shape $shapes {
            lassign $shape layer datatype x1 y1 x2 y2
            set points [lmap value [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1] {
                expr {int(round($value * 1000))}}]
            append data [gds_record 0x0800 ""]
            append data [gds_record 0x0D02 [binary format S $layer]]
            append data [gds_record 0x0E02 [binary format S $datatype]]
            append data [gds_record 0x1003 [binary format I* $points]]
            append data [gds_record 0x1100 ""]
        }
        append data [gds_record 0x0700 ""]
    }
    append data [gds_record 0x0400 ""]
    set handle [open $path wb]
    puts -nonewline $handle $data
    close $handle
}

# Generate a MIM capacitor
proc make_cap {width length} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length doports 1]
    load $cell
    set bbox [property FIXED_BBOX]
    return [dict create cell $cell plate [lindex $bbox 2]]
}

# Choose how many stacked rows a device of n fingers takes
proc subrow_count {fingers} {
    global max_subrows
    for {set count $max_subrows} {$count > 1} {incr count -1} {
        if {$fingers % $count == 0 && $fingers / $count >= 2} {
            return $count
        }
    }
    return 1
}

# Read the netlist
puts "power_stage: reading $netlist_path"
set circuits [read_netlist $netlist_path]
set phase_instances {}
foreach element [dict get $circuits power_stage elements] {
    lappend phase_instances $element
}
if {[llength $phase_instances] != 2} {
    error "power_stage must hold exactly two phase instances"
}
set phase_name [dict get [lindex $phase_instances 0] model]
set phase_ports [dict get $circuits $phase_name ports]
lassign $phase_ports port_vin port_gnd port_ph port_enh port_sw

# Sort devices into the PMOS row and the substrate row
set pmos_row {}
set nmos_row {}
set order 0
foreach element [dict get $circuits $phase_name elements] {
    set model [dict get $element model]
    set params [dict get $element params]
    set nodes [dict get $element nodes]
    dict set element order [incr order]
    switch -regexp -- $model {
        {^sg13_(hv|lv)_(n|p)mos$} {
            lassign $nodes drain gate source bulk
            set multiplier [expr {[dict exists $params m] ? [dict get $params m] : 1}]
            set fingers [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set width [expr {[spice_value [dict get $params w]] * 1e6}]
            set length [expr {[spice_value [dict get $params l]] * 1e6}]
            set total [expr {$fingers * $multiplier}]
            set subrows [subrow_count $total]
            set device [make_mos $model [snap [expr {$width / $fingers}]] [snap $length] \
                [expr {$total / $subrows}]]
            dict set element kind mos
            dict set element geometry $device
            dict set element subrows $subrows
            dict set element fingers [expr {$total / $subrows}]
            dict set element finger_width [expr {$width / $fingers}]
            dict set element size [expr {$width * $multiplier}]
            if {[string match *pmos $model]} {
                if {$bulk ne $port_vin} {error "[dict get $element name]: PMOS body must be $port_vin"}
                lappend pmos_row $element
            } else {
                if {$bulk ne $port_gnd} {error "[dict get $element name]: NMOS body must be $port_gnd"}
                lappend nmos_row $element
            }
        }
        {^(rhigh|rppd|rsil)$} {
            if {[lindex $nodes 2] ne $port_gnd} {error "[dict get $element name]: body must be $port_gnd"}
            set width [expr {[spice_value [dict get $params w]] * 1e6}]
            set length [expr {[spice_value [dict get $params l]] * 1e6}]
            dict set element kind res
            dict set element geometry [make_res $model [snap $width] [snap $length]]
            dict set element size 0
            lappend nmos_row $element
        }
        {^cap_cmim$} {
            set width [expr {[spice_value [dict get $params w]] * 1e6}]
            set length [expr {[spice_value [dict get $params l]] * 1e6}]
            dict set element kind cap
            dict set element geometry [make_cap [snap $width] [snap $length]]
            dict set element size 0
            lappend nmos_row $element
        }
        default {
            error "[dict get $element name]: no generator for $model"
        }
    }
}
puts "power_stage: [llength $pmos_row] PMOS and [llength $nmos_row] substrate devices a phase"

# Add the resistor layers that Magic leaves out of its GDS
# Magic writes rhigh and rppd without EXTBlock (111/0) and rhigh without nSD (7/0).
# These come from a small GDS read as read-only, so they reach the output unchanged.
set marks [dict create]
foreach element $nmos_row {
    if {[dict get $element kind] ne "res"} {
        continue
    }
    set geometry [dict get $element geometry]
    set name [dict get $geometry cell]_marks
    lassign [dict get $geometry poly] x1 y1 x2 y2
    set box [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]]
    set shapes [list [concat 111 0 $box]]
    if {[dict get $geometry model] eq "rhigh"} {
        lappend shapes [concat 7 0 $box]
    }
    dict set marks $name $shapes
}
if {[dict size $marks] > 0} {
    set marks_path [file join $out_dir resistor_marks.gds]
    write_gds $marks_path $marks
    gds readonly true
    gds read $marks_path
    gds readonly false
}

# Pick the switch of a row, the largest device from the switch node to the rail
proc find_switch {row rail} {
    global port_sw
    set best ""
    set best_size 0
    foreach element $row {
        if {[dict get $element kind] ne "mos"} {
            continue
        }
        lassign [dict get $element nodes] drain gate source
        if {$drain eq $port_sw && $source eq $rail && [dict get $element size] > $best_size} {
            set best [dict get $element name]
            set best_size [dict get $element size]
        }
    }
    if {$best eq ""} {
        error "no switch from $port_sw to $rail"
    }
    return $best
}

# Put the switch first, then the drivers nearest it
proc row_order {row switch} {
    set first {}
    set rest {}
    foreach element [lsort -integer -decreasing -command {apply {{a b} {
            expr {[dict get $a order] - [dict get $b order]}}}} $row] {
        if {[dict get $element name] eq $switch} {
            dict set element switch 1
            lappend first $element
        } else {
            lappend rest $element
        }
    }
    return [concat $first $rest]
}
set pmos_row [row_order $pmos_row [find_switch $pmos_row $port_vin]]
set nmos_row [row_order $nmos_row [find_switch $nmos_row $port_gnd]]

# Give each device its footprint and height
proc footprint {element} {
    global stack_gap
    set geometry [dict get $element geometry]
    switch [dict get $element kind] {
        mos {
            set half [expr {[dict get $geometry ring_x] + 0.3}]
            set ring_y [dict get $geometry ring_y]
            set count [dict get $element subrows]
            set height [expr {$count * 2 * $ring_y + ($count - 1) * $stack_gap}]
            return [list [expr {-$half}] $half $height]
        }
        res {
            set half [expr {[dict get $geometry ring_x] + 1.0}]
            return [list [expr {-$half}] $half [expr {2 * [dict get $geometry ring_y]}]]
        }
        cap {
            set plate [dict get $geometry plate]
            return [list [expr {-$plate - 1.6}] [expr {$plate + 3.0}] [expr {2 * $plate + 1.0}]]
        }
    }
}

# Place the devices along each row
proc place_row {row start} {
    global row_gap
    set x $start
    set placed {}
    foreach element $row {
        lassign [footprint $element] left right height
        set center [expr {$x - $left}]
        dict set element x [snap $center]
        puts [format "power_stage: %-6s at x = %.2f um" [dict get $element name] $center]
        dict set element height $height
        lappend placed $element
        set x [expr {$center + $right + $row_gap}]
    }
    return [list $placed $x]
}
lassign [place_row $pmos_row $switch_left] pmos_row pmos_end
lassign [place_row $nmos_row $switch_left] nmos_row nmos_end
set row_end [expr {max($pmos_end, $nmos_end)}]
set axis_x [snap [expr {$row_end + $axis_margin}]]

set nmos_height 0
foreach element $nmos_row {
    set nmos_height [expr {max($nmos_height, [dict get $element height])}]
}
set pmos_height 0
foreach element $pmos_row {
    set pmos_height [expr {max($pmos_height, [dict get $element height])}]
}

# Collect the vertical wires of one device
# Each wire is {net layer x_left x_right y_low y_high}, stretched later to its track or rail.
proc mos_wires {element row} {
    global gate_offset stack_gap
    set geometry [dict get $element geometry]
    lassign [dict get $element nodes] drain gate source
    set cx [dict get $element x]
    set pitch [dict get $geometry pitch]
    set x0 [expr {$cx + [dict get $geometry x0]}]
    set fingers [dict get $element fingers]
    set ring_y [dict get $geometry ring_y]
    set gate_y [dict get $geometry gate_y]
    set contact [expr {max(0.15, [dict get $element finger_width] / 2.0 - 0.07)}]
    set width [snap [expr {min(0.5, $pitch - 0.3)}]]
    set centers [dict get $element centers]
    set top [expr {[lindex $centers 0] + $contact}]
    set bottom [expr {[lindex $centers end] - $contact}]
    set layer [expr {$row eq "pmos" ? "m4" : "m2"}]
    set switch [dict exists $element switch]
    set wires {}

    # Tie the source and drain columns
    for {set column 0} {$column <= $fingers} {incr column} {
        set x [expr {$x0 + $column * $pitch}]
        set net [expr {$column % 2 == 0 ? $drain : $source}]
        foreach y $centers {
            if {$row eq "pmos" || $switch} {
                paint_box {via1 via2 via3} [expr {$x - 0.15}] [expr {$y - $contact}] \
                    [expr {$x + 0.15}] [expr {$y + $contact}]
            } else {
                paint_box via1 [expr {$x - 0.15}] [expr {$y - $contact}] \
                    [expr {$x + 0.15}] [expr {$y + $contact}]
            }
        }

        # Keep the switch's high-current columns local, since the straps above carry them
        if {$switch} {
            paint_box m4 [expr {$x - $width / 2.0}] $bottom [expr {$x + $width / 2.0}] $top
            if {$row eq "pmos" && $net eq $drain} {
                continue
            }
        }
        lappend wires [list $net $layer [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}] \
            $bottom $top]
    }

    # Tie every gate bar to a column beyond the last contact
    set xg [expr {$x0 + $fingers * $pitch + $gate_offset}]
    set gate_left [expr {$cx + [dict get $geometry gate_x]}]
    foreach y $centers {
        foreach bar [list [expr {$y + $gate_y}] [expr {$y - $gate_y}]] {
            paint_box m1 $gate_left [expr {$bar - 0.08}] [expr {$xg + 0.15}] [expr {$bar + 0.08}]

            # Keep the via pad inside the bar's outer edge, clear of the ring
            set inward [expr {$bar > $y ? -0.07 : 0.07}]
            set stack [expr {$row eq "pmos" ? {via1 via2 via3} : {via1}}]
            paint_box $stack [expr {$xg - 0.15}] [expr {$bar + $inward - 0.15}] \
                [expr {$xg + 0.15}] [expr {$bar + $inward + 0.15}]

            # Widen the buried pads to the minimum metal area
            if {$row eq "pmos"} {
                paint_box {m2 m3} [expr {$xg - 0.25}] [expr {$bar + $inward - 0.15}] \
                    [expr {$xg + 0.25}] [expr {$bar + $inward + 0.15}]
            }
        }
    }
    lappend wires [list $gate $layer [expr {$xg - 0.15}] [expr {$xg + 0.15}] \
        [expr {[lindex $centers end] - $gate_y - 0.08}] [expr {[lindex $centers 0] + $gate_y + 0.08}]]

    # Join the ring sides across the stacked rows
    set ring_x [dict get $geometry ring_x]
    foreach side [list [expr {$cx - $ring_x}] [expr {$cx + $ring_x}]] {
        paint_box m1 [expr {$side - 0.08}] [expr {[lindex $centers end] - $ring_y - 0.08}] \
            [expr {$side + 0.08}] [expr {[lindex $centers 0] + $ring_y + 0.08}]
    }
    return $wires
}

# Route the resistor terminals straight out or beside the body
proc res_wires {element rail} {
    set geometry [dict get $element geometry]
    lassign [dict get $element nodes] plus minus
    set cx [dict get $element x]
    set cy [lindex [dict get $element centers] 0]
    set wires {}
    foreach net [list $plus $minus] point [list [dict get $geometry plus] [dict get $geometry minus]] \
            sign {-1 1} {
        set x [expr {$cx + [lindex $point 0]}]
        set y [expr {$cy + [lindex $point 1]}]
        set up [expr {$net ne $rail}]
        if {($sign < 0 && !$up) || ($sign > 0 && $up)} {
            set jog [expr {$x + $sign * 0.75}]
            paint_box m2 $x [expr {$y - 0.15}] [expr {$jog + $sign * 0.15}] [expr {$y + 0.15}]
            set x $jog
        }
        lappend wires [list $net m2 [expr {$x - 0.15}] [expr {$x + 0.15}] [expr {$y - 0.15}] [expr {$y + 0.15}]]
    }
    return $wires
}

# Bring the capacitor plates down to metal 2 beside the plate
proc cap_wires {element} {
    set geometry [dict get $element geometry]
    lassign [dict get $element nodes] top bottom
    set cx [dict get $element x]
    set cy [lindex [dict get $element centers] 0]
    set plate [dict get $geometry plate]

    # Bring the bottom plate out on the left
    set xb [expr {$cx - $plate - 0.8}]
    paint_box m5 [expr {$cx - $plate - 1.4}] [expr {$cy - 0.5}] [expr {$cx - $plate + 0.1}] [expr {$cy + 0.5}]
    paint_box {via2 via3 via4} [expr {$xb - 0.25}] [expr {$cy - 0.25}] [expr {$xb + 0.25}] [expr {$cy + 0.25}]

    # Strap the top plate to an island on the right
    set xt [expr {$cx + $plate + 1.8}]
    paint_box m6 $cx [expr {$cy - 0.9}] [expr {$xt + 0.9}] [expr {$cy + 0.9}]
    paint_box m5 [expr {$xt - 0.9}] [expr {$cy - 0.9}] [expr {$xt + 0.9}] [expr {$cy + 0.9}]
    paint_box via5 [expr {$xt - 0.5}] [expr {$cy - 0.5}] [expr {$xt + 0.5}] [expr {$cy + 0.5}]
    paint_box {via2 via3 via4} [expr {$xt - 0.25}] [expr {$cy - 0.25}] [expr {$xt + 0.25}] [expr {$cy + 0.25}]

    return [list \
        [list $bottom m2 [expr {$xb - 0.15}] [expr {$xb + 0.15}] [expr {$cy - 0.25}] [expr {$cy + 0.25}]] \
        [list $top m2 [expr {$xt - 0.15}] [expr {$xt + 0.15}] [expr {$cy - 0.25}] [expr {$cy + 0.25}]]]
}

# Draw the phase
puts "power_stage: drawing $phase_name"
cellname create $phase_name
load $phase_name

# Stack the substrate row with its rings down on y = 0
set placed {}
foreach element $nmos_row {
    set geometry [dict get $element geometry]
    set centers {}
    switch [dict get $element kind] {
        mos {
            set ring_y [dict get $geometry ring_y]
            for {set index [expr {[dict get $element subrows] - 1}]} {$index >= 0} {incr index -1} {
                lappend centers [expr {$ring_y + $index * (2 * $ring_y + $stack_gap)}]
            }
        }
        res {
            lappend centers [dict get $geometry ring_y]
        }
        cap {
            lappend centers [expr {[dict get $geometry plate] + 1.0}]
        }
    }
    dict set element centers [lmap y $centers {snap $y}]
    lappend placed $element
}
set nmos_row $placed

set channel_low [expr {$nmos_height + $channel_gap}]

# Size one track per net from the device width on it
# A track takes 1 um for each 400 um of source or drain and 2000 um of gate.
set track_load [dict create]
proc add_load {net amount} {
    global track_load
    if {![dict exists $track_load $net]} {
        dict set track_load $net 0.0
    }
    dict set track_load $net [expr {[dict get $track_load $net] + $amount}]
}
foreach element [concat $pmos_row $nmos_row] {
    if {[dict get $element kind] ne "mos"} {
        foreach net [dict get $element nodes] {
            add_load $net 0.0
        }
        continue
    }
    lassign [dict get $element nodes] drain gate source
    set size [dict get $element size]
    if {[dict exists $element switch]} {
        add_load $drain 0.0
    } else {
        add_load $drain [expr {$size / 400.0}]
        add_load $source [expr {$size / 400.0}]
    }
    add_load $gate [expr {$size / 2000.0}]
}
foreach port [lrange $phase_ports 2 end] {
    add_load $port 0.0
}

# Stack the tracks up the channel
set tracks [dict create]
set y $channel_low
set previous 0
foreach net [dict keys $track_load] {
    if {$net eq $port_vin || $net eq $port_gnd} {
        continue
    }
    set width [snap [expr {min(10.0, max(0.5, [dict get $track_load $net]))}]]
    if {$y > $channel_low} {
        set y [expr {$y + (max($width, $previous) > 3.0 ? $wide_track_space : $track_space)}]
    }
    dict set tracks $net [list [snap $y] [snap [expr {$y + $width}]]]
    set y [expr {$y + $width}]
    set previous $width
}
set channel_high $y
set pmos_bottom [expr {$channel_high + $channel_gap}]
set pmos_top [snap [expr {$pmos_bottom + $pmos_height}]]

# Stack the PMOS row with its rings up against the VIN strap
set placed {}
foreach element $pmos_row {
    set geometry [dict get $element geometry]
    set ring_y [dict get $geometry ring_y]
    set centers {}
    for {set index 0} {$index < [dict get $element subrows]} {incr index} {
        lappend centers [snap [expr {$pmos_top - $ring_y - $index * (2 * $ring_y + $stack_gap)}]]
    }
    dict set element centers $centers
    lappend placed $element
}
set pmos_row $placed

# Place the generated cells
foreach element [concat $pmos_row $nmos_row] {
    set x [dict get $element x]
    foreach y [dict get $element centers] {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell [dict get $element geometry cell] child 0 0 parent ${x}um ${y}um
        if {[dict get $element kind] eq "res"} {
            getcell [dict get $element geometry cell]_marks child 0 0 parent ${x}um ${y}um
        }
    }
}

# Draw the device wiring
set wires {}
foreach element $pmos_row {
    foreach wire [mos_wires $element pmos] {
        lappend wires [concat pmos $wire]
    }
}
foreach element $nmos_row {
    switch [dict get $element kind] {
        mos {set found [mos_wires $element nmos]}
        res {set found [res_wires $element $port_gnd]}
        cap {set found [cap_wires $element]}
    }
    foreach wire $found {
        lappend wires [concat nmos $wire]
    }
}

# Find the reach of each track
set reach [dict create]
foreach wire $wires {
    lassign $wire row net layer x1 x2
    if {[dict exists $tracks $net]} {
        dict lappend reach $net $x1 $x2
    }
}
dict lappend reach $port_ph [expr {$axis_x - 1.5}]
dict lappend reach $port_enh $axis_x

# Draw the tracks
dict for {net span} $tracks {
    set xs [lsort -real [dict get $reach $net]]
    paint_box m3 [lindex $xs 0] [lindex $span 0] [lindex $xs end] [lindex $span 1]
}

# Stretch every wire to its track or rail
set vin_low [expr {$pmos_top - 0.05}]
set gnd_high 0.05
foreach wire $wires {
    lassign $wire row net layer x1 x2 y1 y2
    if {$net eq $port_vin} {
        if {$row ne "pmos"} {error "$net reached from the substrate row"}
        set y2 [expr {$pmos_top + $vin_width / 2}]
    } elseif {$net eq $port_gnd} {
        if {$row ne "nmos"} {error "$net reached from the PMOS row"}
        set y1 [expr {-$gnd_width / 2}]
    } else {
        lassign [dict get $tracks $net] ty1 ty2
        if {$row eq "pmos"} {
            set y1 $ty1
            paint_box via3 $x1 $ty1 $x2 $ty2
        } else {
            set y2 $ty2
            paint_box via2 $x1 $ty1 $x2 $ty2
        }
    }
    paint_box $layer $x1 $y1 $x2 $y2
}

# Draw the rails over the ring edges
# The via arrays stop short of the axis, because the mirrored copy's cuts
# would not keep their spacing across it.
set via_end [expr {$axis_x - 0.5}]
paint_box {via1 via2 via3} 0 $vin_low $via_end [expr {$pmos_top + $vin_width}]
paint_box {via1 via2 via3} 0 [expr {-$gnd_width}] $via_end $gnd_high
paint_box {m1 m2 m3 m4} $via_end $vin_low $axis_x [expr {$pmos_top + $vin_width}]
paint_box {m1 m2 m3 m4} $via_end [expr {-$gnd_width}] $axis_x $gnd_high

# Strap a switch array up to TopMetal1
# Each subrow gets one Metal5 band for the source and one for the drain, the source band on
# the side that faces its own rail's TopMetal2 band. The bands stop short of the contact
# strips' ends so that Via4 keeps its end enclosure in the Metal4 columns.
proc switch_straps {element source_up} {
    global band_split band_inset stripe_width stripe_gap
    set geometry [dict get $element geometry]
    lassign [dict get $element nodes] drain gate source
    set pitch [dict get $geometry pitch]
    set x0 [expr {[dict get $element x] + [dict get $geometry x0]}]
    set fingers [dict get $element fingers]
    set contact [expr {max(0.15, [dict get $element finger_width] / 2.0 - 0.07)}]
    set width [snap [expr {min(0.5, $pitch - 0.3)}]]
    set left [expr {$x0 - $width / 2.0}]
    set right [expr {$x0 + $fingers * $pitch + $width / 2.0}]

    # Lay a source band and a drain band over each subrow
    set bands {}
    foreach y [dict get $element centers] {
        set upper [list [expr {$y + $band_split}] [expr {$y + $contact - $band_inset}]]
        set lower [list [expr {$y - $contact + $band_inset}] [expr {$y - $band_split}]]
        set spans [expr {$source_up ? [list $source $upper $drain $lower] : [list $source $lower $drain $upper]}]
        foreach {net span} $spans {
            lassign $span y1 y2
            paint_box m5 $left $y1 $right $y2
            lappend bands [list $net $y1 $y2]
            for {set column 0} {$column <= $fingers} {incr column} {
                if {($column % 2 == 0 ? $drain : $source) ne $net} {
                    continue
                }
                set x [expr {$x0 + $column * $pitch}]
                paint_box via4 [expr {$x - $width / 2.0}] [expr {$y1 + 0.05}] \
                    [expr {$x + $width / 2.0}] [expr {$y2 - 0.05}]
            }
        }
    }

    # Cross the bands with TopMetal1 stripes of alternate nets, source first
    set stripe_pitch [expr {$stripe_width + $stripe_gap}]
    set count [expr {int(($right - $left + $stripe_gap) / $stripe_pitch)}]
    set start [expr {($left + $right - $count * $stripe_pitch + $stripe_gap) / 2.0}]
    set stripes {}
    for {set index 0} {$index < $count} {incr index} {
        set net [expr {$index % 2 == 0 ? $source : $drain}]
        set x1 [expr {$start + $index * $stripe_pitch}]
        set x2 [expr {$x1 + $stripe_width}]
        set low 1e9
        set high -1e9
        foreach band $bands {
            lassign $band band_net y1 y2
            if {$band_net ne $net} {
                continue
            }
            paint_box via5 [expr {$x1 + 0.32}] $y1 [expr {$x2 - 0.32}] $y2
            set low [expr {min($low, $y1)}]
            set high [expr {max($high, $y2)}]
        }
        lappend stripes [list $net $x1 $x2 $low $high]
    }
    return [list $left $right $stripes]
}

# Draw the switch straps and the TopMetal2 bands over the arrays
# VIN covers the upper half of the PMOS array and the VIN rail, GND the lower half of the
# NMOS array and the GND rail, and the switch node everything between, across the channel.
foreach element $pmos_row {
    if {[dict exists $element switch]} {
        set pmos_switch $element
    }
}
foreach element $nmos_row {
    if {[dict exists $element switch]} {
        set nmos_switch $element
    }
}
lassign [switch_straps $pmos_switch 1] pmos_left pmos_right pmos_stripes
lassign [switch_straps $nmos_switch 0] nmos_left nmos_right nmos_stripes
proc array_middle {element} {
    set centers [dict get $element centers]
    return [expr {([lindex $centers 0] + [lindex $centers end]) / 2.0}]
}
set vin_band [list $pmos_left [snap [expr {[array_middle $pmos_switch] + $rail_band_gap / 2}]] \
    $pmos_right [snap [expr {$pmos_top + $vin_width}]]]
set gnd_band [list $nmos_left [snap [expr {-$gnd_width}]] \
    $nmos_right [snap [expr {[array_middle $nmos_switch] - $rail_band_gap / 2}]]]
set sw_band [list [expr {min($pmos_left, $nmos_left)}] [expr {[lindex $gnd_band 3] + $rail_band_gap}] \
    [expr {max($pmos_right, $nmos_right)}] [expr {[lindex $vin_band 1] - $rail_band_gap}]]
set bands [dict create $port_vin $vin_band $port_gnd $gnd_band $port_sw $sw_band]
dict for {net band} $bands {
    paint_box m7 {*}$band
}

# Slot the switch-node band along the channel
# TopMetal2 wider than 30 um needs a slit (Slt.c), so the band is two halves joined at its ends.
lassign $sw_band x1 y1 x2 y2
set slot_low [snap [expr {($y1 + $y2 - $rail_band_gap) / 2.0}]]
set slot_high [snap [expr {$slot_low + $rail_band_gap}]]
box values [snap [expr {$x1 + $band_link}]]um ${slot_low}um [snap [expr {$x2 - $band_link}]]um ${slot_high}um
erase m7
set pins [dict create $port_vin [list $vin_band] $port_gnd [list $gnd_band] \
    $port_sw [list [list $x1 $y1 $x2 $slot_low] [list $x1 $slot_high $x2 $y2]]]

# Run each stripe into its own band and drop TopVia2 where they overlap
# The switch-node stripes reach on into the channel, up to the slot, for more TopVia2 cuts.
set strap_count 0
foreach stripe [concat $pmos_stripes $nmos_stripes] {
    lassign $stripe net x1 x2 low high
    lassign [dict get $bands $net] bx1 by1 bx2 by2
    if {$net ne $port_sw} {
        set low [expr {min($low, $by1)}]
        set high [expr {max($high, $by2)}]
    } elseif {$low > $slot_high} {
        set low $slot_high
    } else {
        set high $slot_low
    }
    paint_box m6 $x1 $low $x2 $high
    set y1 [expr {max($low, $by1)}]
    set y2 [expr {min($high, $by2)}]
    if {$y2 - $y1 < 1.9} {
        error "stripe at x = $x1 misses its $net band"
    }
    paint_box via6 $x1 $y1 $x2 $y2
    incr strap_count
}
puts "power_stage: $strap_count TopMetal1 stripes over the switches"

# Strap the driver rails to the top metals along the whole row
# The drivers now draw their supply from the bands over the switches, so each rail gets its own
# Metal5, TopMetal1 and TopMetal2 up to the axis. The cuts stop short of the axis as the rails' do.
foreach y1 [list $vin_low [expr {-$gnd_width}]] y2 [list [expr {$pmos_top + $vin_width}] $gnd_high] {
    paint_box {m5 m6 m7} 0 $y1 $axis_x $y2
    paint_box via4 0 [expr {$y1 + 0.05}] $via_end [expr {$y2 - 0.05}]
    paint_box via5 0.32 [expr {$y1 + 0.32}] $via_end [expr {$y2 - 0.32}]
    paint_box via6 0 $y1 $via_end $y2
}

# Cover the PMOS row with one n-well
set left 1e9
set right -1e9
set bottom 1e9
foreach element $pmos_row {
    set geometry [dict get $element geometry]
    set left [expr {min($left, [dict get $element x] - [dict get $geometry ring_x])}]
    set right [expr {max($right, [dict get $element x] + [dict get $geometry ring_x])}]
    set bottom [expr {min($bottom, [lindex [dict get $element centers] end] - [dict get $geometry ring_y])}]
}
paint_box nwell [expr {$left - 0.8}] [expr {$bottom - 0.8}] [expr {$right + 0.8}] [expr {$pmos_top + 0.8}]
save $phase_name

# Assemble the two phases about the common axis
puts "power_stage: assembling power_stage"
cellname create power_stage
load power_stage
box values 0um 0um 0um 0um
getcell $phase_name child 0 0 parent 0um 0um
set mirror_x [snap [expr {2 * $axis_x}]]
box values ${mirror_x}um 0um ${mirror_x}um 0um
getcell $phase_name h child 0 0 parent ${mirror_x}um 0um

# Label the ports on metal in the top cell
proc port_label {name layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
foreach instance $phase_instances side {1 -1} {
    set nets [dict get $instance nodes]
    set map [dict create]
    foreach port $phase_ports net $nets {
        dict set map $port $net
    }
    set origin [expr {$side > 0 ? 0 : $mirror_x}]

    # Pin the power nets along their TopMetal2 bands
    dict for {port rects} $pins {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            port_label [dict get $map $port] m7 [expr {$origin + $side * $x1}] $y1 \
                [expr {$origin + $side * $x2}] $y2
        }
    }
    lassign [dict get $tracks $port_ph] y1 y2
    set x [expr {$origin + $side * ($axis_x - 2.0)}]
    port_label [dict get $map $port_ph] m3 [expr {$x - 0.5}] $y1 [expr {$x + 0.5}] $y2
}
set top_map [dict create]
foreach port $phase_ports net [dict get [lindex $phase_instances 0] nodes] {
    dict set top_map $port $net
}
lassign [dict get $tracks $port_enh] y1 y2
port_label [dict get $top_map $port_enh] m3 [expr {$axis_x - 0.5}] $y1 [expr {$axis_x + 0.5}] $y2

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "power_stage: %.2f um by %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
save power_stage
gds write [file join $out_dir power_stage.gds]
puts "power_stage: wrote [file join $out_dir power_stage.gds]"
quit -noprompt
