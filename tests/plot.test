package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts plot.tcl]

proc near_all {values expected tolerance} {
    foreach value $values target $expected {
        if {abs($value - $target) > $tolerance} {
            return 0
        }
    }
    expr {[llength $values] == [llength $expected]}
}

# polylines of an svg as lists of x y pairs
proc polylines {svg} {
    lmap {- points} [regexp -all -inline {<polyline points="([^"]*)"} $svg] {string map {, " "} $points}
}

# width and height from a png's header
proc png_size {path} {
    set handle [open $path rb]
    set header [read $handle 24]
    close $handle
    binary scan $header @16IuIu width height
    list $width $height
}

proc one_panel {panel} {
    dict create title test caption "test run" panels [list $panel]
}

# ticks
test ticks-linear {steps of 0.2 over 0 to 1} -body {
    plot::ticks 0 1 0
} -result {0 0.2 0.4 0.6 0.8 1}

test ticks-linear-offset {steps of 0.5 inside 0.3 to 2.7} -body {
    plot::ticks 0.3 2.7 0
} -result {0.5 1 1.5 2 2.5}

test ticks-linear-negative {ticks across zero} -body {
    plot::ticks -4 4 0
} -result {-4 -2 0 2 4}

test ticks-log {decades from 10 to 100k} -body {
    plot::ticks 10 1e5 1
} -result {10 100 1000 10000 100000}

test ticks-log-inside {only the decades inside the range} -body {
    plot::ticks 3 2000 1
} -result {10 100 1000}

test ticks-empty {an empty range fails} -body {
    plot::ticks 1 1 0
} -returnCodes error -result {plot: empty axis range 1 to 1}

test ticks-log-negative {a log axis below zero fails} -body {
    plot::ticks -1 10 1
} -returnCodes error -result {plot: -1 cannot go on a log axis}

test range-linear {data widened to whole ticks with a margin} -body {
    list [plot::range {-0.2 1.1} 0] [plot::range {0 27300} 0] [plot::range {1.1 0.3} 0]
} -result {{-0.4 1.2} {0 30000} {0.2 1.2}}

test range-log {data widened to whole decades} -body {
    plot::range {3e-9 20 5e-7} 1
} -result {1e-09 100}

test labels {prefixes on a log axis, decimals of the step on a linear one} -body {
    list [plot::label 1e5 1 {}] [plot::label 2e-9 1 {}] [plot::label 63 1 {}] \
        [plot::label 0.6 0 0.2] [plot::label -4 0 2] [plot::label 1.25 0 0.05]
} -result {100k 2n 63 0.6 -4 1.25}

# pixels
test position-linear {the middle of a range is the middle of the axis} -body {
    list [plot::position 5 0 10 0 100 300] [plot::position 2 0 10 0 300 100]
} -result {200.0 260.0}

test position-log {a decade is a fixed length} -body {
    list [plot::position 10 10 1000 1 0 200] [plot::position 100 10 1000 1 0 200] \
        [plot::position 1000 10 1000 1 0 200]
} -result {0.0 100.0 200.0}

test clip {a segment through the box keeps its inside part} -body {
    list [plot::clip 0 0 10 10 2 0 8 10] [plot::clip 1 1 3 3 0 0 10 10] [plot::clip 20 1 30 3 0 0 10 10]
} -result {{2.0 2.0 8.0 8.0} {1 1 3 3} {}}

test series-linear {a series lands on known pixels of a 640 by 400 figure} -body {
    set svg [plot::svg [one_panel [dict create xrange {0 10} yrange {0 1} \
        series [list [dict create name ramp x {0 5 10} y {0 0.5 1}]]]]]
    near_all [lindex [polylines $svg] 0] {72 352 346 210 620 68} 0.01
} -result 1

test series-log {a log series lands on known pixels} -body {
    set svg [plot::svg [one_panel [dict create xlog 1 ylog 1 xrange {10 1000} yrange {1e-9 1e-7} \
        series [list [dict create x {10 100 1000} y {1e-7 1e-8 1e-9}]]]]]
    near_all [lindex [polylines $svg] 0] {72 68 346 210 620 352} 0.01
} -result 1

test series-clipped {a series that leaves the range is cut at the frame} -body {
    set svg [plot::svg [one_panel [dict create xrange {0 10} yrange {-1 1} \
        series [list [dict create x {0 5 10} y {0 3 0}]]]]]
    set lines [polylines $svg]
    list [llength $lines] [near_all [lindex $lines 0] {72 210 163.33 68} 0.01] \
        [near_all [lindex $lines 1] {528.67 68 620 210} 0.01]
} -result {2 1 1}

test series-bar {a bar spans its bin from zero} -body {
    set svg [plot::svg [one_panel [dict create xrange {0 4} yrange {0 10} \
        series [list [dict create x {1 2 3} y {5 10 2.5} style bar]]]]]
    regexp {<rect x="([0-9.]+)" y="([0-9.]+)" width="([0-9.]+)" height="([0-9.]+)" fill="#1f4e9c"} $svg -> x y width height
    near_all [list $x $y $width $height] {140.5 210 137 142} 0.01
} -result 1

