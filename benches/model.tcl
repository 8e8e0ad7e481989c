source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

set folder $env(SIGNOFF_DIR)
set code 16

# light ramp, dark up to about 0.75 V of OUTR minus OUTS, one read each
set electrons {0 130 260 390 520 650 780 910}

lassign [blocks::make_parameters $folder] parameters figures parameter_file

# incremental gain of the buffer with its sample-and-holds at half and at full scale
lassign [model::table $parameters buffer] buffer_in buffer_out
foreach {name low high} {half 0.35 0.45 full 0.75 0.85} {
    set gain [expr {([model::interpolate $buffer_in $buffer_out $high] - [model::interpolate $buffer_in $buffer_out $low]) / ($high - $low)}]
    puts "buffer_gain_$name = [format %.5f $gain]"
}

# transistor reference: the channel with its pixel, code lines forced to one code, no search
set current ""
set read 0
foreach count $electrons {
    set start [expr {$read * 5.0 + 2.1}]
    set level [format %.6e [expr {$count * $blocks::qe / 22e-9}]]
    append current [format "+ %.3fu 0 %.3fu %s %.3fu %s %.3fu 0\n" $start [expr {$start + 0.002}] $level \
        [expr {$start + 0.022}] $level [expr {$start + 0.024}]]
    incr read
}
set text [blocks::preamble "transistor channel over a light ramp" {RSTB PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM AZ LATCH}]
append text "
.include [file join $blocks::root cells channel.sp]
.param [join [lmap bit {0 1 2 3 4} {format c%d=%d $bit [expr {($code >> $bit) & 1}]}]]

XPIX FD COL RSTB SEL VRST VDD VSS pixel
CPD FD 0 0.72f ; the array's photodiode junction, as in the channel testbench
IPD FD 0 PWL(0 0
${current})
VSEL SEL 0 {vdd}
CCOL COL 0 1p ; column line and the other pixels on it, an estimate

XDUT COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM AZ LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS channel
[blocks::code_lines]
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.q_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(outr) v(outs) v(col)
tran 2n [expr {5 * [llength $electrons]}]u 0 10n
wrdata ramp_transistor.txt v(outr) v(outs) v(col)
.endc
.end
"
blocks::simulate $folder ramp_transistor $text

set traces [blocks::traces [file join $folder ramp_transistor.txt] {outr outs col}]
set steps {}
set transistor {}
for {set read 0} {$read < [llength $electrons]} {incr read} {
    set t0 [expr {$read * $blocks::period}]
    lappend steps [expr {[blocks::at $traces col [expr {$t0 + $blocks::reset_time}]]
        - [blocks::at $traces col [expr {$t0 + $blocks::signal_time}]]}]
    set t [expr {$t0 + $blocks::held_time}]
    lappend transistor [expr {[blocks::at $traces outr $t] - [blocks::at $traces outs $t]}]
}

# the model reads the light alone, each column step less that of the dark read, and adds its own dark level
set reads {}
foreach step $steps {
    lappend reads [list [expr {$step - [lindex $steps 0]}] $code]
}
lassign [blocks::model_reads $folder $parameter_file $reads +noiseless] modelled

set handle [open [file join $folder ramp.txt] w]
puts $handle "column_step_v transistor_v model_v"
foreach step $steps a $transistor b $modelled {
    puts $handle [format "%.6e %.6e %.6e" $step $a $b]
}
close $handle

set read 0
foreach step $steps a $transistor b $modelled {
    puts "read${read}_error_mv = [format %.4f [expr {1e3 * ($b - $a)}]]"
    incr read
}
puts "dark_output_mv = [format %.4f [expr {1e3 * [lindex $transistor 0]}]]"
puts "full_scale_output_v = [format %.4f [lindex $transistor end]]"
set nonlinearity [measure::endpoint_nonlinearity $steps $transistor]
puts "ramp_nonlinearity_mv = [format %.4f [expr {1e3 * $nonlinearity * abs([lindex $transistor end] - [lindex $transistor 0])}]]"
puts "ramp_error_mv = [format %.4f [expr {1e3 * [model::largest_difference $transistor $modelled]}]]"
