package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts logic.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# printed figures
test number-figure {a figure line reads back} -body {
    logic::number "running\nfailures = 3\nunknown_outputs = 0\n" failures
} -result 3

test number-slack {OpenROAD's worst slack, signed} -body {
    list [logic::number "worst slack max 4.6333\nworst slack min -0.0150\n" "worst slack max"] \
        [logic::number "worst slack max 4.6333\nworst slack min -0.0150\n" "worst slack min"]
} -result {4.6333 -0.0150}

test number-missing {a figure that was never printed fails} -body {
    logic::number "compiled\n" failures
} -returnCodes error -result {logic: no line of failures}

test number-garbled {a figure that is no number fails} -body {
    logic::number "failures = x\n" failures
} -returnCodes error -result {logic: failures is not a number: x}

test number-infinite {an unconstrained design's slack fails} -body {
    logic::number "worst slack max INF\n" "worst slack max"
} -returnCodes error -match glob -result {*not a number: INF}

test number-twice {a figure printed twice fails} -body {
    logic::number "failures = 0\nfailures = 2\n" failures
} -returnCodes error -result {logic: failures printed 2 times}

# worst of the corners
test lowest-both-orders {the lower slack, whichever corner comes first} -body {
    list [logic::lowest {4.63 -0.21}] [logic::lowest {-0.21 4.63}]
} -result {-0.21 -0.21}

test lowest-empty {no corner timed fails} -body {
    logic::lowest {}
} -returnCodes error -result {logic: no values}

test lowest-garbled {a corner with no number fails} -body {
    logic::lowest {1.2 {}}
} -returnCodes error -result {logic: not a number: }

# detailed router's report
test drc-three {three violation blocks count three} -body {
    logic::drc_violations [file join $cases route_drc.rpt]
} -result 3

test drc-clean {an empty report is clean} -body {
    logic::drc_violations [makeFile {} clean.rpt]
} -result 0

test drc-missing {a missing report fails} -body {
    logic::drc_violations [file join $cases no_such_report.rpt]
} -returnCodes error -match glob -result {logic: cannot read*}

test drc-garbled {a report with no violation blocks but some text fails} -body {
    logic::drc_violations [makeFile "Segmentation fault\n" garbled.rpt]
} -returnCodes error -match glob -result {*holds no violation blocks*}

cleanupTests
