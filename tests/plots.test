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

# out1 settles from 0.4 V to 1.2 V with a 0.2 us time constant after the step at 1.12 us,
# on a drift given in V/s, to 8 us
proc step_folder {folder command {drift 0.0}} {
    deck $folder
    set text " time v(out1) v(col)\n"
    for {set i 0} {$i <= 800} {incr i} {
        set t [expr {$i * 10e-9}]
        set out1 [expr {($t <= 1.12e-6 ? 0.4 : 1.2 - 0.8 * exp(-($t - 1.12e-6) / 0.2e-6)) + $drift * $t}]
        append text [format " %.6e %.9f %.4f\n" $t $out1 [expr {$t <= 1.12e-6 ? 0.5 : 0.45}]]
    }
    write [file join $folder step.txt] $text
    write [file join $folder post.log.cmd] $command
}

# two blocks of flat spectra at OUTR behind a gain of 10 from FD, and a sub-part that must not count
proc noise_folder {folder ota sink} {
    deck $folder
    write [file join $folder post.log.cmd] "cd /x && bash -e -o pipefail -c 'tclsh benches/noise_post.tcl 1.5e-6 200e-15 0.5e-12'\n"
    write [file join $folder gain.txt] " frequency v(outr) v(outr) v(out1) v(out1) v(fd) v(fd)\n 1e5 12 -16 12 -16 0 2\n"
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
set step_command "cd /x && bash -e -o pipefail -c 'tclsh benches/stage1_step_post.tcl step.txt step_half.txt 1.12e-6 1.2e-6 5e-6 5e-6'\n"

proc step_error {figure} {
    set point [lindex [dict get [lindex [dict get $figure panels] 1] series] end]
    list [dict get $point x] [dict get $point y]
}

test step-error {the error 1.2 us after the step, against the line that out1 settles on} -setup {
    set folder [makeDirectory plots_step]
    step_folder [file join $folder ss_cold] $step_command
} -body {
    lassign [step_error [plots::stage1_step [file join $folder ss_cold]]] x y
    list [near $y [expr {-800 * exp(-6)}] 1e-4] [near $x 2.32 1e-9]
} -cleanup {
    removeDirectory plots_step
} -result {1 1}

test step-drift {a drift of either sign lies on the line and leaves the same error} -setup {
    set folder [makeDirectory plots_step_drift]
    step_folder [file join $folder falling] $step_command -80.0
    step_folder [file join $folder rising] $step_command 80.0
} -body {
    list [near [lindex [step_error [plots::stage1_step [file join $folder falling]]] 1] [expr {-800 * exp(-6)}] 1e-4] \
        [near [lindex [step_error [plots::stage1_step [file join $folder rising]]] 1] [expr {-800 * exp(-6)}] 1e-4]
} -cleanup {
    removeDirectory plots_step_drift
} -result {1 1}

test step-not-settled {a record still moving in the settled window fails} -setup {
    set folder [makeDirectory plots_step_moving]
    step_folder [file join $folder ss_cold] "tclsh benches/stage1_step_post.tcl step.txt step_half.txt 1.12e-6 1.2e-6 2e-6 5e-6\n"
} -body {
    plots::stage1_step [file join $folder ss_cold]
} -cleanup {
    removeDirectory plots_step_moving
} -returnCodes error -match glob -result {measure: the record is not settled from 2e-6 to * uV off its line)}

test step-no-window {a post command without the settled window fails} -setup {
    set folder [makeDirectory plots_step_garbled]
    step_folder [file join $folder ss_cold] "tclsh benches/stage1_step_post.tcl step.txt step_half.txt 1.12e-6 1.2e-6\n"
} -body {
    plots::stage1_step [file join $folder ss_cold]
} -cleanup {
    removeDirectory plots_step_garbled
} -returnCodes error -match glob -result {plots: *post.log.cmd gives no step and settling time and settled window}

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

# noise by block
proc parts_folder {folder temperature figures} {
    deck $folder
    write [file join $folder run.sp] "* run at tt\n.include /pdk/corners/tt.spice\n.temp $temperature\n.param vdd=1.8\n"
    set text ""
    foreach {name value} $figures {
        append text "$name = $value\n"
    }
    write [file join $folder post.log] $text
}

# parts of 3, 4 and 12 uV add in power to 13 uV
set parts_27 {chain_gain 10.983 noise_ota_fc_uv 12.00 noise_bias_uv 3.00 noise_tracking_uv 12.37 noise_held_samples_uv 4.00 read_noise_uv 13.00}
set parts_85 {chain_gain 10.813 noise_ota_fc_uv 4.00 noise_bias_uv 12.00 noise_tracking_uv 12.65 noise_held_samples_uv 3.00 read_noise_uv 13.00}

proc bars {figure} {
    set panel [lindex [dict get $figure panels] 0]
    list [dict get $panel xnames] {*}[lmap one [dict get $panel series] {list [dict get $one name] [dict get $one y]}]
}

