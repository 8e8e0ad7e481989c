source [file join [file dirname [file normalize [info script]]] .. scripts logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/sar_bench"}]]
file mkdir $work

exec iverilog -g2012 -o $work/sar_bench.vvp -s sar_bench $root/rtl/cal_sar.sv \
    $root/model/channel_model.sv $root/benches/cal_harness.sv $root/benches/sar_bench.sv 2>@1
set text [exec vvp -n $work/sar_bench.vvp +model=$root/tests/cases/sar_model.txt 2>@1]
set handle [open $work/sar_bench.log w]
puts $handle $text
close $handle

set failures [logic::number $text failures]
set unknown [logic::number $text unknown_outputs]
foreach line [split $text \n] {
    if {[regexp {^(failed:|tolerance_codes|worst_error_codes)} $line]} {
        puts $line
    }
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
