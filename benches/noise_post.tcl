source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# arguments: cds interval, stage-2 hold capacitance, sample-and-hold capacitance
lassign $argv interval hold_capacitance sample_capacitance
set boltzmann 1.380649e-23
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

# mid-band gains from the follower gate to out1 and to the buffer output
set gains [measure::read_table [file join $env(SIGNOFF_DIR) gain.txt]]
set chain_gain [expr {hypot([lindex [measure::column $gains 1] 0], [lindex [measure::column $gains 2] 0])}]
set buffer_gain [expr {hypot([lindex [measure::column $gains 3] 0], [lindex [measure::column $gains 4] 0]) / $chain_gain}]
if {$chain_gain < 1} {
    error "noise: chain gain $chain_gain is too low to refer noise to the follower gate"
}
puts "chain_gain = [format %.3f $chain_gain]"

# continuous-time noise at out1, double-sampled
set table [measure::read_table [file join $env(SIGNOFF_DIR) noise.txt]]
set names [dict get $table names]
set freqs [measure::column $table 0]
set spectrum [measure::named_column $table onoise_spectrum]
set stage1 [expr {[measure::cds_noise $freqs $spectrum $interval] / $chain_gain}]

# parts by block, from each device's own spectrum
set position 0
foreach name $names {
    if {[regexp {^onoise[._]([a-z])\.x([a-z0-9]+)\.(.*\.)?([^.]+)$} $name -> kind block path last]} {
        set whole [expr {$kind eq "m" ? [string match m* $last] : ![regexp {_(1overf|thermal)$} $last]}]
        if {$whole} {
            set part [expr {[measure::cds_noise $freqs [measure::column $table $position] $interval] / $chain_gain}]
            if {![info exists power($block)]} {
                set power($block) 0.0
            }
            set power($block) [expr {$power($block) + $part ** 2}]
        }
    }
    incr position
}
foreach block [lsort [array names power]] {
    puts "noise_x${block}_uv = [format %.2f [expr {1e6 * sqrt($power($block))}]]"
}

# sampled terms: stage 2's hold at phi4, then shr and shs
set hold [expr {sqrt($boltzmann * $kelvin / $hold_capacitance) / $chain_gain}]
set samples [expr {sqrt(2 * $boltzmann * $kelvin / $sample_capacitance) / ($chain_gain * $buffer_gain)}]
puts "noise_first_stage_uv = [format %.2f [expr {1e6 * $stage1}]]"
puts "noise_stage2_hold_uv = [format %.2f [expr {1e6 * $hold}]]"
puts "noise_sample_hold_uv = [format %.2f [expr {1e6 * $samples}]]"
set total [expr {sqrt($stage1 ** 2 + $hold ** 2 + $samples ** 2)}]
puts "read_noise_uv = [format %.2f [expr {1e6 * $total}]]"
puts "output_noise_uv = [format %.1f [expr {1e6 * $total * $chain_gain * $buffer_gain}]]"
