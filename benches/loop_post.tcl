source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# each argument is a loop-gain table: frequency, real, imaginary
set margins {}
foreach name $argv {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) $name]]
    set margin [measure::phase_margin [measure::column $table 0] \
        [measure::column $table 1] [measure::column $table 2]]
    puts "phase_margin_[file rootname $name]_deg = [format %.2f $margin]"
    lappend margins $margin
}
puts "phase_margin_deg = [format %.2f [measure::lowest $margins]]"
