package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts plots.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# series of a figure's panel by name
proc series {figure panel name} {
    foreach one [dict get [lindex [dict get $figure panels] $panel] series] {
        if {[plot::option $one name {}] eq $name} {
            return $one
        }
    }
    error "no series $name"
}

proc names {figure panel} {
    lmap one [dict get [lindex [dict get $figure panels] $panel] series] {plot::option $one name {}}
}

proc deck {folder} {
    set lines {
        {* run at tt} {.include /pdk/corners/tt.spice} {.temp 27} {.param vdd=1.8}
        {XA1 REF1 X1 OUT1 IB_OTA1 PHI1 VDD VSS ota_fc} {XSINK COL IB_COL PHI1 VDD VSS column_source}
    }
    write [file join $folder run.sp] [join $lines \n]\n
    write [file join $folder cells.spice] "* The cells of bench test\n* stage1, extracted by Magic\n* ota_fc, extracted by Magic\n* bias\n"
}

# out1 settles from 0.4 V to 1.2 V with a 0.2 us time constant after the step at 1.12 us
proc step_folder {folder command} {
    deck $folder
    set text " time v(out1) v(col)\n"
    for {set i 0} {$i <= 240} {incr i} {
        set t [expr {$i * 10e-9}]
        set out1 [expr {$t <= 1.12e-6 ? 0.4 : 1.2 - 0.8 * exp(-($t - 1.12e-6) / 0.2e-6)}]
        append text [format " %.6e %.9f %.4f\n" $t $out1 [expr {$t <= 1.12e-6 ? 0.5 : 0.45}]]
    }
    write [file join $folder step.txt] $text
    write [file join $folder post.log.cmd] $command
}

# two blocks of flat spectra at out1 behind a gain of 10, and a sub-part that must not count
proc noise_folder {folder ota sink} {
    deck $folder
    write [file join $folder post.log.cmd] "cd /x && bash -e -o pipefail -c 'tclsh benches/noise_post.tcl 1.5e-6 200e-15 0.5e-12'\n"
    write [file join $folder gain.txt] " frequency v(out1) v(out1)\n 1e5 6 -8\n"
    set text " frequency frequency inoise_spectrum onoise_spectrum onoise.m.xa1.x1.msky130_fd_pr__nfet_01v8\
        onoise.m.xa1.x1.msky130_fd_pr__nfet_01v8.id onoise.m.xsink.x1.msky130_fd_pr__nfet_01v8\
        onoise.m.xsink.x2.msky130_fd_pr__nfet_01v8 onoise.m.xtrim.x1.msky130_fd_pr__nfet_01v8\n"
    set total [expr {sqrt($ota ** 2 + 2 * $sink ** 2 + 1e-20)}]
    foreach f {10 100 1000 10000 100000 1000000} {
        append text " $f $f [expr {$total / 10}] $total $ota 1.0 $sink $sink 1e-10\n"
    }
    write [file join $folder noise.txt] $text
}

# run labels
test label {corner, conditions and the extracted blocks} -setup {
    set folder [makeDirectory plots_label]
    deck [file join $folder tt]
} -body {
    plots::run_label [file join $folder tt]
} -cleanup {
    removeDirectory plots_label
} -result {tt (tt, 1.8 V, 27 C); stage1, ota_fc extracted, other blocks schematic}

test label-schematic {a run with no extracted block says so} -setup {
    set folder [makeDirectory plots_schematic]
    deck [file join $folder tt]
    write [file join $folder tt cells.spice] "* The cells of bench test\n* bias\n"
} -body {
    plots::run_label [file join $folder tt]
} -cleanup {
    removeDirectory plots_schematic
} -result {tt (tt, 1.8 V, 27 C); every block from its schematic}

