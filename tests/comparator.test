package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# bisection against a decision that trips at trip; returns levels and decisions
proc bisect {trip low high resolution} {
    set levels {}
    set decisions {}
    foreach level [list $low $high] {
        lappend levels $level
        lappend decisions [expr {$level > $trip ? 1 : 0}]
    }
    while {$high - $low >= $resolution} {
        set level [expr {0.5 * ($low + $high)}]
        set decision [expr {$level > $trip ? 1 : 0}]
        lappend levels $level
        lappend decisions $decision
        if {$decision} {
            set high $level
        } else {
            set low $level
        }
    }
    list $levels $decisions
}

# trip point
test trip-known {a bisection finds a trip at -137 uV to within its gap} -body {
    lassign [bisect -137e-6 -4e-3 4e-3 10e-6] levels decisions
    lassign [measure::trip_from_trials $levels $decisions] trip gap
    list [near $trip -137e-6 5e-6] [expr {$gap <= 10e-6}]
} -result {1 1}

test trip-order {the order of the trials does not matter} -body {
    lassign [measure::trip_from_trials {0.004 -0.004 1e-4 -2e-4} {1 0 1 0}] trip gap
    list [near $trip -5e-5 1e-12] [near $gap 3e-4 1e-12]
} -result {1 1}

test trip-falling {a decision that falls with the level fails} -body {
    measure::trip_from_trials {-0.004 0.004 0 -0.002} {1 0 0 1}
} -returnCodes error -match glob -result {*not monotonic*}

test trip-one-sided {trials that all decide low fail} -body {
    measure::trip_from_trials {-0.004 0.004 0} {0 0 0}
} -returnCodes error -match glob -result {*do not bracket*}

test trip-garbled {a decision that is not 0 or 1 fails} -body {
    measure::trip_from_trials {-0.004 0.004} {0 x}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test trip-unequal {unequal lists fail} -body {
    measure::trip_from_trials {-0.004 0.004 0} {0 1}
} -returnCodes error -match glob -result {*equal lists*}

test search-trip-known {a written search with CMP at the rails gives its trip} -body {
    set path [makeFile "level difference output\n-0.001 -0.001 0\n0.001 0.001 1.8\n0 0 1.8\n-0.0005 -0.0005 0\n-0.00025 -0.00025 1.8\n-0.000375 -0.000375 0\n-0.0003125 -0.0003125 0\n-0.00028125 -0.00028125 1.8\n-0.000296875 -0.000296875 1.8\n-0.0003046875 -0.0003046875 1.8\n" search.txt]
    near [measure::search_trip $path 1.8 10e-6] -0.000308594 1e-9
} -result 1

test search-trip-half-supply {CMP is read against half of the supply it is given} -body {
    set path [makeFile "level difference output\n-0.001 -0.001 0.5\n0.001 0.001 1.2\n" supply.txt]
    list [measure::search_trip $path 1.8 3e-3] [catch {measure::search_trip $path 0.9 3e-3}]
} -result {0.0 1}

test search-trip-wide {a search that stopped wider than allowed fails} -body {
    set path [makeFile "level difference output\n-0.001 -0.001 0\n0.001 0.001 1.8\n" wide.txt]
    measure::search_trip $path 1.8 20e-6
} -returnCodes error -match glob -result {*gap of 2000.0 uV*}

# held input
proc held_input {} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2400} {incr i} {
        set t [expr {$i * 1e-9}]
        set v 1.1
        if {$t >= 0.5e-6} {
            set v [expr {$v + 1.7e-3}]
        }
        if {$t >= 1.4e-6} {
            set v [expr {$v + 40e-6 * exp(-($t - 1.4e-6) / 10e-9)}]
        }
        if {$t >= 1.8e-6} {
            set v [expr {$v - 83e-6 * exp(-($t - 1.8e-6) / 5e-9)}]
        }
        lappend times $t
        lappend values $v
    }
    list $times $values
}

test kick-known {the largest change after the hold is the 83 uV dip} -body {
    lassign [held_input] times values
    near [measure::largest_change $times $values 0.6e-6 2e-6] 83e-6 1e-9
} -result 1

test kick-before {a step before the start does not count} -body {
    lassign [held_input] times values
    near [measure::largest_change $times $values 0.6e-6 1.7e-6] 40e-6 1e-9
} -result 1

test kick-reversed {an empty window fails} -body {
    lassign [held_input] times values
    measure::largest_change $times $values 1e-6 0.6e-6
} -returnCodes error -match glob -result {*t0 < t1}

test kick-outside {a window past the record fails} -body {
    lassign [held_input] times values
    measure::largest_change $times $values 0.6e-6 3e-6
} -returnCodes error -match glob -result {*outside the record*}

# post script on written files
proc run_post {folder} {
    set env_saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.8
    set code [catch {exec tclsh [file join $::root benches comparator_post.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $env_saved
    list $code $output
}

proc write_run {folder trip} {
    file mkdir $folder
    lassign [bisect $trip -4e-3 4e-3 10e-6] levels decisions
    set handle [open [file join $folder trials.txt] w]
    puts $handle "level difference output"
    foreach level $levels decision $decisions {
        puts $handle "[expr {$level + 3e-4}] $level [expr {1.8 * $decision}]"
    }
    close $handle
    lassign [held_input] times values
    set handle [open [file join $folder kick.txt] w]
    puts $handle " time v(outr) v(outs) i(vddc)"
    foreach t $times v $values {
        puts $handle " $t $v 1.1 -17e-6"
    }
    close $handle
}

test post-known {the post prints the offset, the kick and the supply} -body {
    set folder [file join [temporaryDirectory] comparator_run]
    write_run $folder 0.25e-3
    lassign [run_post $folder] code output
    regexp {offset_mv = (\S+)} $output -> offset
    regexp {input_kick_uv = (\S+)} $output -> kick
    regexp {supply_ua = (\S+)} $output -> supply
    list $code [near $offset -0.25 0.005] [near $kick 83 0.01] [near $supply 17 1e-6]
} -cleanup {
    file delete -force $folder
} -result {0 1 1 1}

test post-missing {a run without its trials fails} -body {
    set folder [file join [temporaryDirectory] comparator_missing]
    write_run $folder 0.25e-3
    file delete [file join $folder trials.txt]
    lindex [run_post $folder] 0
} -cleanup {
    file delete -force $folder
} -result 1

test post-garbled {a garbled trial fails} -body {
    set folder [file join [temporaryDirectory] comparator_garbled]
    write_run $folder 0.25e-3
    set handle [open [file join $folder trials.txt] a]
    puts $handle "0.001 abc 1.8"
    close $handle
    lindex [run_post $folder] 0
} -cleanup {
    file delete -force $folder
} -result 1

cleanupTests
