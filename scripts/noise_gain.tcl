source [file join [file dirname [file normalize [info script]]] plots.tcl]

# usage: tclsh scripts/noise_gain.tcl TABLE GAIN FOLDER ?GAIN FOLDER ...?
if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    puts stderr "usage: tclsh scripts/noise_gain.tcl TABLE GAIN FOLDER ?GAIN FOLDER ...?"
    exit 2
}
if {[catch {plots::write_gain_table [lindex $argv 0] [lrange $argv 1 end]} message]} {
    puts stderr $message
    exit 1
}
puts $message
