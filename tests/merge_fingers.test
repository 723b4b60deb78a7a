# Tests of the finger merge of an extracted netlist
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout/merge_fingers.tcl]

proc merged {text} {
    return [lindex [merge::netlist $text] 0]
}

test merge-parallel {two fingers on the same nets become one device of twice the width} -body {
    merged [join {
        "X1 SW g VIN VIN sg13_hv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.4u pre_layout=0"
        "X2 SW g VIN VIN sg13_hv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.4u pre_layout=0"
    } "\n"]
} -result {X1 SW g VIN VIN sg13_hv_pmos w=10u l=0.4u ng=2 ad=1.9p as=2.65p pd=10.76u ps=16.06u pre_layout=0}

test merge-swapped {a finger with drain and source swapped joins, its areas swapped too} -body {
    merged [join {
        "X1 a g b GND sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u"
        "X2 b g a GND sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=5u l=0.6u"
    } "\n"]
} -result {X1 a g b GND sg13_hv_nmos w=10u l=0.6u ng=2 ad=3p as=3p pd=10u ps=10u}

test merge-apart {fingers on other gates, lengths or models stay apart, in their order} -body {
    set text [merged [join {
        "X1 a g1 b GND sg13_hv_nmos w=5u l=0.6u"
        "X2 a g2 b GND sg13_hv_nmos w=5u l=0.6u"
        "X3 a g1 b GND sg13_hv_nmos w=5u l=0.45u"
        "X4 a g1 b VIN sg13_hv_pmos w=5u l=0.6u"
        "X5 a g1 b GND sg13_hv_nmos w=5u l=0.6u"
    } "\n"]]
    llength [split $text "\n"]
} -result 4

test merge-keeps-others {capacitors and other lines are copied unchanged} -body {
    merged [join {".subckt power_stage VIN GND" "Cw0 ENH GND 2.43552e-14" "X9 x GND cap_cmim l=9u w=9u" ".ends power_stage"} "\n"]
} -result [join {".subckt power_stage VIN GND" "Cw0 ENH GND 2.43552e-14" "X9 x GND cap_cmim l=9u w=9u" ".ends power_stage"} "\n"]

test merge-garbled {a garbled width fails} -body {
    merged "X1 a g b GND sg13_hv_nmos w=5q l=0.6u"
} -returnCodes error -match glob -result {cannot read the value '5q'}

test merge-no-width {a device without a width fails} -body {
    merged "X1 a g b GND sg13_hv_nmos l=0.6u"
} -returnCodes error -match glob -result {X1 has no w}

cleanupTests
