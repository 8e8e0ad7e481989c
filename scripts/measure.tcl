package provide measure 1.0

namespace eval measure {
    namespace export read_table column sample phase_margin settle_error settled_line settled_error step_gain \
        slope_fit cds_noise block_spectra lowest highest sigma mean sar_search \
        crossings average gaussian trim_figures named_column trip_from_trials search_trip largest_change
}

# whole text of a file
proc measure::read_text {path} {
    if {![file readable $path]} {
        error "measure: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# tables written by ngspice's wrdata with wr_vecnames and wr_singlescale
proc measure::read_table {path} {
    set text [read_text $path]

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $number: expected $width fields, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "measure: $path line $number: not a number: $field"
            }
        }
        lappend rows $fields
    }
    return [dict create names $names rows $rows]
}

proc measure::column {table index} {
    set width [llength [dict get $table names]]
    if {$index < 0 || $index >= $width} {
        error "measure: no column $index in a table of $width"
    }
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    return $values
}

proc measure::named_column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "measure: no column $name"
    }
    return [column $table $index]
}

# real and imaginary parts of a complex vector at the first point of an ac table,
# from the two columns that wrdata writes for it
proc measure::complex_point {table index} {
    set real [lindex [column $table $index] 0]
    set imag [lindex [column $table [expr {$index + 1}]] 0]
    if {$real eq {}} {
        error "measure: the ac table has no point"
    }
    return [list $real $imag]
}

# magnitude of the gain between two complex vectors of an ac table at its first point
proc measure::point_gain {table output input} {
    lassign [complex_point $table $input] input_real input_imag
    lassign [complex_point $table $output] output_real output_imag
    set divisor [expr {hypot($input_real, $input_imag)}]
    if {$divisor == 0} {
        error "measure: no signal at the gain's input"
    }
    return [expr {hypot($output_real, $output_imag) / $divisor}]
}

# capacitance of a node seen by a 1 A ac current into it, from the node's voltage:
# the imaginary part of the admittance over the angular frequency
proc measure::capacitance_seen {frequency real imag} {
    set magnitude [expr {$real ** 2 + $imag ** 2}]
    if {$frequency <= 0 || $magnitude == 0} {
        error "measure: capacitance_seen needs a positive frequency and a voltage"
    }
    set susceptance [expr {-$imag / $magnitude}]
    if {$susceptance <= 0} {
        error "measure: the node is not capacitive at $frequency Hz"
    }
    return [expr {$susceptance / (2 * acos(-1) * $frequency)}]
}

# linear interpolation at t; t must lie inside the record
proc measure::sample {times values t} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "measure: sample needs equal, non-empty time and value lists"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$t < $first || $t > $last} {
        error "measure: time $t lies outside the record ($first to $last)"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# phase margin of a loop gain T given as real and imaginary parts. A loop
# that is regenerative at the lowest frequency (T near -|T|) starts from
# -180 degrees, so its margin comes out at zero or below.
proc measure::phase_margin {freqs reals imags} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $reals] || $count != [llength $imags]} {
        error "measure: phase_margin needs equal lists of two points or more"
    }
    set pi [expr {acos(-1)}]
    set previous_phase 0.0
    set phases {}
    set magnitudes {}
    foreach re $reals im $imags {
        set phase [expr {atan2($im, $re)}]
        if {[llength $phases] == 0} {
            if {$phase > $pi / 2} {
                set phase [expr {$phase - 2 * $pi}]
            }
        } else {
            while {$phase - $previous_phase > $pi} { set phase [expr {$phase - 2 * $pi}] }
            while {$phase - $previous_phase < -$pi} { set phase [expr {$phase + 2 * $pi}] }
        }
        lappend phases $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        set previous_phase $phase
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: loop gain is below one at the lowest frequency"
    }
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {$m0 > 1.0 && $m1 <= 1.0} {
            # interpolate in log magnitude against log frequency
            set f0 [expr {log([lindex $freqs [expr {$i - 1}]])}]
            set f1 [expr {log([lindex $freqs $i])}]
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set p0 [lindex $phases [expr {$i - 1}]]
            set p1 [lindex $phases $i]
            set phase [expr {$p0 + ($p1 - $p0) * $fraction}]
            return [expr {180.0 + $phase * 180.0 / $pi}]
        }
    }
    error "measure: loop gain never falls through one"
}

