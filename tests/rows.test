# Tests of the datasheet row table
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root doc/rows.tcl]

set header "row,where,value,unit,netlist"

test netlists-kinds {layout reads as extracted and schematic as schematic, each once} -body {
    rows::netlists [join [list $header \
        "efficiency,tt vin=3.3,64.8,%,layout" \
        "efficiency,ss_hot vin=3.3,62.6,%,layout" \
        "amplifier_stability,tt,55.1,deg,schematic"] "\n"]
} -result {efficiency extracted amplifier_stability schematic}

test netlists-both {a row read on both netlists lists both in the order met} -body {
    rows::netlists [join [list $header \
        "ripple,tt,10,mV,schematic" \
        "ripple,ff_hot,12,mV,layout"] "\n"]
} -result {ripple {schematic extracted}}

test netlists-header {a table with another header fails} -body {
    rows::netlists "row,value\nefficiency,64.8"
} -returnCodes error -match glob -result {values table has an unknown header*}

test netlists-short {a line with a missing field fails} -body {
    rows::netlists [join [list $header "efficiency,tt,64.8,%"] "\n"]
} -returnCodes error -match glob -result {values table line is not five fields*}

test netlists-quoted {a quoted field with a comma stays one field, and own commands read apart} -body {
    rows::netlists [join [list $header \
        {balance_mismatch,"tt code=60, 3sigma of 6 samples",21.2,%,schematic} \
        "sequencer_slack,tt,0.1956,ns,configured"] "\n"]
} -result {balance_mismatch schematic sequencer_slack {{own command}}}

test netlists-unknown {an unknown netlist kind fails} -body {
    rows::netlists [join [list $header "efficiency,tt,64.8,%,guess"] "\n"]
} -returnCodes error -match glob -result {*unknown netlist 'guess'*}

set report {{"checks": {"spec": {"items": [
    {"name": "efficiency", "status": "pass", "text": "62.6 % (at least 60) at ss_hot"},
    {"name": "ripple", "status": "fail", "text": "161 mV (at most 20) at tt"},
    {"name": "corners", "status": "pass", "text": "tt, ss_hot"},
    {"name": "pending/ripple", "status": "pass", "text": "listed"}]}}}}

test items-order {items keep their order, without the corner list and the pending items} -body {
    rows::items $report
} -result {{efficiency pass {62.6 % (at least 60) at ss_hot}} {ripple fail {161 mV (at most 20) at tt}}}

test items-nospec {a report without its spec check fails} -body {
    rows::items {{"checks": {"lvs": {"items": []}}}}
} -returnCodes error -result {report has no spec check}

test items-garbled {a report that is not JSON fails} -body {
    rows::items "checks: spec"
} -returnCodes error -match glob -result *

test items-missing-text {an item without its text fails} -body {
    rows::items {{"checks": {"spec": {"items": [{"name": "ripple", "status": "fail"}]}}}}
} -returnCodes error -result {spec item lacks its text}

test read-on {labelled rows, netlist rows and rows with no value read apart} -body {
    set kinds [dict create efficiency extracted]
    list [rows::read_on model_stability $kinds {model_stability {model against extracted}}] \
        [rows::read_on efficiency $kinds {model_stability {model against extracted}}] \
        [rows::read_on undershoot $kinds {}]
} -result {{model against extracted} extracted {no figure}}

test read-on-extracted {a schematic run names the cell extracted in its bench, and only there} -body {
    set kinds [dict create efficiency schematic ramp_amplitude schematic]
    set benches [dict create efficiency converter ramp_amplitude ramp_gen]
    set extracted [dict create converter power_stage]
    list [rows::read_on efficiency $kinds {} $benches $extracted] \
        [rows::read_on ramp_amplitude $kinds {} $benches $extracted]
} -result {{schematic, power_stage extracted} schematic}

test spec-benches {each spec row maps to its figure's bench, other sections passed over} -body {
    rows::spec_benches [join {
        {[[corner]]}
        {name = "tt"}
        {[[spec]]}
        {name = "efficiency"}
        {figure = "converter.efficiency_pct"}
        {[[bench]]}
        {name = "converter"}
        {[[spec]]}
        {name = "ramp_amplitude"}
        {figure = "ramp_gen.amplitude_ratio"}
    } "\n"]
} -result {efficiency converter ramp_amplitude ramp_gen}

test spec-benches-incomplete {a spec row without its figure fails} -body {
    rows::spec_benches "\[\[spec\]\]\nname = \"ripple\"\n"
} -returnCodes error -match glob -result {*lacks its name or its figure (name 'ripple')}

test extracted-benches {the benches whose cells name an extracted cell, the others left out} -setup {
    set spec [file join [temporaryDirectory] spec_extracted]
    file mkdir [file join $spec converter tt] [file join $spec ramp_gen tt]
    set handle [open [file join $spec converter tt cells.spice] w]
    puts $handle "* The cells of bench converter\n* power_stage, extracted by the project\n.subckt power_stage A B"
    close $handle
    set handle [open [file join $spec ramp_gen tt cells.spice] w]
    puts $handle "* The cells of bench ramp_gen\n* ramp_gen\n.subckt ramp_gen A B"
    close $handle
} -body {
    rows::extracted_benches $spec
} -cleanup {
    file delete -force $spec
} -result {converter power_stage}

test table-status {a passing row reads met and a failing one unmet, with its text} -body {
    set table [rows::table Rows [rows::items $report] [dict create efficiency extracted] {}]
    list [regexp {\* - efficiency\n     - met\n     - 62.6 % \(at least 60\) at ss_hot\n     - extracted} $table] \
        [regexp {\* - ripple\n     - unmet\n     - 161 mV \(at most 20\) at tt\n     - no figure} $table]
} -result {1 1}

test main-missing {a missing report fails} -body {
    rows::main [file join [temporaryDirectory] rows.rst] [list Rows [file join [temporaryDirectory] none] signoff/none.toml]
} -returnCodes error -match glob -result {cannot read*}

cleanupTests
