source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] plot.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # inputs of each plot, under the folder's spec/
    variable inputs {
        stage1_step {stage1_step/ss_cold/step.txt stage1_step/ss_cold/post.log.cmd
            stage1_step/ss_cold/run.sp stage1_step/ss_cold/cells.spice}
        noise {noise/tt_temp_27/noise.txt noise/tt_temp_27/gain.txt noise/tt_temp_27/post.log.cmd
            noise/tt_temp_27/run.sp noise/tt_temp_27/cells.spice}
        transfer {model/tt/ramp.txt model/tt/header.spice model/tt/cells.spice}
        histogram {histogram/tt/histogram.txt histogram/tt/header.spice histogram/tt/cells.spice}
        calibration_n {trim/tt_sample_1/command.log trim/ss_cold_sample_1/command.log
            trim/ff_hot_sample_1/command.log}
    }
    variable order {stage1_step noise transfer histogram calibration_n}
}

# a table whose header must name exactly these columns; returns one list a column
proc plots::read_columns {path names} {
    set table [measure::read_table $path]
    if {[dict get $table names] ne $names} {
        error "plots: $path has columns [dict get $table names], expected $names"
    }
    set columns {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        lappend columns [measure::column $table $index]
    }
    return $columns
}

# corner and netlists of a run folder, from its deck or header and its cells
proc plots::run_label {folder} {
    set deck [file join $folder run.sp]
    if {![file exists $deck]} {
        set deck [file join $folder header.spice]
    }
    set text [measure::read_text $deck]
    if {[regexp {corners/(\w+)\.spice} $text -> process]
        && [regexp {\n\.temp (\S+)} $text -> temperature]
        && [regexp {\n\.param vdd=(\S+)} $text -> supply]} {
        set conditions "$process, $supply V, $temperature C"
    } else {
        error "plots: $deck names no corner"
    }

    set cells [measure::read_text [file join $folder cells.spice]]
    if {![regexp {^\* The cells of bench} $cells]} {
        error "plots: [file join $folder cells.spice] is not a list of a bench's cells"
    }
    set extracted [lmap {- cell} [regexp -all -inline -line {^\* (\w+), extracted} $cells] {set cell}]
    if {[llength $extracted] == 0} {
        set netlists "every block from its schematic"
    } else {
        set netlists "[join $extracted {, }] extracted, other blocks schematic"
    }
    return "[file tail $folder] ($conditions); $netlists"
}

