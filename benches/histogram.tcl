source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

set folder $env(SIGNOFF_DIR)
set code 16
set reads 100000
set mean_electrons 2.0
set fd_per_electron 77e-6
set seed 1

lassign [blocks::make_parameters $folder] parameters figures parameter_file
set follower_gain [dict get $figures follower_gain]
set read_noise [dict get $figures read_noise]

# output per electron, by the model's own gain from the follower gate
set electron_output [expr {$fd_per_electron * [dict get $figures gate_gain]}]

# dark reads first, then the same number lit by Poisson arrivals
expr {srand($seed)}
set schedule {}
for {set i 0} {$i < $reads} {incr i} {
    lappend schedule [list 0.0 $code]
}
for {set i 0} {$i < $reads} {incr i} {
    set electrons [model::poisson $mean_electrons]
    lappend schedule [list [expr {$electrons * $fd_per_electron * $follower_gain}] $code]
}
lassign [blocks::model_reads $folder $parameter_file $schedule] outputs

set dark_level [lindex [model::statistics [lrange $outputs 0 [expr {$reads - 1}]]] 0]
set raw {}
set counted {}
foreach output [lrange $outputs $reads end] {
    lappend raw [expr {$output / $electron_output}]
    lappend counted [expr {($output - $dark_level) / $electron_output}]
}

# against Poisson plus Gaussian
set noise_electrons [expr {$read_noise / $fd_per_electron}]
set predicted_variance [expr {$mean_electrons + $noise_electrons ** 2}]
lassign [model::statistics $counted] mean variance
lassign [model::statistics $raw] raw_mean raw_variance
puts "electron_output_uv = [format %.3f [expr {1e6 * $electron_output}]]"
puts "dark_level_mv = [format %.4f [expr {1e3 * $dark_level}]]"
puts "noise_electrons = [format %.4f $noise_electrons]"
puts "mean_electrons = [format %.4f $mean]"
puts "variance_electrons = [format %.4f $variance]"
puts "predicted_variance_electrons = [format %.4f $predicted_variance]"
puts "raw_mean_electrons = [format %.4f $raw_mean]"
puts "raw_variance_electrons = [format %.4f $raw_variance]"
puts "raw_mean_error_pct = [format %.3f [expr {100 * abs($raw_mean - $mean_electrons) / $mean_electrons}]]"
puts "mean_error_pct = [format %.3f [expr {100 * abs($mean - $mean_electrons) / $mean_electrons}]]"
puts "variance_error_pct = [format %.3f [expr {100 * abs($variance - $predicted_variance) / $predicted_variance}]]"

# histogram in electrons and its prediction, for the datasheet's plot
set low -4.0
set width 0.25
set bins 64
set counts [model::histogram $counted $low $width $bins]
set expected [model::prediction $mean_electrons $noise_electrons $low $width $bins $reads]
set handle [open [file join $folder histogram.txt] w]
puts $handle "electrons count predicted"
for {set bin 0} {$bin < $bins} {incr bin} {
    puts $handle [format "%.3f %d %.2f" [expr {$low + ($bin + 0.5) * $width}] [lindex $counts $bin] [lindex $expected $bin]]
}
close $handle