test parts-bars {the total, then each part in order of size, one bar a run} -setup {
    set folder [makeDirectory plots_parts]
    parts_folder [file join $folder tt_temp_27] 27 $parts_27
    parts_folder [file join $folder tt_temp_85] 85 $parts_85
} -body {
    bars [plots::noise_parts [list [file join $folder tt_temp_27] [file join $folder tt_temp_85]]]
} -cleanup {
    removeDirectory plots_parts
} -result {{total ota_fc {held samples} bias} {{27 C} {13.00 12.00 4.00 3.00}} {{85 C} {13.00 4.00 3.00 12.00}}}

test parts-order {the first run sets the order, in the other order too} -setup {
    set folder [makeDirectory plots_parts_order]
    parts_folder [file join $folder tt_temp_27] 27 $parts_27
    parts_folder [file join $folder tt_temp_85] 85 $parts_85
} -body {
    bars [plots::noise_parts [list [file join $folder tt_temp_85] [file join $folder tt_temp_27]]]
} -cleanup {
    removeDirectory plots_parts_order
} -result {{total bias ota_fc {held samples}} {{85 C} {13.00 12.00 4.00 3.00}} {{27 C} {13.00 3.00 12.00 4.00}}}

test parts-sum {parts that do not add up to the total in power fail} -setup {
    set folder [makeDirectory plots_parts_sum]
    parts_folder [file join $folder tt_temp_27] 27 [dict replace $parts_27 read_noise_uv 26.00]
} -body {
    plots::noise_parts [list [file join $folder tt_temp_27]]
} -cleanup {
    removeDirectory plots_parts_sum
} -returnCodes error -match glob -result {plots: the parts in *post.log add to 13.00 uV in power, not to its read noise of 26.00 uV}

test parts-different {runs that print different parts fail} -setup {
    set folder [makeDirectory plots_parts_different]
    parts_folder [file join $folder tt_temp_27] 27 $parts_27
    parts_folder [file join $folder tt_temp_85] 85 {noise_ota_fc_uv 12.00 noise_pixel_uv 3.00 noise_held_samples_uv 4.00 read_noise_uv 13.00}
} -body {
    plots::noise_parts [list [file join $folder tt_temp_27] [file join $folder tt_temp_85]]
} -cleanup {
    removeDirectory plots_parts_different
} -returnCodes error -match glob -result {plots: *tt_temp_85/post.log prints the parts held_samples ota_fc pixel, not bias held_samples ota_fc}

test parts-no-total {a log without read_noise_uv fails} -setup {
    set folder [makeDirectory plots_parts_total]
    parts_folder [file join $folder tt_temp_27] 27 [dict remove $parts_27 read_noise_uv]
} -body {
    plots::noise_parts [list [file join $folder tt_temp_27]]
} -cleanup {
    removeDirectory plots_parts_total
} -returnCodes error -match glob -result {plots: *post.log prints no read_noise_uv}

test parts-garbled {a line that is no figure fails} -setup {
    set folder [makeDirectory plots_parts_garbled]
    parts_folder [file join $folder tt_temp_27] 27 $parts_27
    write [file join $folder tt_temp_27 post.log] "read_noise_uv = 13.00\nnoise_ota_fc_uv = n/a\n"
} -body {
    plots::noise_parts [list [file join $folder tt_temp_27]]
} -cleanup {
    removeDirectory plots_parts_garbled
} -returnCodes error -match glob -result {plots: *post.log: not a figure: noise_ota_fc_uv = n/a}

test parts-missing {a run without its log fails} -setup {
    set folder [makeDirectory plots_parts_missing]
    deck [file join $folder tt_temp_27]
} -body {
    plots::noise_parts [list [file join $folder tt_temp_27]]
} -cleanup {
    removeDirectory plots_parts_missing
} -returnCodes error -match glob -result {measure: cannot read *post.log}

# read noise against stage 1's gain
proc gain_folder {folder units {temperature 27} {extracted 0}} {
    parts_folder $folder $temperature [list read_noise_uv [expr {1600.0 / $units}] chain_gain [expr {0.7 * $units}] out1_gain [expr {0.85 * $units}]]
    set text "* The cells of bench noise\n[expr {$extracted ? "* stage1, extracted by Magic\n" : ""}]* bias\n"
    append text ".subckt stage1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS\n"
    for {set unit 1} {$unit <= $units} {incr unit} {
        append text "XC1_$unit X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9\n"
    }
    append text "XC2 X1 OUT1 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9\n.ends\n.subckt bias IBIAS VSS\nXC9 X1 COL sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9\n.ends\n"
    write [file join $folder cells.spice] $text
}