proc plots::stage1_step {folder} {
    # the post's first argument is the full step's table, its last four the step and settling times
    # and the start and tolerance of the window that the settled line is fitted over
    set command [measure::read_text [file join $folder post.log.cmd]]
    set words {}
    if {[regexp {stage1_step_post\.tcl([^'"\n]*)} $command -> arguments]} {
        set words [regexp -all -inline {\S+} $arguments]
    }
    set numbers [lrange $words end-3 end]
    set valid [expr {[llength $words] >= 5}]
    foreach number $numbers {
        if {![string is double -strict $number]} {
            set valid 0
        }
    }
    if {!$valid} {
        error "plots: [file join $folder post.log.cmd] gives no step and settling time and settled window"
    }
    lassign $numbers step_time settle_time settled_start tolerance
    set name [lindex $words 0]
    set table [measure::read_table [file join $folder $name]]
    set times [measure::named_column $table time]
    set out1 [measure::named_column $table v(out1)]
    lassign [measure::settled_line $times $out1 $settled_start [lindex $times end] $tolerance] slope intercept
    set sample_time [expr {$step_time + $settle_time}]
    set error_mv [expr {1e3 * ([measure::sample $times $out1 $sample_time] - $intercept - $slope * $sample_time)}]
    set band 1

    set start [expr {floor(10e6 * $step_time - 2) / 10e6}]
    set microseconds {}
    set volts {}
    set millivolts {}
    foreach t $times v $out1 {
        if {$t >= $start} {
            lappend microseconds [expr {1e6 * $t}]
            lappend volts $v
            lappend millivolts [expr {1e3 * ($v - $intercept - $slope * $t)}]
        }
    }
    set xrange [list [lindex $microseconds 0] [lindex $microseconds end]]
    set step_us [expr {1e6 * $step_time}]
    set sample_us [expr {1e6 * $sample_time}]
    lassign [plot::range $volts 0] low high

    set whole [dict create ylabel "out1 (V)" xrange $xrange yrange [list $low $high] legend {bottom right} series [list \
        [dict create name out1 x $microseconds y $volts] \
        [dict create name "PHI2 rises" x [list $step_us $step_us] y [list $low $high] style dash color #555555] \
        [dict create name "sampled, [format %.2f $sample_us] us" x [list $sample_us $sample_us] y [list $low $high] style dash color #c0392b]]]
    set detail [dict create ylabel "out1 minus the line it settles on (mV)" xlabel "time (us)" \
        xrange $xrange yrange {-5 5} legend {top left} series [list \
        [dict create name "out1" x $microseconds y $millivolts] \
        [dict create name "settled line ±$band mV" x $xrange y [list $band $band] style dash color #2e8b57] \
        [dict create x $xrange y [list -$band -$band] style dash color #2e8b57] \
        [dict create name "[format %.2f $error_mv] mV at [format %.2f $sample_us] us" \
            x [list $sample_us] y [list $error_mv] style points color #c0392b]]]
    return [dict create height 480 \
        title "Stage 1 output step, sampled [format %.1f [expr {1e6 * $settle_time}]] us after PHI2" \
        caption "[run_label $folder]; line fitted from [format %.1f [expr {1e6 * $settled_start}]] us to the end" \
        panels [list $whole $detail]]
}

# input-referred density: out1 noise over the mid-band gain that the
# read-noise figure uses, in total and by block
proc plots::noise {folder {highest 1e8} {parts 5}} {
    set command [measure::read_text [file join $folder post.log.cmd]]
    if {![regexp {noise_post\.tcl\s+([-+.0-9eE]+)} $command -> interval]} {
        error "plots: [file join $folder post.log.cmd] gives no double-sampling interval"
    }
    set gains [measure::read_table [file join $folder gain.txt]]
    set gain [expr {hypot([lindex [measure::column $gains 1] 0], [lindex [measure::column $gains 2] 0])}]
    if {$gain < 1} {
        error "plots: chain gain $gain is too low to refer noise to the follower gate"
    }

    # blocks by instance, their cell named in the deck
    foreach {- instance cell} [regexp -all -inline -line {^(X\w+) .* (\w+)$} [measure::read_text [file join $folder run.sp]]] {
        set cells([string tolower $instance]) $cell
    }

    set table [measure::read_table [file join $folder noise.txt]]
    set freqs [measure::column $table 0]
    set total [measure::named_column $table onoise_spectrum]
    set spectra [measure::block_spectra $table]

    # blocks ranked by their share of the double-sampled noise
    set ranking {}
    dict for {block spectrum} $spectra {
        lappend ranking [list $block [measure::cds_noise $freqs $spectrum $interval]]
    }
    set ranking [lrange [lsort -real -decreasing -index 1 $ranking] 0 [expr {$parts - 1}]]
    set whole [measure::cds_noise $freqs $total $interval]

    set keep {}
    for {set index 0} {$index < [llength $freqs]} {incr index} {
        if {[lindex $freqs $index] <= $highest} {
            lappend keep $index
        }
    }
    set x [lmap index $keep {lindex $freqs $index}]
    set y [lmap index $keep {expr {[lindex $total $index] / $gain}}]
    set series [list [dict create name total x $x y $y color black]]
    foreach entry $ranking {
        lassign $entry block rms
        if {$rms < 0.1 * $whole} {
            continue
        }
        set cell [expr {[info exists cells($block)] ? $cells($block) : $block}]
        lappend series [dict create name "$cell ([string toupper $block])" \
            x $x y [lmap index $keep {expr {[lindex [dict get $spectra $block] $index] / $gain}}]]
    }
    return [dict create title "Noise density referred to the follower gate" \
        caption [run_label $folder] panels [list [dict create xlog 1 ylog 1 legend {top right} \
            yrange [plot::range $y 1] \
            xlabel "frequency (Hz)" ylabel "out1 noise over the mid-band gain of [format %.2f $gain] (V/√Hz)" \
            series $series]]]
}

# the transistor channel's ramp and the model's, one row a column step
proc plots::transfer {path label {limit_mv 3}} {
    lassign [read_columns $path {column_step_v transistor_v model_v}] steps transistors models
    set millivolts [lmap step $steps {expr {1e3 * $step}}]
    set errors [lmap transistor $transistors model $models {expr {1e3 * ($model - $transistor)}}]
    set transfer [dict create title "Transfer of the channel, transistors and model" caption $label \
        panels [list [dict create legend {top left} xlabel "column step (mV)" ylabel "OUTR minus OUTS (V)" series [list \
            [dict create name transistors x $millivolts y $transistors style linepoints] \
            [dict create name model x $millivolts y $models style dash]]]]]

    set xrange [plot::range $millivolts 0]
    set highest [expr {max($limit_mv, [tcl::mathfunc::max {*}[lmap value $errors {expr {abs($value)}}]])}]
    set error [dict create title "Model minus transistors" caption $label \
        panels [list [dict create legend {top left} xrange $xrange yrange [plot::range [list [expr {-1.2 * $highest}] [expr {1.2 * $highest}]] 0] \
            xlabel "column step (mV)" ylabel "model minus transistors, OUTR minus OUTS (mV)" series [list \
            [dict create name "model minus transistors" x $millivolts y $errors style linepoints] \
            [dict create name "limit, ±$limit_mv mV" x $xrange y [list $limit_mv $limit_mv] style dash color #555555] \
            [dict create x $xrange y [list -$limit_mv -$limit_mv] style dash color #555555]]]]]
    return [list $transfer $error]
}

# the model's reads in electrons against the Poisson-plus-Gaussian prediction
proc plots::histogram {path label} {
    lassign [read_columns $path {electrons count predicted}] electrons counts predicted
    set reads [tcl::mathop::+ {*}$counts]
    return [dict create title "Model reads in electrons, [format %.0f $reads] within the bins" caption $label \
        panels [list [dict create xlabel "output (electrons)" ylabel "reads per bin" series [list \
            [dict create name model x $electrons y $counts style bar] \
            [dict create name "Poisson plus Gaussian" x $electrons y $predicted style linepoints color #c0392b]]]]]
}

# sigma of a printed figure over the samples of one corner's runs
proc plots::sample_sigma {folders figure} {
    set values {}
    foreach folder $folders {
        set text [measure::read_text [file join $folder command.log]]
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "plots: [file join $folder command.log] prints no $figure"
        }
        lappend values $value
    }
    return [measure::sigma $values]
}

# sigma after calibration against the decisions taken per step at each corner, with the
# column's own spread before calibration and the budget, from the trim samples' printed figures
proc plots::calibration_n {trim label {counts {1 3 15 63}} {budget 0.4}} {
    set series {}
    set colors {tt #1f77b4 ss_cold #2ca02c ff_hot #d62728}
    set xrange [plot::range $counts 1]
    set samples 0
    foreach corner {tt ss_cold ff_hot} {
        set folders [lsort [glob -nocomplain -directory $trim -type d ${corner}_sample_*]]
        if {[llength $folders] < 2} {
            error "plots: fewer than two trim samples at $corner in $trim"
        }
        set samples [llength $folders]
        set sigmas [lmap count $counts {sample_sigma $folders adc_offset_n${count}_mv}]
        lappend series [dict create name "after, $corner" x $counts y $sigmas style linepoints \
            color [dict get $colors $corner]]
        set before [sample_sigma $folders column_offset_before_mv]
        lappend series [dict create name "before, $corner" x $xrange y [list $before $before] style dash \
            color [dict get $colors $corner]]
    }
    lappend series [dict create name "budget at N = 63" x $xrange y [list $budget $budget] style dash color #555555]
    return [dict create title "Column offset sigma after calibration against decisions per step" \
        caption "$label, $samples mismatch samples a corner" \
        panels [list [dict create xlog 1 xticks $counts xrange $xrange legend {top right} \
            xlabel "decisions per step, N" ylabel "sigma of a normal dark read (mV)" series $series]]]
}

proc plots::make {folder names out} {
    variable inputs
    variable order
    set spec [file join $folder spec]
    set missing {}
    foreach name $names {
        if {![dict exists $inputs $name]} {
            error "plots: no plot named $name (plots: $order)"
        }
        foreach input [dict get $inputs $name] {
            if {![file exists [file join $spec $input]]} {
                lappend missing "$name needs [file join $spec $input]"
            }
        }
    }
    if {[llength $missing] > 0} {
        error "plots: missing inputs:\n  [join $missing "\n  "]\nname the plots to make, e.g.\
            tclsh scripts/plots.tcl $folder stage1_step noise"
    }

    file mkdir $out
    foreach name $names {
        switch -- $name {
            stage1_step {
                set run [file join $spec stage1_step ss_cold]
                set made [list [stage1_step $run] stage1_step_ss_cold.png]
            }
            noise {
                set made [list [noise [file join $spec noise tt_temp_27]] noise_spectrum.png]
            }
            transfer {
                set run [file join $spec model tt]
                lassign [transfer [file join $run ramp.txt] "model and transistors at [run_label $run]"] transfer error
                set made [list $transfer transfer.png $error transfer_error.png]
            }
            histogram {
                set run [file join $spec histogram tt]
                set made [list [histogram [file join $run histogram.txt] "model from block runs at [run_label $run]"] \
                    histogram.png]
            }
            calibration_n {
                set trim [file join $spec trim]
                set made [list [calibration_n $trim "model's search on transistor figures, first stage extracted"] \
                    calibration_n.png]
            }
        }
        foreach {figure file} $made {
            puts [plot::png $figure [file join $out $file]]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set out [file join $plots::root doc]
    set arguments {}
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set argument [lindex $argv $index]
        if {$argument eq "--out"} {
            set out [lindex $argv [incr index]]
        } else {
            lappend arguments $argument
        }
    }
    if {[llength $arguments] < 1 || $out eq {}} {
        puts stderr "usage: tclsh scripts/plots.tcl FOLDER ?PLOT ...? ?--out DIR?\nplots: $plots::order"
        exit 2
    }
    set names [lrange $arguments 1 end]
    if {[llength $names] == 0} {
        set names $plots::order
    }
    if {[catch {plots::make [lindex $arguments 0] $names $out} message]} {
        puts stderr $message
        exit 1
    }
}
