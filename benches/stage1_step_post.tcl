source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# step.txt: time, out1, col; the column steps as PHI2 rises
lassign $argv name step_time settle_time
set table [measure::read_table [file join $env(SIGNOFF_DIR) $name]]
set times [measure::column $table 0]
set out1 [measure::column $table 1]
set col [measure::column $table 2]
set final [lindex $times end]

set gain [measure::step_gain $times $out1 $col [expr {$step_time - 5e-9}] $final]
set error [measure::settle_error $times $out1 [expr {$step_time + $settle_time}] $final]
puts "gain = [format %.4f $gain]"
puts "settle_error_mv = [format %.4f [expr {1e3 * $error}]]"
