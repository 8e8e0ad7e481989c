package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# the read-noise post on a run folder, with the environment that signoff gives it
proc post {folder} {
    set failed [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_TEMP=27 tclsh [file join $::root benches noise_post.tcl] 1.5e-6 1 2>@1} report]
    if {$failed} {
        error $report
    }
    return $report
}

# the read-noise post on an ideal follower's run, with the sample capacitance so large that
# only the tracking noise is left
proc follower_run {cgs cother} {
    set folder [makeDirectory follower_${cgs}_$cother]
    set handle [open [file join $::cases floating_follower.sp]]
    set deck [read $handle]
    close $handle
    regsub {\.param gm=100u cgs=\S+ cother=\S+} $deck ".param gm=100u cgs=$cgs cother=$cother" deck
    set handle [open [file join $folder run.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b run.sp >& run.log} message]
    cd $here
    if {$failed} {
        error "ngspice failed on the follower deck: $message"
    }
    set report [post $folder]
    set figures [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $report] {
        dict set figures $name $value
    }
    return $figures
}

# 4kT/10k of channel noise over gm 100 uS is 12.87 nV/rtHz at the gate; the double-sampled 1 MHz
# band passes 2 (pi/2) 1 MHz of it, 22.8 uV
test follower-driven {a gate held by 1 nF gives the driven figure} -body {
    near [dict get [follower_run 4f 1n] noise_tracking_uv] 22.8 0.02
} -result 1

test follower-floating {a gate floating on 2 fF with 4 fF to its source carries three times the driven figure} -body {
    set driven [dict get [follower_run 4f 1n] noise_tracking_uv]
    set floating [dict get [follower_run 4f 2f] noise_tracking_uv]
    near [expr {$floating / $driven}] [expr {(4.0 + 2.0) / 2.0}] 0.01
} -result 1

test follower-floating-small-cgs {a gate floating on 4 fF with 2 fF to its source carries 1.5 times the driven figure} -body {
    set driven [dict get [follower_run 2f 1n] noise_tracking_uv]
    set floating [dict get [follower_run 2f 4f] noise_tracking_uv]
    near [expr {$floating / $driven}] [expr {(2.0 + 4.0) / 4.0}] 0.01
} -result 1

test follower-conversion-gain {a fully bootstrapped Cgs leaves the gate's other 2 fF, 80.1 uV per electron} -body {
    set figures [follower_run 4f 2f]
    list [near [dict get $figures fd_capacitance_ff] 2.0 0.002] [near [dict get $figures conversion_gain_uv] 80.11 0.002]
} -result {1 1}

test noise-post-missing-gain {a run without its ac table fails} -body {
    post [makeDirectory follower_empty]
} -returnCodes error -match glob -result {*cannot read*gain.txt*}

cleanupTests
