source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)

# deck times, 1.5 us into the read cycle
set hold_time 0.6e-6
set end_time 2.4e-6

# trials.txt: level, held INP minus INM, CMP at 3.8 us
set trip [measure::search_trip [file join $folder trials.txt] $vdd 20e-6]
puts "offset_mv = [format %.5f [expr {-1e3 * $trip}]]"

# kick.txt: time, OUTR, OUTS, comparator supply current, from one trial
set table [measure::read_table [file join $folder kick.txt]]
set times [measure::column $table 0]
set kick [measure::largest_change $times [measure::column $table 1] $hold_time $end_time]
set supply [measure::average $times [measure::column $table 3] [lindex $times 0] $end_time]
puts "input_kick_uv = [format %.3f [expr {1e6 * $kick}]]"
puts "supply_ua = [format %.3f [expr {-1e6 * $supply}]]"
