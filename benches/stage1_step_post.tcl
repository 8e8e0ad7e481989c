source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# tables of time, out1 and col for the full step and the half step; the column steps as PHI2 rises.
# Settling is judged against the line that out1 follows from settled_start to the end of the run,
# which carries any leakage drift of the held nodes but no tail.
lassign $argv name half_name step_time settle_time settled_start tolerance
set changes {}
foreach file [list $name $half_name] {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $file]]
    set times [measure::column $table 0]
    set out1 [measure::column $table 1]
    set col [measure::column $table 2]
    set final [lindex $times end]
    lassign [measure::settled_line $times $out1 $settled_start $final $tolerance] drift
    lappend changes [measure::step_change $times $out1 $col [expr {$step_time - 5e-9}] $final]
    if {$file eq $name} {
        set sample_time [expr {$step_time + $settle_time}]
        set error [expr {abs([measure::settled_error $times $out1 $sample_time $settled_start $final $tolerance])}]
        set full_gain [measure::step_gain $times $out1 $col [expr {$step_time - 5e-9}] $final]
        set full_drift $drift
    }
}
set gain [measure::two_step_gain {*}$changes]
puts "single_step_gain = [format %.4f $full_gain]"
puts "gain = [format %.4f $gain]"
puts "settle_error_mv = [format %.4f [expr {1e3 * $error}]]"
puts "settled_drift_uv_per_us = [format %.2f $full_drift]"