# error at t_sample against the value at t_final
proc measure::settle_error {times values t_sample t_final} {
    set settled [sample $times $values $t_final]
    return [expr {abs([sample $times $values $t_sample] - $settled)}]
}

# the line that a record follows once it has settled, fitted from t0 to t1;
# returns its slope and intercept. A slow drift (leakage on a held node) lies
# on the line, while a tail that is still dying out bends the record away
# from it, so a record further than tolerance from the line anywhere in the
# window fails as not yet settled.
proc measure::settled_line {times values t0 t1 tolerance} {
    if {$t1 <= $t0 || $t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "measure: the settling window $t0 to $t1 does not fit in the record"
    }
    set xs {}
    set ys {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend xs $t
            lappend ys $v
        }
    }
    if {[llength $xs] < 3} {
        error "measure: the settling window holds fewer than three points"
    }
    lassign [slope_fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $intercept - $slope * $x))}]
    }
    if {$worst > $tolerance} {
        error "measure: the record is not settled from $t0 to $t1 ([format %.3g [expr {1e6 * $worst}]] uV off its line)"
    }
    return [list $slope $intercept]
}

# signed distance of a record at t from the line that it follows once settled, fitted from t0 to t1
proc measure::settled_error {times values t t0 t1 tolerance} {
    if {$t >= $t0} {
        error "measure: the sample at $t lies in or after the settling window from $t0"
    }
    lassign [settled_line $times $values $t0 $t1 $tolerance] slope intercept
    return [expr {[sample $times $values $t] - $intercept - $slope * $t}]
}

# output change over the input's drop, between t_before and t_after
proc measure::step_gain {times outputs inputs t_before t_after} {
    set drop [expr {[sample $times $inputs $t_before] - [sample $times $inputs $t_after]}]
    if {$drop == 0} {
        error "measure: the input does not move between $t_before and $t_after"
    }
    set rise [expr {[sample $times $outputs $t_after] - [sample $times $outputs $t_before]}]
    return [expr {$rise / $drop}]
}

# gain as the slope between two steps of different size, so that an output change that
# does not scale with the step (charge injection at the clock edge) drops out
proc measure::two_step_gain {large small} {
    lassign $large large_drop large_rise
    lassign $small small_drop small_rise
    if {$large_drop == $small_drop} {
        error "measure: the two steps must differ in size"
    }
    return [expr {($large_rise - $small_rise) / double($large_drop - $small_drop)}]
}

# input drop and output rise between t_before and t_after
proc measure::step_change {times outputs inputs t_before t_after} {
    set drop [expr {[sample $times $inputs $t_before] - [sample $times $inputs $t_after]}]
    set rise [expr {[sample $times $outputs $t_after] - [sample $times $outputs $t_before]}]
    return [list $drop $rise]
}

