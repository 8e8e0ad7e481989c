package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# two-pole loop gain A0 / ((1 + jf/p1)(1 + jf/p2)), 50 points a decade
proc two_pole {gain p1 p2 {sign 1}} {
    set freqs {}
    set reals {}
    set imags {}
    for {set i 0} {$i <= 450} {incr i} {
        set f [expr {10 ** ($i / 50.0)}]
        set a [expr {$f / $p1}]
        set b [expr {$f / $p2}]
        set den_re [expr {1 - $a * $b}]
        set den_im [expr {$a + $b}]
        set den [expr {$den_re ** 2 + $den_im ** 2}]
        lappend freqs $f
        lappend reals [expr {$sign * $gain * $den_re / $den}]
        lappend imags [expr {-$sign * $gain * $den_im / $den}]
    }
    list $freqs $reals $imags
}

# tables
test table-good {a written table reads back} -body {
    set path [makeFile " frequency loop loop\n 1 2 3\n 10 4 5\n" good.txt]
    set table [measure::read_table $path]
    list [dict get $table names] [measure::column $table 2]
} -result {{frequency loop loop} {3 5}}

test table-named {a column found by its name} -body {
    set path [makeFile " time v(out1) v(col)\n 0 0.45 0.5\n 1 1.25 0.45\n" named.txt]
    measure::named_column [measure::read_table $path] v(col)
} -result {0.5 0.45}

test table-named-missing {a name that is not in the header fails} -body {
    set path [makeFile " time v(out1)\n 0 0.45\n" named.txt]
    measure::named_column [measure::read_table $path] v(col)
} -returnCodes error -result {measure: no column v(col)}

test table-missing {a missing file fails} -body {
    measure::read_table [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {measure: cannot read*}

test table-empty {an empty file fails} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {*holds no data}

test table-garbled {a field that is no number fails} -body {
    measure::read_table [file join $cases garbled_loop.txt]
} -returnCodes error -match glob -result {*line 3: not a number: abc}

test table-short {a short row fails} -body {
    measure::read_table [file join $cases short_row_loop.txt]
} -returnCodes error -match glob -result {*line 2: expected 3 fields, found 2}

# phase margin
test pm-known {two-pole loop with a 60.06 degree margin} -body {
    lassign [two_pole 1154.70 1e3 1.7320508e6] freqs reals imags
    near [measure::phase_margin $freqs $reals $imags] 60.057 0.3
} -result 1

test pm-doubled-gain {doubling the gain costs margin} -body {
    lassign [two_pole [expr {2 * 1154.70}] 1e3 1.7320508e6] freqs reals imags
    expr {[measure::phase_margin $freqs $reals $imags] < 52}
} -result 1

test pm-swapped-phase {a loop gain of the wrong sign has a negative margin} -body {
    lassign [two_pole 1154.70 1e3 1.7320508e6 -1] freqs reals imags
    near [measure::phase_margin $freqs $reals $imags] [expr {60.057 - 180}] 0.3
} -result 1

test pm-below-one {a loop gain below one at the lowest frequency fails} -body {
    measure::phase_margin {1 10 100} {0.5 0.4 0.1} {0 -0.1 -0.2}
} -returnCodes error -match glob -result {*below one*}

test pm-no-crossing {a loop gain that stays above one fails} -body {
    measure::phase_margin {1 10 100} {100 50 20} {0 -1 -2}
} -returnCodes error -match glob -result {*never falls through one}

test pm-unequal {unequal lists fail} -body {
    measure::phase_margin {1 10} {100} {0 0}
} -returnCodes error -match glob -result {*equal lists*}

# settling and step gain
proc exponential_step {tau amplitude} {
    set times {}
    set values {}
    for {set i 0} {$i <= 10000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {0.45 + $amplitude * (1 - exp(-$t / $tau))}]
    }
    list $times $values
}

test settle-known {error of a 130 ns exponential after 1.2 us} -body {
    lassign [exponential_step 130e-9 0.8] times values
    near [measure::settle_error $times $values 1.2e-6 10e-6] [expr {0.8 * exp(-1.2e-6 / 130e-9)}] 1e-7
} -result 1

test settle-slower {a doubled time constant gives a far larger error} -body {
    lassign [exponential_step 260e-9 0.8] times values
    expr {[measure::settle_error $times $values 1.2e-6 10e-6] > 5e-3}
} -result 1

test settle-outside {a time outside the record fails} -body {
    lassign [exponential_step 130e-9 0.8] times values
    measure::settle_error $times $values 1.2e-6 20e-6
} -returnCodes error -match glob -result {*outside the record*}

# out1 after a step at 1.12 us: a 130 ns main exponential, a small 0.23 us tail and a
# leakage drift in V/s, 1 ns a point to 8 us
proc tailed_step {tail drift} {
    set times {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 1e-9}]
        set since [expr {max(0.0, $t - 1.12e-6)}]
        lappend times $t
        lappend values [expr {1.25 - 0.8 * exp(-$since / 130e-9) - $tail * exp(-$since / 230e-9) + $drift * $t}]
    }
    list $times $values
}

