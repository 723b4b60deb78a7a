# Power stage layout plot

set root [file normalize [file join [file dirname [info script]] ..]]
set gds_path [file join $root build layout power_stage.gds]
set png_path [file join $root doc power_stage_layout.png]
set work_dir [file join $root build layout plot]
set image_width 1600
file mkdir $work_dir
cd $work_dir

# Set the layer groups from the bottom up, with their colours
# Magic's PNM plot carries no colours without a display, so the picture is drawn here.
set groups {
    nwell   {{^nwell$} {190 230 190}}
    active  {{diff|tap|sub|^hv[np]sd$|^[np]sd$} {40 160 40}}
    poly    {{poly|^pc$|^hv[np]mos$|^[np]mos$|res$} {200 40 40}}
    metal1  {{^metal1$|^m1$|dc$|sc$|cont$} {60 90 220}}
    metal2  {{^metal2$|^via1$} {200 60 200}}
    metal3  {{^metal3$|^via2$} {40 190 200}}
    metal4  {{^metal4$|^via3$} {230 140 30}}
    metal5  {{^metal5$|^via4$|^mimcap$} {140 110 60}}
    metal6  {{^metal6$|^via5$|^mimcapcontact$} {90 90 90}}
}

# Flatten the layout and save it as text
puts "plot: reading $gds_path"
gds read $gds_path
load power_stage
select top cell
flatten power_stage_flat
load power_stage_flat
save [file join $work_dir power_stage_flat]

# Collect the rectangles of each group
set group_names [dict keys $groups]
set rects [dict create]
set xmin 1e12
set ymin 1e12
set xmax -1e12
set ymax -1e12
set handle [open [file join $work_dir power_stage_flat.mag]]
set group ""
while {[gets $handle line] >= 0} {
    if {[regexp {^<< (\S+) >>} $line -> type]} {
        set group ""
        foreach name $group_names {
            if {[regexp [lindex [dict get $groups $name] 0] $type]} {
                set group $name
                break
            }
        }
    } elseif {$group ne "" && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
        dict lappend rects $group [list $x1 $y1 $x2 $y2]
        set xmin [expr {min($xmin, $x1)}]
        set ymin [expr {min($ymin, $y1)}]
        set xmax [expr {max($xmax, $x2)}]
        set ymax [expr {max($ymax, $y2)}]
    }
}
close $handle

# Mark each pixel with the groups over it
set scale [expr {double($image_width - 1) / ($xmax - $xmin)}]
set width $image_width
set height [expr {int(ceil(($ymax - $ymin) * $scale)) + 1}]
set mask [lrepeat [expr {$width * $height}] 0]
set bit 1
foreach name $group_names {
    if {[dict exists $rects $name]} {
        puts "plot: [llength [dict get $rects $name]] rectangles of $name"
        foreach rect [dict get $rects $name] {
            lassign $rect x1 y1 x2 y2
            set column1 [expr {int(($x1 - $xmin) * $scale)}]
            set column2 [expr {max($column1, int(($x2 - $xmin) * $scale) - 1)}]
            set row1 [expr {int(($ymax - $y2) * $scale)}]
            set row2 [expr {max($row1, int(($ymax - $y1) * $scale) - 1)}]
            for {set row $row1} {$row <= $row2} {incr row} {
                set base [expr {$row * $width}]
                for {set column $column1} {$column <= $column2} {incr column} {
                    set index [expr {$base + $column}]
                    lset mask $index [expr {[lindex $mask $index] | $bit}]
                }
            }
        }
    }
    set bit [expr {$bit << 1}]
}

# Blend the groups of a pixel, half over half
proc pixel_colour {value} {
    global groups
    set colour {255 255 255}
    set bit 1
    dict for {name entry} $groups {
        if {$value & $bit} {
            set colour [lmap old $colour new [lindex $entry 1] {expr {($old + $new) / 2}}]
        }
        set bit [expr {$bit << 1}]
    }
    return $colour
}

