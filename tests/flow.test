# Tests of the flow script's report readers
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow/sequencer.tcl]

proc case {name} {
    global root
    return [read_text [file join $root tests cases $name]]
}

proc fixture {name} {
    global root
    return [read_text [file join $root tests fixtures $name]]
}

# timing reports
test flow-slow-report {the routed slow corner's report gives its least setup and hold slack} -body {
    timing_slacks [fixture timing_slow.rpt]
} -result {setup 4.0329 hold 0.1950}

test flow-fast-report {hold at the fast corner is least in the removal group} -body {
    timing_slacks [fixture timing_fast.rpt]
} -result {setup 5.0971 hold 0.0998}

test flow-setup-miss {a setup miss keeps its sign} -body {
    timing_slacks [case timing_setup_miss.rpt]
} -result {setup -0.1345 hold 0.3510}

test flow-removal-miss {a removal miss is read as hold} -body {
    timing_slacks [case timing_removal_miss.rpt]
} -result {setup 2.5000 hold -0.0420}

test flow-swapped-sign {a positive slack marked violated fails} -body {
    timing_slacks [case timing_swapped_sign.rpt]
} -returnCodes error -result {slack 0.1345 disagrees with VIOLATED}

test flow-no-hold {a report without hold paths fails} -body {
    timing_slacks [case timing_no_hold.rpt]
} -returnCodes error -result {no hold path in the timing report}

test flow-garbled-slack {a slack that is no number fails} -body {
    timing_slacks [case timing_garbled.rpt]
} -returnCodes error -result {slack is not a number: 4.03.29}

test flow-cut-slack {a slack line cut short fails} -body {
    timing_slacks [case timing_cut.rpt]
} -returnCodes error -result {unparsed slack line: 0.2148   slack}

test flow-empty-report {an empty report fails} -body {
    timing_slacks ""
} -returnCodes error -result {no setup path in the timing report}

test flow-missing-report {a missing report fails} -body {
    read_text [file join $root tests cases nokit.rpt]
} -returnCodes error -match glob -result {missing */nokit.rpt}

# worst slack over corners
test flow-worst-slow-setup {setup at the slow corner is the worst, in either corner order} -body {
    set slow {setup 0.3000 hold 0.5000}
    set fast {setup 2.0000 hold 0.4000}
    list [worst_slack [dict create slow $slow fast $fast]] [worst_slack [dict create fast $fast slow $slow]]
} -result {0.3000 0.3000}

test flow-worst-fast-hold {hold at the fast corner is the worst, in either corner order} -body {
    set slow {setup 1.0000 hold 0.6000}
    set fast {setup 2.0000 hold 0.0500}
    list [worst_slack [dict create slow $slow fast $fast]] [worst_slack [dict create fast $fast slow $slow]]
} -result {0.0500 0.0500}

test flow-worst-negative {a setup miss at one corner beats a hold pass at the other} -body {
    worst_slack [dict create slow [timing_slacks [case timing_setup_miss.rpt]] \
        fast [timing_slacks [fixture timing_fast.rpt]]]
} -result {-0.1345}

test flow-worst-none {no corner fails} -body {
    worst_slack {}
} -returnCodes error -result {no corner was timed}

# routing violations
test flow-route-clean {a clean routing run counts zero from its empty report} -body {
    route_drc_count [fixture route_clean.log] ""
} -result 0

test flow-route-early {a run stopped after two iterations counts its 21 listed violations} -body {
    route_drc_count [fixture route_early.log] [fixture route_drc_early.rpt]
} -result 21

test flow-route-disagree {a report that lists fewer violations than the log fails} -body {
    route_drc_count [fixture route_early.log] ""
} -returnCodes error -result {routing report lists 0 violations, log counts 21}

test flow-route-unfinished {a log without the end of routing fails} -body {
    route_drc_count [case route_unfinished.log] ""
} -returnCodes error -result {detailed routing did not complete}

test flow-route-garbled {a report line of another form fails} -body {
    route_drc_count [fixture route_early.log] [case route_garbled.rpt]
} -returnCodes error -match glob -result {unparsed line in the routing report: Short between*}

# antenna violations
test flow-antenna-last {the last antenna check counts} -body {
    antenna_count [case antenna_violations.log]
} -result 2

test flow-antenna-clean {a clean check counts zero} -body {
    antenna_count [fixture route_clean.log]
} -result 0

test flow-antenna-missing {a log without the check fails} -body {
    antenna_count [case route_unfinished.log]
} -returnCodes error -result {no antenna check in the log}

cleanupTests