test label-garbled {cells that are no bench's list fail} -setup {
    set folder [makeDirectory plots_garbled_cells]
    deck [file join $folder tt]
    write [file join $folder tt cells.spice] ".subckt bias\n"
} -body {
    plots::run_label [file join $folder tt]
} -cleanup {
    removeDirectory plots_garbled_cells
} -returnCodes error -match glob -result {plots: *cells.spice is not a list of a bench's cells}

test label-no-corner {a deck without a corner fails} -setup {
    set folder [makeDirectory plots_no_corner]
    deck [file join $folder tt]
    write [file join $folder tt run.sp] "* run at tt\n.temp 27\n"
} -body {
    plots::run_label [file join $folder tt]
} -cleanup {
    removeDirectory plots_no_corner
} -returnCodes error -match glob -result {plots: *run.sp names no corner}

# stage 1 step
test step-error {the error at 1.2 us after the step, against the value at the end} -setup {
    set folder [makeDirectory plots_step]
    step_folder [file join $folder ss_cold] "cd /x && bash -e -o pipefail -c 'tclsh benches/stage1_step_post.tcl step.txt 1.12e-6 1.2e-6'\n"
} -body {
    set figure [plots::stage1_step [file join $folder ss_cold]]
    set point [lindex [dict get [lindex [dict get $figure panels] 1] series] end]
    list [near [dict get $point y] [expr {-800 * (exp(-6) - exp(-6.4))}] 1e-4] [near [dict get $point x] 2.32 1e-9]
} -cleanup {
    removeDirectory plots_step
} -result {1 1}

test step-half-table {a second table before the times is passed over} -setup {
    set folder [makeDirectory plots_step_half]
    step_folder [file join $folder ss_cold] "cd /x && bash -e -o pipefail -c 'tclsh benches/stage1_step_post.tcl step.txt step_half.txt 1.12e-6 1.2e-6'\n"
} -body {
    set figure [plots::stage1_step [file join $folder ss_cold]]
    near [dict get [lindex [dict get [lindex [dict get $figure panels] 1] series] end] y] -0.6538 1e-3
} -cleanup {
    removeDirectory plots_step_half
} -result 1

test step-no-times {a post command without the times fails} -setup {
    set folder [makeDirectory plots_step_garbled]
    step_folder [file join $folder ss_cold] "tclsh benches/stage1_step_post.tcl step.txt\n"
} -body {
    plots::stage1_step [file join $folder ss_cold]
} -cleanup {
    removeDirectory plots_step_garbled
} -returnCodes error -match glob -result {plots: *post.log.cmd gives no step and settling time}

# noise
test noise-referred {densities over the mid-band gain, parts in order of size} -setup {
    set folder [makeDirectory plots_noise]
    noise_folder [file join $folder tt_temp_27] 4e-7 2e-7
} -body {
    set figure [plots::noise [file join $folder tt_temp_27]]
    list [names $figure 0] [near [lindex [dict get [series $figure 0 total] y] 0] [expr {sqrt(16e-14 + 8e-14) / 10}] 1e-12] \
        [near [lindex [dict get [series $figure 0 {column_source (XSINK)}] y] 0] [expr {sqrt(8e-14) / 10}] 1e-12]
} -cleanup {
    removeDirectory plots_noise
} -result {{total {ota_fc (XA1)} {column_source (XSINK)}} 1 1}

test noise-order {the larger block leads in the other order too} -setup {
    set folder [makeDirectory plots_noise_order]
    noise_folder [file join $folder tt_temp_27] 1e-7 3e-7
} -body {
    names [plots::noise [file join $folder tt_temp_27]] 0
} -cleanup {
    removeDirectory plots_noise_order
} -result {total {column_source (XSINK)} {ota_fc (XA1)}}

test noise-no-devices {a spectrum with no device's part fails} -setup {
    set folder [makeDirectory plots_noise_total]
    noise_folder [file join $folder tt_temp_27] 1e-7 3e-7
    write [file join $folder tt_temp_27 noise.txt] " frequency onoise_spectrum\n 10 1e-7\n 100 1e-7\n"
} -body {
    plots::noise [file join $folder tt_temp_27]
} -cleanup {
    removeDirectory plots_noise_total
} -returnCodes error -match glob -result {measure: the noise table holds no device's noise}

# tables of the model's runs
test transfer-error {model minus transistors in millivolts} -body {
    lassign [plots::transfer [file join $cases plots_transfer.txt] test] transfer error
    set values [dict get [series $error 0 {model minus transistors}] y]
    list [lmap value $values {format %.2f $value}] [dict get [lindex [dict get $error panels] 0] yrange]
} -result {{0.50 1.00 -0.50 -2.00 0.50 1.00 -1.00 1.00} {-4 4}}

test transfer-garbled {a field that is no number fails} -body {
    plots::transfer [file join $cases plots_transfer_garbled.txt] test
} -returnCodes error -match glob -result {*line 3: not a number: n/a}

test transfer-empty {an empty table fails} -body {
    plots::transfer [file join $cases empty.txt] test
} -returnCodes error -match glob -result {*holds no data}

test transfer-columns {a table of other columns fails} -body {
    plots::transfer [file join $cases plots_histogram.txt] test
} -returnCodes error -match glob -result {*expected column_step_v transistor_v model_v}

test histogram-reads {the title counts the reads} -body {
    dict get [plots::histogram [file join $cases plots_histogram.txt] test] title
} -result {Model reads in electrons, 100000 within the bins}

test calibration-corners {sigma after calibration at each N and the spread before, from the samples} -setup {
    set folder [makeDirectory plots_trim]
    foreach corner {tt ss_cold ff_hot} {
        write [file join $folder ${corner}_sample_1 command.log] "column_offset_before_mv = 0.1\nadc_offset_n1_mv = 1.0\nadc_offset_n3_mv = 0.5\nadc_offset_n15_mv = 0.2\nadc_offset_n63_mv = 0.1\n"
        write [file join $folder ${corner}_sample_2 command.log] "column_offset_before_mv = 0.3\nadc_offset_n1_mv = -1.0\nadc_offset_n3_mv = -0.5\nadc_offset_n15_mv = -0.2\nadc_offset_n63_mv = -0.1\n"
    }
} -body {
    set figure [plots::calibration_n $folder test]
    list [lmap y [dict get [series $figure 0 {after, ss_cold}] y] {format %.4f $y}] \
        [lmap y [dict get [series $figure 0 {before, tt}] y] {format %.4f $y}]
} -cleanup {
    removeDirectory plots_trim
} -result {{1.4142 0.7071 0.2828 0.1414} {0.1414 0.1414}}

test calibration-one-sample {a corner with one sample fails} -setup {
    set folder [makeDirectory plots_trim_short]
    write [file join $folder tt_sample_1 command.log] "adc_offset_n1_mv = 1.0\n"
} -body {
    plots::calibration_n $folder test
} -cleanup {
    removeDirectory plots_trim_short
} -returnCodes error -match glob -result {*fewer than two trim samples at tt*}

test sample-sigma {sigma of a printed figure over sample runs} -setup {
    set folder [makeDirectory plots_samples]
    write [file join $folder tt_sample_1 command.log] "offset_before_mv = 2.0\ncolumn_offset_before_mv = 1.0\n"
    write [file join $folder tt_sample_2 command.log] "column_offset_before_mv = 3.0\n"
} -body {
    format %.5f [plots::sample_sigma [glob -directory $folder tt_sample_*] column_offset_before_mv]
} -cleanup {
    removeDirectory plots_samples
} -result 1.41421

test sample-sigma-missing {a run that does not print the figure fails} -setup {
    set folder [makeDirectory plots_samples_missing]
    write [file join $folder tt_sample_1 command.log] "column_offset_before_mv = 1.0\n"
    write [file join $folder tt_sample_2 command.log] "offset_before_mv = 3.0\n"
} -body {
    plots::sample_sigma [lsort [glob -directory $folder tt_sample_*]] column_offset_before_mv
} -cleanup {
    removeDirectory plots_samples_missing
} -returnCodes error -match glob -result {plots: *tt_sample_2/command.log prints no column_offset_before_mv}

# the script
test make-missing {missing inputs are named before anything is drawn} -setup {
    set folder [makeDirectory plots_missing]
} -body {
    plots::make $folder {noise histogram} [file join $folder doc]
} -cleanup {
    removeDirectory plots_missing
} -returnCodes error -match glob -result {plots: missing inputs:*noise needs *noise.txt*histogram needs *histogram.txt*name the plots to make*}

test make-unknown {an unknown plot fails} -setup {
    set folder [makeDirectory plots_unknown]
} -body {
    plots::make $folder {spectrum} [file join $folder doc]
} -cleanup {
    removeDirectory plots_unknown
} -returnCodes error -result {plots: no plot named spectrum (plots: stage1_step noise transfer histogram calibration_n)}

test make-step {the step plot is written from a run folder} -setup {
    set folder [makeDirectory plots_make]
    step_folder [file join $folder spec stage1_step ss_cold] "tclsh benches/stage1_step_post.tcl step.txt 1.12e-6 1.2e-6\n"
} -body {
    plots::make $folder stage1_step [file join $folder doc]
    file size [file join $folder doc stage1_step_ss_cold.png]
} -cleanup {
    removeDirectory plots_make
} -match regexp -output {stage1_step_ss_cold.png\n} -result {^[1-9][0-9]+$}

cleanupTests
