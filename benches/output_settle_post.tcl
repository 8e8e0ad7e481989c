source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# arguments: table, start of the full-scale read, end of SHS in it, settling window in the read, tolerance
# SHS keeps tracking through the window, so OUTS there lies on the line that the held sample would
# have reached, and its distance from that line at the end of SHS is what the read loses
lassign $argv name read_start shs_end window_start window_end tolerance
set table [measure::read_table [file join $env(SIGNOFF_DIR) $name]]
set times [measure::column $table 0]
set sample_time [expr {$read_start + $shs_end}]
set t0 [expr {$read_start + $window_start}]
set t1 [expr {$read_start + $window_end}]

# column drop from the end of SHR to the end of SHS
set col [measure::named_column $table v(col)]
set drop [expr {[measure::sample $times $col [expr {$read_start + 2.0e-6}]] - [measure::sample $times $col $sample_time]}]
puts "full_scale_col_drop_mv = [format %.3f [expr {1e3 * $drop}]]"

# each node against its settled line at the end of SHS
foreach {key node} {output v(outs) buf v(xdut.buf) out2 v(xdut.out2) out1 v(xdut.out1)} {
    set values [measure::named_column $table $node]
    set error [measure::settled_error $times $values $sample_time $t0 $t1 $tolerance]
    puts "${key}_settle_signed_mv = [format %.4f [expr {1e3 * $error}]]"
    puts "${key}_settle_error_mv = [format %.4f [expr {1e3 * abs($error)}]]"
}