# largest distance from the line through the end points, over the output span between them
proc measure::endpoint_nonlinearity {xs ys} {
    set count [llength $xs]
    if {$count < 3 || $count != [llength $ys]} {
        error "measure: endpoint_nonlinearity needs three points or more, as many x as y"
    }
    set order [lsort -real -indices $xs]
    set first [lindex $order 0]
    set last [lindex $order end]
    set x0 [lindex $xs $first]
    set y0 [lindex $ys $first]
    set x1 [lindex $xs $last]
    set y1 [lindex $ys $last]
    if {$x1 == $x0 || $y1 == $y0} {
        error "measure: the end points do not span the transfer"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set line [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        set worst [expr {max($worst, abs($y - $line))}]
    }
    return [expr {$worst / abs($y1 - $y0)}]
}

# least-squares line; returns slope and intercept
proc measure::slope_fit {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "measure: slope_fit needs two points or more, as many x as y"
    }
    set mean_x [mean $xs]
    set mean_y [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "measure: slope_fit has no spread in x"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# rms of a noise density (V/rtHz) seen through correlated double sampling
# of the given interval, |H|^2 = 4 sin^2(pi f T), trapezoidal in f. Where
# the grid is too coarse to follow the ripple of |H|^2 (a step above
# 1/(8T), as on a log sweep at high frequency), its mean of 2 is used.
proc measure::cds_noise {freqs densities interval} {
    set count [llength $freqs]
    if {$count < 2 || $count != [llength $densities]} {
        error "measure: cds_noise needs equal lists of two points or more"
    }
    if {$interval <= 0} {
        error "measure: cds_noise needs a positive interval"
    }
    set pi [expr {acos(-1)}]
    set coarse [expr {1.0 / (8.0 * $interval)}]
    set total 0.0
    set previous {}
    foreach f $freqs density $densities {
        if {$density < 0} {
            error "measure: negative noise density $density at $f Hz"
        }
        if {$previous ne {}} {
            lassign $previous f0 d0
            if {$f <= $f0} {
                error "measure: frequencies must rise ($f0 then $f)"
            }
            if {$f - $f0 > $coarse} {
                set w0 2.0
                set w1 2.0
            } else {
                set w0 [expr {4.0 * sin($pi * $f0 * $interval) ** 2}]
                set w1 [expr {4.0 * sin($pi * $f * $interval) ** 2}]
            }
            set total [expr {$total + 0.5 * ($d0 ** 2 * $w0 + $density ** 2 * $w1) * ($f - $f0)}]
        }
        set previous [list $f $density]
    }
    return [expr {sqrt($total)}]
}

# noise density of each top-level instance, from the device lines of a
# noise table: a device's own line is its total, and the lines named after
# its noise sources (thermal, 1overf and the like) are parts of it
proc measure::block_spectra {table} {
    set position 0
    foreach name [dict get $table names] {
        if {[regexp {^onoise[._]([a-z])\.(x[a-z0-9]+)\.(.*\.)?([^.]+)$} $name -> kind block path last]} {
            set whole [expr {$kind eq "m" ? [string match m* $last] : ![regexp {_(1overf|thermal)$} $last]}]
            if {$whole} {
                set squares [lmap density [column $table $position] {expr {$density ** 2}}]
                if {[info exists power($block)]} {
                    set squares [lmap a $power($block) b $squares {expr {$a + $b}}]
                }
                set power($block) $squares
            }
        }
        incr position
    }
    if {![info exists power]} {
        error "measure: the noise table holds no device's noise"
    }
    set spectra [dict create]
    foreach block [lsort [array names power]] {
        dict set spectra $block [lmap value $power($block) {expr {sqrt($value)}}]
    }
    return $spectra
}

proc measure::lowest {values} {
    if {[llength $values] == 0} {
        error "measure: lowest of nothing"
    }
    return [tcl::mathfunc::min {*}$values]
}

proc measure::highest {values} {
    if {[llength $values] == 0} {
        error "measure: highest of nothing"
    }
    return [tcl::mathfunc::max {*}$values]
}

proc measure::mean {values} {
    if {[llength $values] == 0} {
        error "measure: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc measure::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "measure: sigma needs two values or more"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# times where values pass level, rising (direction 1) or falling (-1),
# interpolated between points
proc measure::crossings {times values level direction} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $values]} {
        error "measure: crossings needs equal lists of two points or more"
    }
    if {$direction != 1 && $direction != -1} {
        error "measure: crossings direction must be 1 or -1"
    }
    set found {}
    for {set i 1} {$i < $count} {incr i} {
        set v0 [expr {$direction * ([lindex $values [expr {$i - 1}]] - $level)}]
        set v1 [expr {$direction * ([lindex $values $i] - $level)}]
        if {$v0 < 0 && $v1 >= 0} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * (-$v0) / ($v1 - $v0)}]
        }
    }
    return $found
}

# time average from t0 to t1, trapezoidal over the record's own points
proc measure::average {times values t0 t1} {
    if {$t1 <= $t0} {
        error "measure: average needs t0 < t1"
    }
    set total 0.0
    set previous_time $t0
    set previous_value [sample $times $values $t0]
    foreach t $times v $values {
        if {$t <= $t0} {
            continue
        }
        if {$t >= $t1} {
            break
        }
        set total [expr {$total + 0.5 * ($v + $previous_value) * ($t - $previous_time)}]
        set previous_time $t
        set previous_value $v
    }
    set last [sample $times $values $t1]
    set total [expr {$total + 0.5 * ($last + $previous_value) * ($t1 - $previous_time)}]
    return [expr {$total / ($t1 - $t0)}]
}