test legend {named series are listed, unnamed ones are not} -body {
    set svg [plot::svg [one_panel [dict create ylabel volts series [list \
        [dict create name first x {0 1} y {0 1}] [dict create x {0 1} y {1 0}] \
        [dict create name second x {0 1} y {1 1} style dash]]]]]
    lmap {- name} [regexp -all -inline {text-anchor="start">([^<]*)<} $svg] {set name}
} -result {volts first second}

# bad input
test xnames {names stand for the x tick labels, on one row where they fit} -body {
    set svg [plot::svg [one_panel [dict create xrange {0 4} xticks {1 2 3} xnames {total ota_fc bias} \
        series [list [dict create x {1 2 3} y {3 2 1} style bar width 0.5]]]]]
    lmap {- x y name} [regexp -all -inline {<text x="([0-9.]+)" y="([0-9.]+)"[^>]*text-anchor="middle">([a-z_]+)<} $svg] {list $x $y $name}
} -result {{209.0 370.0 total} {346.0 370.0 ota_fc} {483.0 370.0 bias}}

test xnames-crowded {names that would overlap alternate between two rows} -body {
    set svg [plot::svg [one_panel [dict create xrange {0 11} xticks {1 2 3 4 5 6 7 8 9 10} \
        xnames {total ota_fc column_source ota_5t bias pixel buffer stage2 sample_hold comparator} \
        series [list [dict create x {1 10} y {1 2}]]]]]
    lmap {- y name} [regexp -all -inline {<text x="[0-9.]+" y="([0-9.]+)"[^>]*text-anchor="middle">([a-z_0-9]+)<} $svg] {set y}
} -result {370.0 383.0 370.0 383.0 370.0 383.0 370.0 383.0 370.0 383.0}

test xnames-count {names that do not match the ticks fail} -body {
    plot::svg [one_panel [dict create xrange {0 4} xticks {1 2 3} xnames {total bias} series [list [dict create x {1 2} y {1 2}]]]]
} -returnCodes error -result {plot: 2 x names for 3 x ticks}

test series-empty {an empty series fails} -body {
    plot::svg [one_panel [dict create series [list [dict create name empty x {} y {}]]]]
} -returnCodes error -result {plot: series empty needs as many x as y, one or more}

test series-garbled {a value that is no number fails} -body {
    plot::svg [one_panel [dict create series [list [dict create name garbled x {1 2} y {0.5 abc}]]]]
} -returnCodes error -result {plot: series garbled holds a value that is no number: abc}

test series-nan {a value that is not finite fails} -body {
    plot::svg [one_panel [dict create series [list [dict create name spectrum x {1 2} y {0.5 NaN}]]]]
} -returnCodes error -result {plot: series spectrum holds a value that is no number: NaN}

test series-short {unequal x and y fail} -body {
    plot::svg [one_panel [dict create series [list [dict create name short x {1 2 3} y {1 2}]]]]
} -returnCodes error -result {plot: series short needs as many x as y, one or more}

test series-log-zero {zero on a log axis fails} -body {
    plot::svg [one_panel [dict create ylog 1 series [list [dict create x {1 2} y {0 1}]]]]
} -returnCodes error -result {plot: 0 cannot go on a log axis}

test series-style {an unknown style fails} -body {
    plot::svg [one_panel [dict create series [list [dict create x {1 2} y {1 2} style spline]]]]
} -returnCodes error -result {plot: unknown series style spline}

test figure-empty {a figure with no panel fails} -body {
    plot::svg [dict create title empty]
} -returnCodes error -result {plot: a figure needs a panel}

# png
test png-size {the png has the figure's size} -setup {
    set folder [makeDirectory plot_png]
} -body {
    plot::png [one_panel [dict create series [list [dict create name ramp x {0 1} y {0 1}]]]] \
        [file join $folder ramp.png]
    png_size [file join $folder ramp.png]
} -cleanup {
    removeDirectory plot_png
} -result {640 400}

test png-no-convert {a missing convert fails} -setup {
    set saved $plot::convert
    set plot::convert no_such_convert
} -body {
    plot::png [one_panel [dict create series [list [dict create x {0 1} y {0 1}]]]] unused.png
} -cleanup {
    set plot::convert $saved
} -returnCodes error -result {plot: no_such_convert not found, no PNG can be made}

test png-convert-fails {a convert that fails fails the plot} -setup {
    set saved $plot::convert
    set plot::convert false
    set folder [makeDirectory plot_false]
} -body {
    plot::png [one_panel [dict create series [list [dict create x {0 1} y {0 1}]]]] [file join $folder ramp.png]
} -cleanup {
    set plot::convert $saved
    removeDirectory plot_false
} -returnCodes error -match glob -result {plot: false failed on *ramp.png*}

cleanupTests
