source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# arguments: cds interval, sample-and-hold capacitance
lassign $argv interval sample_capacitance
set boltzmann 1.380649e-23
set electron_charge 1.602176634e-19
set kelvin [expr {$env(SIGNOFF_TEMP) + 273.15}]

# mid-band gain from the floating diffusion to the held output, and FD's capacitance seen by a
# current into it (the follower's bootstrapped Cgs included), both at the ac point's frequency
set gains [measure::read_table [file join $env(SIGNOFF_DIR) gain.txt]]
set frequency [lindex [measure::column $gains 0] 0]
set chain_gain [measure::point_gain $gains 1 5]
set out1_gain [measure::point_gain $gains 3 5]
if {$chain_gain < 1} {
    error "noise: chain gain $chain_gain is too low to refer noise to the follower gate"
}
set fd_capacitance [measure::capacitance_seen $frequency {*}[measure::complex_point $gains 5]]
set conversion_gain [expr {$electron_charge / $fd_capacitance}]
puts "chain_gain = [format %.3f $chain_gain]"
puts "out1_gain = [format %.3f $out1_gain]"
puts "fd_capacitance_ff = [format %.4f [expr {1e15 * $fd_capacitance}]]"
puts "conversion_gain_uv = [format %.3f [expr {1e6 * $conversion_gain}]]"

# noise at OUTR with SHR tracking, double-sampled over SHR to SHS
set table [measure::read_table [file join $env(SIGNOFF_DIR) noise.txt]]
set freqs [measure::column $table 0]
set tracking [expr {[measure::cds_noise $freqs [measure::named_column $table onoise_spectrum] $interval] / $chain_gain}]

# parts by block, named by the cell of each instance in the deck
foreach {- instance cell} [regexp -all -inline -line {^(X\w+) .* (\w+)$} [measure::read_text [file join $env(SIGNOFF_DIR) run.sp]]] {
    set cells([string tolower $instance]) $cell
}
dict for {block spectrum} [measure::block_spectra $table] {
    set name [expr {[info exists cells($block)] ? $cells($block) : $block}]
    puts "noise_${name}_uv = [format %.2f [expr {1e6 * [measure::cds_noise $freqs $spectrum $interval] / $chain_gain}]]"
}

# the held samples of SHR and SHS, added on top of the tracking noise, which already carries part
# of them, so the sum errs high. Stage 2's hold at PHI4 comes before both samples and cancels.
set samples [expr {sqrt(2 * $boltzmann * $kelvin / $sample_capacitance) / $chain_gain}]
puts "noise_tracking_uv = [format %.2f [expr {1e6 * $tracking}]]"
puts "noise_held_samples_uv = [format %.2f [expr {1e6 * $samples}]]"
set total [expr {hypot($tracking, $samples)}]
puts "read_noise_uv = [format %.2f [expr {1e6 * $total}]]"
puts "read_noise_electrons = [format %.3f [expr {$total / $conversion_gain}]]"
puts "output_noise_uv = [format %.1f [expr {1e6 * $total * $chain_gain}]]"