# error at 1.2 us after the step against the settled line
proc line_error {times values} {
    lassign [measure::settled_line $times $values 5e-6 8e-6 5e-6] slope intercept
    set t 2.32e-6
    expr {abs([measure::sample $times $values $t] - $intercept - $slope * $t)}
}

test settled-tail {the line gives a slow tail's whole error, where a value 80 ns later hides most of it} -body {
    lassign [tailed_step 0.1 0.0] times values
    set expected [expr {0.8 * exp(-1.2e-6 / 130e-9) + 0.1 * exp(-1.2e-6 / 230e-9)}]
    set late [measure::settle_error $times $values 2.32e-6 2.40e-6]
    list [near [line_error $times $values] $expected 0.2e-6] [expr {$late < 0.35 * $expected}]
} -result {1 1}

test settled-drift {a leakage drift lies on the line and leaves the tail alone} -body {
    lassign [tailed_step 0.1 -80.0] times values
    set expected [expr {0.8 * exp(-1.2e-6 / 130e-9) + 0.1 * exp(-1.2e-6 / 230e-9)}]
    lassign [measure::settled_line $times $values 5e-6 8e-6 5e-6] slope
    list [near [line_error $times $values] $expected 0.2e-6] [near $slope -80.0 0.05]
} -result {1 1}

test settled-rising-drift {a drift of the other sign gives the same error} -body {
    lassign [tailed_step 0.1 80.0] times values
    near [line_error $times $values] [expr {0.8 * exp(-1.2e-6 / 130e-9) + 0.1 * exp(-1.2e-6 / 230e-9)}] 0.2e-6
} -result 1

test settled-still-moving {a tail still dying out inside the window fails} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 8000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {1.25 - 0.1 * exp(-$t / 0.7e-6)}]
    }
    measure::settled_line $times $values 5e-6 8e-6 5e-6
} -returnCodes error -match glob -result {measure: the record is not settled from 5e-6 to 8e-6 (*uV off its line)}

test settled-outside {a window beyond either end of the record fails} -body {
    lassign [tailed_step 0.1 0.0] times values
    list [catch {measure::settled_line $times $values 5e-6 9e-6 5e-6} late] $late \
        [catch {measure::settled_line $times $values -1e-6 8e-6 5e-6} early] $early
} -result {1 {measure: the settling window 5e-6 to 9e-6 does not fit in the record} 1 {measure: the settling window -1e-6 to 8e-6 does not fit in the record}}

test settled-reversed {a window that ends before it starts fails} -body {
    lassign [tailed_step 0.1 0.0] times values
    measure::settled_line $times $values 8e-6 5e-6 5e-6
} -returnCodes error -match glob -result {*does not fit in the record}

test settled-error-signed {a record that rises onto its line reads below it, one that falls reads above} -body {
    lassign [tailed_step 0.1 -80.0] times rising
    set falling [lmap v $rising {expr {2.5 - $v}}]
    set expected [expr {0.8 * exp(-1.2e-6 / 130e-9) + 0.1 * exp(-1.2e-6 / 230e-9)}]
    list [near [measure::settled_error $times $rising 2.32e-6 5e-6 8e-6 5e-6] [expr {-$expected}] 0.2e-6] \
        [near [measure::settled_error $times $falling 2.32e-6 5e-6 8e-6 5e-6] $expected 0.2e-6]
} -result {1 1}