# one normal draw from tcl's seeded generator (Box-Muller)
proc measure::gaussian {sigma} {
    set u [expr {rand()}]
    while {$u == 0.0} {
        set u [expr {rand()}]
    }
    return [expr {$sigma * sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1) * rand())}]
}

# trim step, range and the comparator-referred offset before the search, from the reads at
# codes 15 and 16 and the comparator's trip point
proc measure::trim_figures {low high trip} {
    set step [expr {$low - $high}]
    if {$step <= 0} {
        error "measure: code 16 does not lower the output below code 15 ($low, $high)"
    }
    set comparator [expr {-$trip}]
    return [dict create step $step half_range [expr {15.5 * $step}] \
        comparator_offset $comparator offset_before [expr {0.5 * ($low + $high) + $comparator}]]
}

# rows of a calibration record: calibration index, final code and OUTR minus OUTS at that code
proc measure::calibration_record {text} {
    set rows {}
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*$finish called*} $line]} {
            continue
        }
        if {$line eq "calibration code output_v"} {
            incr header
            continue
        }
        if {[llength $line] != 3 || ![string is integer -strict [lindex $line 0]]
                || ![string is integer -strict [lindex $line 1]] || ![string is double -strict [lindex $line 2]]} {
            error "measure: unreadable calibration record line: $line"
        }
        lassign $line index code output
        if {$index != [llength $rows] || $code < 0 || $code > 31} {
            error "measure: calibration record out of order or out of range: $line"
        }
        lappend rows [list $code $output]
    }
    if {$header != 1 || [llength $rows] == 0} {
        error "measure: the calibration record has no header or no calibration"
    }
    return $rows
}
# trip point of a rising decision from a search's trials: the middle of
# the gap between the highest level decided low and the lowest decided
# high. Returns the trip and the width of that gap.
proc measure::trip_from_trials {levels decisions} {
    set count [llength $levels]
    if {$count < 2 || $count != [llength $decisions]} {
        error "measure: trip_from_trials needs equal lists of two trials or more"
    }
    set below {}
    set above {}
    foreach level $levels decision $decisions {
        if {![string is double -strict $level]} {
            error "measure: trial level is no number: $level"
        }
        if {$decision eq "1"} {
            lappend above $level
        } elseif {$decision eq "0"} {
            lappend below $level
        } else {
            error "measure: trial decision is neither 0 nor 1: $decision"
        }
    }
    if {[llength $below] == 0 || [llength $above] == 0} {
        error "measure: the trials do not bracket a trip point"
    }
    set high_low [highest $below]
    set low_high [lowest $above]
    if {$high_low >= $low_high} {
        error "measure: decisions are not monotonic ($high_low decided low, $low_high decided high)"
    }
    return [list [expr {0.5 * ($high_low + $low_high)}] [expr {$low_high - $high_low}]]
}

# trip point of a search that wrote one trial a line: level, held input
# difference and CMP. A decision is CMP above half the supply, and a search
# that stopped at a gap wider than widest fails.
proc measure::search_trip {path vdd widest} {
    set table [read_table $path]
    set decisions {}
    foreach output [column $table 2] {
        lappend decisions [expr {$output > 0.5 * $vdd ? 1 : 0}]
    }
    lassign [trip_from_trials [column $table 1] $decisions] trip gap
    if {$gap > $widest} {
        error "measure: the trip search stopped at a gap of [format %.1f [expr {1e6 * $gap}]] uV"
    }
    return $trip
}

# largest change of values from their value at t0, over t0 to t1
proc measure::largest_change {times values t0 t1} {
    if {$t1 <= $t0} {
        error "measure: largest_change needs t0 < t1"
    }
    set start [sample $times $values $t0]
    set largest [expr {abs([sample $times $values $t1] - $start)}]
    foreach t $times v $values {
        if {$t > $t0 && $t < $t1} {
            set largest [expr {max($largest, abs($v - $start))}]
        }
    }
    return $largest
}
