package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
close [file tempfile image cal_record.vvp]
exec iverilog -g2012 -o $image -s cal_record [file join $root rtl cal_sar.sv] [file join $root model channel_model.sv] \
    [file join $root benches cal_harness.sv] [file join $root benches cal_record.sv]
set model [file join $root tests cases calibration_model.txt]

# calibrations of the model's column through cal_sar, 0.46 mV trim step
proc calibrate {column comparator noise votes count} {
    measure::calibration_record [exec vvp -n $::image +model=$::model +column_offset=$column \
        +comparator_offset=$comparator +trim_step=0.46e-3 +noise=$noise +decision_noise=0 \
        +votes=$votes +seed=7 +calibrations=$count]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rms {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row 1] ** 2}]
    }
    expr {sqrt($sum / [llength $rows])}
}

test calibrate-comparator-only {a column at zero and a +3 mV comparator end near -3 mV at the output} -body {
    lassign [lindex [calibrate 0 3e-3 0 1 1] 0] code output
    list [near $output -3e-3 0.46e-3] [expr {abs($output + 3e-3) <= 0.46e-3}]
} -result {1 1}

test calibrate-swapped {a comparator offset of the other sign ends near +3 mV} -body {
    lassign [lindex [calibrate 0 -3e-3 0 1 1] 0] code output
    near $output 3e-3 0.46e-3
} -result 1

test calibrate-column {a +2 mV column with a quiet comparator ends on the last code that leaves the output positive} -body {
    lassign [lindex [calibrate 2e-3 0 0 1 1] 0] code output
    list $code [near $output 0.39e-3 1e-9]
} -result {19 1}

test calibrate-votes {a majority of 15 reads leaves a smaller spread than one read, with 1.2 mV of read noise} -body {
    set single [rms [calibrate 0.1e-3 0 1.2e-3 1 64]]
    set voted [rms [calibrate 0.1e-3 0 1.2e-3 15 64]]
    expr {$voted < 0.5 * $single}
} -result 1

test calibrate-even {an even N is refused} -body {
    calibrate 0 0 0 4 1
} -returnCodes error -match glob -result {*odd*}

file delete $image
cleanupTests