test settled-error-in-window {a sample inside the settling window fails} -body {
    lassign [tailed_step 0.1 0.0] times values
    measure::settled_error $times $values 6e-6 5e-6 8e-6 5e-6
} -returnCodes error -result {measure: the sample at 6e-6 lies in or after the settling window from 5e-6}

test settled-error-garbled {a record with a spike in its settling window fails} -body {
    lassign [tailed_step 0.1 0.0] times values
    lset values 6000 [expr {[lindex $values 6000] + 1e-3}]
    measure::settled_error $times $values 2.32e-6 5e-6 8e-6 5e-6
} -returnCodes error -match glob -result {measure: the record is not settled from 5e-6 to 8e-6 (*uV off its line)}

# a flat settled record with two bumps of unequal size, given in either order
proc bumped {first second} {
    set times {}
    set values {}
    for {set i 0} {$i <= 3000} {incr i} {
        lappend times [expr {5e-6 + $i * 1e-9}]
        lappend values [expr {1.25 + ($i == 1000 ? $first : 0.0) + ($i == 2000 ? $second : 0.0)}]
    }
    list $times $values
}

proc worst_off_line {first second} {
    lassign [bumped $first $second] times values
    catch {measure::settled_line $times $values 5e-6 8e-6 5e-6} message
    if {![regexp {\(([-+.0-9e]+) uV off its line\)} $message -> worst]} {
        return $message
    }
    format %.1f $worst
}

test settled-worst-orders {the larger of two bumps fails the record in either order} -body {
    list [worst_off_line 3e-6 -8e-6] [worst_off_line -8e-6 3e-6] [worst_off_line 8e-6 -3e-6]
} -result {8.0 8.0 8.0}

test settled-small-bumps {bumps inside the tolerance pass} -body {
    lassign [bumped 3e-6 -4e-6] times values
    lassign [measure::settled_line $times $values 5e-6 8e-6 5e-6] slope intercept
    list [near $slope 0.0 0.01] [near [expr {$intercept + $slope * 6.5e-6}] 1.25 1e-8]
} -result {1 1}

test gain-known {0.8 V rise over a 50 mV drop} -body {
    near [measure::step_gain {0 1 2 3} {0.45 0.45 1.25 1.25} {0.5 0.5 0.45 0.45} 0.5 2.5] 16.0 1e-9
} -result 1

test gain-sign {a rising input gives a negative gain} -body {
    near [measure::step_gain {0 1 2 3} {0.45 0.45 1.25 1.25} {0.45 0.45 0.5 0.5} 0.5 2.5] -16.0 1e-9
} -result 1

test gain-flat {an input that does not move fails} -body {
    measure::step_gain {0 1 2} {0 1 1} {0.5 0.5 0.5} 0.5 1.5
} -returnCodes error -match glob -result {*does not move*}

test two-step-offset {a fixed 2.4 mV added to both steps leaves the gain at 16} -body {
    set large [measure::step_change {0 1 2 3} {0.45 0.45 1.2524 1.2524} {0.5 0.5 0.45 0.45} 0.5 2.5]
    set small [measure::step_change {0 1 2 3} {0.45 0.45 0.8524 0.8524} {0.5 0.5 0.475 0.475} 0.5 2.5]
    list [near [measure::two_step_gain $large $small] 16.0 1e-9] [near [measure::step_gain {0 1 2 3} {0.45 0.45 1.2524 1.2524} {0.5 0.5 0.45 0.45} 0.5 2.5] 16.0 1e-3]
} -result {1 0}

test two-step-order {the steps in either order give the same gain} -body {
    near [measure::two_step_gain {0.025 0.4024} {0.05 0.8024}] 16.0 1e-9
} -result 1

test two-step-half {a stage of gain 8 is not read as 16} -body {
    near [measure::two_step_gain {0.05 0.4024} {0.025 0.2024}] 8.0 1e-9
} -result 1

test two-step-equal {two steps of one size fail} -body {
    measure::two_step_gain {0.05 0.8} {0.05 0.8}
} -returnCodes error -match glob -result {*differ in size*}

# end-point nonlinearity
test endpoint-straight {a straight transfer has none} -body {
    near [measure::endpoint_nonlinearity {0 0.01 0.03 0.05} {0.002 0.132 0.392 0.652}] 0.0 1e-12
} -result 1