test gain-table {rows of the gain table in order of gain} -setup {
    set folder [makeDirectory plots_gain]
    foreach units {16 2 8} {
        gain_folder [file join $folder c1_$units] $units
    }
} -body {
    set path [plots::write_gain_table [file join $folder noise_gain.txt] \
        [list 16 [file join $folder c1_16] 2 [file join $folder c1_2] 8 [file join $folder c1_8]]]
    lassign [plots::read_columns $path {gain read_noise_uv chain_gain out1_gain}] gains noises
    list $gains $noises
} -cleanup {
    removeDirectory plots_gain
} -result {{2 8 16} {800.0 200.0 100.0}}

test gain-units {a run whose stage1 holds another count of units fails} -setup {
    set folder [makeDirectory plots_gain_units]
    gain_folder [file join $folder c1_4] 8
} -body {
    plots::gain_row 4 [file join $folder c1_4]
} -cleanup {
    removeDirectory plots_gain_units
} -returnCodes error -match glob -result {plots: stage1 in *c1_4 holds 8 units of C1, not 4}

test gain-extracted {a run with an extracted block fails} -setup {
    set folder [makeDirectory plots_gain_extracted]
    gain_folder [file join $folder c1_16] 16 27 1
} -body {
    plots::gain_row 16 [file join $folder c1_16]
} -cleanup {
    removeDirectory plots_gain_extracted
} -returnCodes error -match glob -result {plots: *c1_16 holds extracted blocks; every gain must run from the schematics}

test gain-hot {a run at 85 C fails} -setup {
    set folder [makeDirectory plots_gain_hot]
    gain_folder [file join $folder c1_16] 16 85
} -body {
    plots::gain_row 16 [file join $folder c1_16]
} -cleanup {
    removeDirectory plots_gain_hot
} -returnCodes error -match glob -result {plots: *c1_16 ran at tt and 85 C, not at tt and 27 C}

test gain-plot {the curve, the paper's single stage and its figure at a gain of 16} -setup {
    set path [makeFile " gain read_noise_uv chain_gain out1_gain\n 2 529.68 1.382 1.695\n 16 102.47 10.999 13.492\n" gain.txt]
} -body {
    set figure [plots::noise_gain $path]
    lmap one [dict get [lindex [dict get $figure panels] 0] series] {list [dict get $one x] [dict get $one y]}
} -result {{{2 16} {529.68 102.47}} {{1 32} {250.0 250.0}} {16 34.2}}

test gain-one-row {a table of one gain fails} -setup {
    set path [makeFile " gain read_noise_uv chain_gain out1_gain\n 16 102.47 10.999 13.492\n" gain.txt]
} -body {
    plots::noise_gain $path
} -returnCodes error -match glob -result {plots: *gain.txt needs two gains or more, each once}

test gain-repeated {a gain given twice fails} -setup {
    set path [makeFile " gain read_noise_uv chain_gain out1_gain\n 16 102.47 10.999 13.492\n 16 99.0 10.999 13.492\n" gain.txt]
} -body {
    plots::noise_gain $path
} -returnCodes error -match glob -result {plots: *gain.txt needs two gains or more, each once}

test gain-garbled {a field that is no number fails} -setup {
    set path [makeFile " gain read_noise_uv chain_gain out1_gain\n 2 529.68 1.382 1.695\n 16 n/a 10.999 13.492\n" gain.txt]
} -body {
    plots::noise_gain $path
} -returnCodes error -match glob -result {*line 3: not a number: n/a}

test gain-columns {a table of other columns fails} -setup {
    set path [makeFile " gain read_noise_uv\n 2 529.68\n 16 102.47\n" gain.txt]
} -body {
    plots::noise_gain $path
} -returnCodes error -match glob -result {*expected gain read_noise_uv chain_gain out1_gain}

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

test make-gain-missing {a missing gain table names the target that writes it} -setup {
    set folder [makeDirectory plots_gain_missing]
    set saved $plots::gain_table
    set plots::gain_table [file join $folder noise_gain.txt]
} -body {
    plots::make $folder noise_gain [file join $folder doc]
} -cleanup {
    set plots::gain_table $saved
    removeDirectory plots_gain_missing
} -returnCodes error -match glob -result {plots: missing inputs:*noise_gain needs *noise_gain.txt (make noise-gain)*}

test make-unknown {an unknown plot fails} -setup {
    set folder [makeDirectory plots_unknown]
} -body {
    plots::make $folder {spectrum} [file join $folder doc]
} -cleanup {
    removeDirectory plots_unknown
} -returnCodes error -result {plots: no plot named spectrum (plots: stage1_step noise transfer histogram calibration_n noise_parts noise_gain)}

test make-step {the step plot is written from a run folder} -setup {
    set folder [makeDirectory plots_make]
    step_folder [file join $folder spec stage1_step ss_cold] $step_command
} -body {
    plots::make $folder stage1_step [file join $folder doc]
    file size [file join $folder doc stage1_step_ss_cold.png]
} -cleanup {
    removeDirectory plots_make
} -match regexp -output {stage1_step_ss_cold.png\n} -result {^[1-9][0-9]+$}

cleanupTests