# Define the caption glyphs, five columns by seven rows
set glyphs {
    A {0E 11 11 1F 11 11 11} D {1E 11 11 11 11 11 1E} E {1F 10 10 1E 10 10 1F}
    G {0E 11 10 17 11 11 0F} L {10 10 10 10 10 10 1F} M {11 1B 15 15 11 11 11}
    N {11 19 15 13 11 11 11} O {0E 11 11 11 11 11 0E} P {1E 11 11 1E 10 10 10}
    R {1E 11 11 1E 14 12 11} S {0F 10 10 0E 01 01 1E} T {1F 04 04 04 04 04 04}
    U {11 11 11 11 11 11 0E} W {11 11 11 15 15 15 0A} X {11 11 0A 04 0A 11 11}
    Y {11 11 0A 04 04 04 04} _ {00 00 00 00 00 00 1F} . {00 00 00 00 00 0C 0C}
    " " {00 00 00 00 00 00 00}
    0 {0E 11 13 15 19 11 0E} 1 {04 0C 04 04 04 04 0E} 2 {0E 11 01 02 04 08 1F}
    3 {1F 02 04 02 01 11 0E} 4 {02 06 0A 12 1F 02 02} 5 {1F 10 1E 01 01 11 0E}
    6 {06 08 10 1E 11 11 0E} 7 {1F 01 02 04 08 08 08} 8 {0E 11 11 0E 11 11 0E}
    9 {0E 11 11 0F 01 02 0C}
}

# Write the caption band
set unit [cif scale out]
set caption [format "POWER_STAGE DRAWN LAYOUT  %.0f X %.0f UM" \
    [expr {($xmax - $xmin) * $unit}] [expr {($ymax - $ymin) * $unit}]]
set zoom 3
set margin 8
set band [expr {7 * $zoom + 2 * $margin}]
set rows {}
for {set row 0} {$row < $band} {incr row} {
    set glyph_row [expr {($row - $margin) / $zoom}]
    set line [binary format c 0]
    for {set column 0} {$column < $width} {incr column} {
        set colour {255 255 255}
        set position [expr {($column - $margin) / $zoom}]
        set char [expr {$position / 6}]
        set dot [expr {$position % 6}]
        if {$row >= $margin && $glyph_row < 7 && $column >= $margin && $dot < 5 \
                && $char < [string length $caption]} {
            set pattern [scan [lindex [dict get $glyphs [string index $caption $char]] $glyph_row] %x]
            if {($pattern >> (4 - $dot)) & 1} {
                set colour {0 0 0}
            }
        }
        append line [binary format c3 $colour]
    }
    lappend rows $line
}

# Write the layout rows
set palette [dict create]
for {set row 0} {$row < $height} {incr row} {
    set line [binary format c 0]
    set base [expr {$row * $width}]
    foreach value [lrange $mask $base [expr {$base + $width - 1}]] {
        if {![dict exists $palette $value]} {
            dict set palette $value [binary format c3 [pixel_colour $value]]
        }
        append line [dict get $palette $value]
    }
    lappend rows $line
}

# Write the PNG
proc png_chunk {type data} {
    return [binary format I [string length $data]]$type$data[binary format I [zlib crc32 $type$data]]
}
set header [binary format IIccccc $width [expr {$height + $band}] 8 2 0 0 0]
set text "Title\0power_stage drawn layout, Magic from cells/power_stage.spice"
set data "\x89PNG\r\n\x1a\n"
append data [png_chunk IHDR $header]
append data [png_chunk tEXt $text]
append data [png_chunk IDAT [zlib compress [join $rows ""] 9]]
append data [png_chunk IEND ""]
file mkdir [file dirname $png_path]
set handle [open $png_path wb]
puts -nonewline $handle $data
close $handle
puts "plot: wrote $png_path, $width by [expr {$height + $band}] pixels, [string length $data] bytes"
quit -noprompt