test endpoint-known {a middle point 6.5 mV low over a 650 mV span is 1%} -body {
    near [measure::endpoint_nonlinearity {0 0.01 0.03 0.05} {0.002 0.132 0.3855 0.652}] 0.01 1e-9
} -result 1

test endpoint-order {points in reverse order give the same figure} -body {
    near [measure::endpoint_nonlinearity {0.05 0.03 0.01 0} {0.652 0.3855 0.132 0.002}] 0.01 1e-9
} -result 1

test endpoint-short {two points fail} -body {
    measure::endpoint_nonlinearity {0 0.05} {0 0.65}
} -returnCodes error -match glob -result {*three points*}

test endpoint-flat {end points at one output fail} -body {
    measure::endpoint_nonlinearity {0 0.01 0.05} {0.1 0.2 0.1}
} -returnCodes error -match glob -result {*do not span*}

# slope fit
test slope-known {slope and intercept of a line} -body {
    lassign [measure::slope_fit {0.0 0.01 0.02 0.04} {0.002 0.137 0.272 0.542}] slope intercept
    list [near $slope 13.5 1e-9] [near $intercept 0.002 1e-9]
} -result {1 1}

test slope-order {the order of the points does not matter} -body {
    lassign [measure::slope_fit {0.04 0.02 0.01 0.0} {0.542 0.272 0.137 0.002}] slope
    near $slope 13.5 1e-9
} -result 1

test slope-single {one point fails} -body {
    measure::slope_fit {0.01} {0.1}
} -returnCodes error -match glob -result {*two points or more*}

test slope-flat {no spread in x fails} -body {
    measure::slope_fit {0.01 0.01} {0.1 0.2}
} -returnCodes error -match glob -result {*no spread*}

# capacitance seen by a current
test capacitance-seen {2 fF at 100 kHz from its voltage under 1 A} -body {
    set imag [expr {-1.0 / (2 * acos(-1) * 1e5 * 2e-15)}]
    near [measure::capacitance_seen 1e5 0.0 $imag] 2e-15 1e-20
} -result 1

test capacitance-seen-lossy {2 fF beside 1e11 Ohm keeps its 2 fF} -body {
    set admittance_real 1e-11
    set admittance_imag [expr {2 * acos(-1) * 1e5 * 2e-15}]
    set magnitude [expr {$admittance_real ** 2 + $admittance_imag ** 2}]
    near [measure::capacitance_seen 1e5 [expr {$admittance_real / $magnitude}] [expr {-$admittance_imag / $magnitude}]] 2e-15 1e-20
} -result 1

test capacitance-seen-inductive {a voltage that leads the current is not a capacitance} -body {
    measure::capacitance_seen 1e5 0.0 1e6
} -returnCodes error -match glob -result {*not capacitive*}

test complex-point {real and imaginary columns of the first point} -body {
    set path [makeFile " frequency v(fd) v(fd)\n 100000 0.25 -795774.7\n" point.txt]
    measure::complex_point [measure::read_table $path] 1
} -result {0.25 -795774.7}

test complex-point-empty {an ac table with no point fails} -body {
    measure::complex_point [dict create names {frequency v(fd) v(fd)} rows {}] 1
} -returnCodes error -match glob -result {*no point*}

test point-gain {|12 - 16j| over |2j| is 10, and the other way round 0.1} -body {
    set table [dict create names {frequency v(outr) v(outr) v(fd) v(fd)} rows {{1e5 12 -16 0 2}}]
    list [near [measure::point_gain $table 1 3] 10 1e-12] [near [measure::point_gain $table 3 1] 0.1 1e-12]
} -result {1 1}

test point-gain-silent-input {a silent input gives no gain} -body {
    measure::point_gain [dict create names {frequency a a b b} rows {{1e5 1 1 0 0}}] 1 3
} -returnCodes error -match glob -result {*no signal*}

# double-sampled noise
proc flat_density {density top step} {
    set freqs {}
    set densities {}
    for {set f 0.0} {$f <= $top} {set f [expr {$f + $step}]} {
        lappend freqs $f
        lappend densities $density
    }
    list $freqs $densities
}

test cds-white {white noise over whole periods of the CDS response doubles in power} -body {
    lassign [flat_density 1e-7 1e7 500.0] freqs densities
    near [measure::cds_noise $freqs $densities 1.5e-6] [expr {1e-7 * sqrt(2 * 1e7)}] 1e-6
} -result 1

proc band_density {centre width step} {
    set freqs {}
    set densities {}
    for {set f [expr {$centre - $width / 2.0}]} {$f <= $centre + $width / 2.0 + 1e-6} {set f [expr {$f + $step}]} {
        lappend freqs $f
        lappend densities 1e-6
    }
    list $freqs $densities
}

test cds-peak {a narrow band at 1/(2T) passes at twice its amplitude} -body {
    lassign [band_density [expr {1 / 3e-6}] 1000.0 10.0] freqs densities
    near [measure::cds_noise $freqs $densities 1.5e-6] [expr {2 * 1e-6 * sqrt(1000.0)}] 1e-7
} -result 1

test cds-null {a narrow band at 1/T is cancelled} -body {
    lassign [band_density [expr {1 / 1.5e-6}] 1000.0 10.0] freqs densities
    expr {[measure::cds_noise $freqs $densities 1.5e-6] < 1e-6}
} -result 1

test cds-log-sweep {white noise on a log sweep of 20 points a decade, as .noise gives} -body {
    set freqs {}
    set densities {}
    for {set i 0} {$i <= 140} {incr i} {
        lappend freqs [expr {10 * 10 ** ($i / 20.0)}]
        lappend densities 1e-7
    }
    near [measure::cds_noise $freqs $densities 1.5e-6] [expr {1e-7 * sqrt(2 * 1e8)}] [expr {0.02 * 1e-7 * sqrt(2 * 1e8)}]
} -result 1

test cds-negative {a negative density fails} -body {
    measure::cds_noise {1 2} {1e-7 -1e-7} 1.5e-6
} -returnCodes error -match glob -result {*negative noise density*}

test cds-falling {falling frequencies fail} -body {
    measure::cds_noise {2 1} {1e-7 1e-7} 1.5e-6
} -returnCodes error -match glob -result {*must rise*}

# noise by block
proc noise_table {} {
    set names {frequency onoise_spectrum
        onoise.m.xa1.x1.msky130_fd_pr__nfet_01v8 onoise.m.xa1.x1.msky130_fd_pr__nfet_01v8.id
        onoise.m.xa1.x1.msky130_fd_pr__nfet_01v8.1overf onoise.m.xa1.x2.msky130_fd_pr__pfet_01v8_lvt
        onoise_r.xsink.x0.rbody onoise_r.xsink.x0.rbody_thermal onoise_r.xsink.x0.rbody_1overf}
    set rows {
        {10 6e-7 3e-7 2e-7 2.2e-7 4e-7 2e-7 1.9e-7 0.6e-7}
        {1000 3e-7 1.5e-7 1e-7 1.1e-7 2e-7 1e-7 0.95e-7 0.3e-7}
    }
    dict create names $names rows $rows
}

test blocks-power {devices of a block add in power, their parts are left out} -body {
    set spectra [measure::block_spectra [noise_table]]
    list [dict keys $spectra] [lmap value [dict get $spectra xa1] {format %.3g $value}] \
        [lmap value [dict get $spectra xsink] {format %.3g $value}]
} -result {{xa1 xsink} {5e-07 2.5e-07} {2e-07 1e-07}}

test blocks-no-device {a table with totals and parts but no device line fails} -body {
    measure::block_spectra [dict create names {frequency onoise_spectrum inoise_spectrum \
        onoise.m.xa1.x1.msky130_fd_pr__nfet_01v8.id onoise_r.xsink.x0.rbody_thermal} rows {{10 1e-7 1e-8 1e-8 1e-8}}]
} -returnCodes error -result {measure: the noise table holds no device's noise}

# worst of several
test lowest-both-orders {the lower of two margins in either order} -body {
    list [measure::lowest {72.5 61.0}] [measure::lowest {61.0 72.5}]
} -result {61.0 61.0}

test highest-both-orders {the higher of two values in either order} -body {
    list [measure::highest {1.5 -2.5}] [measure::highest {-2.5 1.5}]
} -result {1.5 1.5}

test sigma-known {sample sigma} -body {
    near [measure::sigma {1 2 3 4}] [expr {sqrt(5.0 / 3)}] 1e-12
} -result 1

test sigma-single {one value fails} -body {
    measure::sigma {1}
} -returnCodes error -match glob -result {*two values*}

# crossings and averages
test crossings-rising {rising crossings of a triangle wave} -body {
    set times {0 1 2 3 4}
    set values {0 1 0 1 0}
    measure::crossings $times $values 0.5 1
} -result {0.5 2.5}

test crossings-falling {falling crossings are not rising ones} -body {
    measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 -1
} -result {1.75 3.75}

test crossings-direction {a direction other than 1 or -1 fails} -body {
    measure::crossings {0 1} {0 1} 0.5 0
} -returnCodes error -match glob -result {*direction*}

test average-ramp {mean of a ramp over part of the record} -body {
    near [measure::average {0 1 2 3 4} {0 1 2 3 4} 1 3] 2.0 1e-12
} -result 1

test average-step {mean over a step weights each side by its time} -body {
    near [measure::average {0 1 1.001 4} {-1 -1 3 3} 0 4] [expr {(-1.0005 + 3 * 2.9995) / 4}] 1e-9
} -result 1

test average-order {reversed limits fail} -body {
    measure::average {0 1 2} {0 1 2} 2 1
} -returnCodes error -match glob -result {*t0 < t1}

# one sample's figures before the search, 1.9 mV trim step
test trim-comparator-only {a +3 mV comparator offset is a +3 mV comparator-referred offset} -body {
    set figures [measure::trim_figures 0.00095 -0.00095 -0.003]
    list [near [dict get $figures offset_before] 0.003 1e-9] [near [dict get $figures comparator_offset] 0.003 1e-9]
} -result {1 1}

test trim-swapped-inputs {a comparator wired the other way flips the sign} -body {
    set figures [measure::trim_figures 0.00095 -0.00095 0.003]
    near [dict get $figures offset_before] -0.003 1e-9
} -result 1

test trim-threshold-shift {a 5 mV shift of the trip point moves the pre-trim offset by 5 mV} -body {
    set first [measure::trim_figures 0.0105 0.0086 0.0]
    set second [measure::trim_figures 0.0105 0.0086 -0.005]
    near [expr {[dict get $second offset_before] - [dict get $first offset_before]}] 0.005 1e-9
} -result 1

test trim-step-and-range {step and half range from two codes} -body {
    set figures [measure::trim_figures 0.002 0.0001 0.0]
    list [near [dict get $figures step] 0.0019 1e-12] [near [dict get $figures half_range] 0.02945 1e-9]
} -result {1 1}

test trim-wrong-direction {a trim that raises the output with the code fails} -body {
    measure::trim_figures 0.0 0.0019 0.0
} -returnCodes error -match glob -result {*does not lower*}

# calibration records
test record-rows {codes and outputs of two calibrations} -body {
    measure::calibration_record "calibration code output_v\n0 23 -2.95e-03\n1 22 -2.49e-03\nbenches/cal_record.sv:58: \$finish called at 6360009000 (1ps)\n"
} -result {{23 -2.95e-03} {22 -2.49e-03}}

test record-empty {a record with no calibration fails} -body {
    measure::calibration_record "calibration code output_v\n"
} -returnCodes error -match glob -result {*no calibration*}

test record-garbled {a line that is not index, code and output fails} -body {
    measure::calibration_record "calibration code output_v\n0 23 nan-ish\n"
} -returnCodes error -match glob -result {*unreadable*}

test record-code-range {a code outside 0 to 31 fails} -body {
    measure::calibration_record "calibration code output_v\n0 32 1e-3\n"
} -returnCodes error -match glob -result {*out of range*}

test record-no-header {a record without its header fails} -body {
    measure::calibration_record "0 23 -2.95e-03\n"
} -returnCodes error -match glob -result {*no header*}

test gaussian-seeded {draws repeat with the seed and have about the right spread} -body {
    expr {srand(11)}
    set first {}
    for {set i 0} {$i < 2000} {incr i} {
        lappend first [measure::gaussian 0.0015]
    }
    expr {srand(11)}
    set again [measure::gaussian 0.0015]
    list [expr {$again == [lindex $first 0]}] [near [measure::sigma $first] 0.0015 0.0001] \
        [near [measure::mean $first] 0.0 0.0001]
} -result {1 1 1}

cleanupTests
