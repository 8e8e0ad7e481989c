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
        noise_parts {noise/tt_temp_27/post.log noise/tt_temp_27/run.sp noise/tt_temp_27/cells.spice
            noise/tt_temp_85/post.log noise/tt_temp_85/run.sp noise/tt_temp_85/cells.spice}
    }
    variable order {stage1_step noise transfer histogram calibration_n noise_parts noise_gain}

    # read noise against stage 1's gain, from test copies outside the signoff run (make noise-gain)
    variable gain_table [file join $root build noise_gain noise_gain.txt]

    # "A Low-Noise Signal Readout Circuit Using Double-Stage Noise Cancelling Architecture for
    # CMOS Image Sensors", Section IV: read noise of a single stage, and at a first-stage gain of 16
    variable paper_single_uv 250.0
    variable paper_gain_16_uv 34.2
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

# process, supply and temperature of a run folder, from its deck or header
proc plots::conditions {folder} {
    set deck [file join $folder run.sp]
    if {![file exists $deck]} {
        set deck [file join $folder header.spice]
    }
    set text [measure::read_text $deck]
    if {![regexp {corners/(\w+)\.spice} $text -> process]
        || ![regexp {\n\.temp (\S+)} $text -> temperature]
        || ![regexp {\n\.param vdd=(\S+)} $text -> supply]} {
        error "plots: $deck names no corner"
    }
    return [list $process $supply $temperature]
}

# the blocks of a run folder that were simulated from their extracted layout
proc plots::netlists {folder} {
    set cells [measure::read_text [file join $folder cells.spice]]
    if {![regexp {^\* The cells of bench} $cells]} {
        error "plots: [file join $folder cells.spice] is not a list of a bench's cells"
    }
    set extracted [lmap {- cell} [regexp -all -inline -line {^\* (\w+), extracted} $cells] {set cell}]
    if {[llength $extracted] == 0} {
        return "every block from its schematic"
    }
    return "[join $extracted {, }] extracted, other blocks schematic"
}

# corner and netlists of a run folder
proc plots::run_label {folder} {
    lassign [conditions $folder] process supply temperature
    return "[file tail $folder] ($process, $supply V, $temperature C); [netlists $folder]"
}

# figures that a post printed, one "name = value" a line
proc plots::printed {path} {
    set figures [dict create]
    foreach line [split [measure::read_text $path] \n] {
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "plots: $path: not a figure: $line"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        error "plots: $path prints no figure"
    }
    return $figures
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
    return [dict create width 800 height 480 \
        title "Stage 1 output step, sampled [format %.1f [expr {1e6 * $settle_time}]] us after PHI2" \
        caption "[run_label $folder]; line fitted from [format %.1f [expr {1e6 * $settled_start}]] us on" \
        panels [list $whole $detail]]
}

# input-referred density: OUTR noise over the mid-band gain that the
# read-noise figure uses, in total and by block
proc plots::noise {folder {highest 1e8} {parts 5}} {
    set command [measure::read_text [file join $folder post.log.cmd]]
    if {![regexp {noise_post\.tcl\s+([-+.0-9eE]+)} $command -> interval]} {
        error "plots: [file join $folder post.log.cmd] gives no double-sampling interval"
    }
    set gains [measure::read_table [file join $folder gain.txt]]
    set gain [measure::point_gain $gains 1 5]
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
            xlabel "frequency (Hz)" ylabel "OUTR noise over the mid-band gain of [format %.2f $gain] (V/√Hz)" \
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

# each block's part of the read noise beside the total, one bar a run. The parts are the
# post's noise_<block>_uv lines and its held samples, which add in power to read_noise_uv.
proc plots::noise_parts {folders} {
    set runs {}
    foreach folder $folders {
        set path [file join $folder post.log]
        set figures [printed $path]
        if {![dict exists $figures read_noise_uv]} {
            error "plots: $path prints no read_noise_uv"
        }
        set total [dict get $figures read_noise_uv]
        set parts [dict create]
        dict for {name value} $figures {
            if {[regexp {^noise_(\w+)_uv$} $name -> part] && $part ne "tracking"} {
                dict set parts $part $value
            }
        }
        if {[dict size $parts] == 0} {
            error "plots: $path prints no part of the read noise"
        }
        set sum [expr {sqrt([tcl::mathop::+ {*}[lmap value [dict values $parts] {expr {$value ** 2}}]])}]
        if {abs($sum - $total) > 0.05 * $total} {
            error "plots: the parts in $path add to [format %.2f $sum] uV in power, not to its read noise of $total uV"
        }
        lappend runs [list $folder $total $parts]
    }

    # parts in order of size in the first run; every run must print the same ones
    set first [lindex $runs 0 2]
    set names [lmap pair [lsort -real -decreasing -index 1 [lmap {name value} $first {list $name $value}]] {lindex $pair 0}]
    foreach run $runs {
        lassign $run folder total parts
        if {[lsort [dict keys $parts]] ne [lsort $names]} {
            error "plots: [file join $folder post.log] prints the parts [lsort [dict keys $parts]], not [lsort $names]"
        }
    }

    set width [expr {0.8 / [llength $runs]}]
    set series {}
    set conditions {}
    set index 0
    foreach run $runs {
        lassign $run folder total parts
        lassign [conditions $folder] process supply temperature
        lappend conditions "$process, $supply V, $temperature C"
        set offset [expr {($index - 0.5 * ([llength $runs] - 1)) * $width}]
        set xs [list [expr {1 + $offset}]]
        set ys [list $total]
        set position 2
        foreach name $names {
            lappend xs [expr {$position + $offset}]
            lappend ys [dict get $parts $name]
            incr position
        }
        lappend series [dict create name "$temperature C" x $xs y $ys style bar width $width]
        incr index
    }
    set ticks [lmap name [concat total $names] {expr {[lsearch [concat total $names] $name] + 1}}]
    set labels [concat total [lmap name $names {string map {held_samples {held samples}} $name}]]
    return [dict create width 900 title "Read noise at the follower gate by block" \
        caption "[join $conditions { and }]; [netlists [lindex $folders 0]]" \
        panels [list [dict create xrange [list 0.4 [expr {[llength $ticks] + 0.6}]] xticks $ticks xnames $labels \
            ylabel "part of the read noise, added in power (uV)" series $series]]]
}

# one row of the gain table from a noise run: stage 1's unit count, read from the run's own
# netlist, must be the gain asked for, and the run must be at tt and 27 C on schematics alone
proc plots::gain_row {gain folder} {
    lassign [conditions $folder] process supply temperature
    if {$process ne "tt" || $temperature != 27} {
        error "plots: $folder ran at $process and $temperature C, not at tt and 27 C"
    }
    if {[netlists $folder] ne "every block from its schematic"} {
        error "plots: $folder holds extracted blocks; every gain must run from the schematics"
    }
    set cells [measure::read_text [file join $folder cells.spice]]
    if {![regexp {\n\.subckt stage1 (.*?)\n\.ends} $cells -> stage1]} {
        error "plots: [file join $folder cells.spice] holds no stage1"
    }
    set units [llength [regexp -all -inline -line {^\S+ X1 COL sky130_fd_pr__cap_mim_m3_1 } $stage1]]
    if {$units != $gain} {
        error "plots: stage1 in $folder holds $units units of C1, not $gain"
    }
    set figures [printed [file join $folder post.log]]
    set row [list $gain]
    foreach name {read_noise_uv chain_gain out1_gain} {
        if {![dict exists $figures $name]} {
            error "plots: [file join $folder post.log] prints no $name"
        }
        lappend row [dict get $figures $name]
    }
    return $row
}

proc plots::write_gain_table {path runs} {
    set rows [lsort -real -index 0 [lmap {gain folder} $runs {gain_row $gain $folder}]]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " gain read_noise_uv chain_gain out1_gain"
    foreach row $rows {
        puts $handle " [join $row { }]"
    }
    close $handle
    return $path
}

# read noise against stage 1's gain, with the paper's figures beside it
proc plots::noise_gain {path} {
    variable paper_single_uv
    variable paper_gain_16_uv
    lassign [read_columns $path {gain read_noise_uv chain_gain out1_gain}] gains noises
    if {[llength $gains] < 2 || [llength [lsort -unique -real $gains]] != [llength $gains]} {
        error "plots: $path needs two gains or more, each once"
    }
    set xrange {1 32}
    set xticks {1 2 4 8 16 32}
    return [dict create width 900 title "Read noise against the first stage's gain" \
        caption "paper: \"A Low-Noise Signal Readout Circuit Using Double-Stage Noise Cancelling Architecture for CMOS Image Sensors\", Section IV" \
        panels [list [dict create xlog 1 ylog 1 xrange $xrange xticks $xticks \
            yrange [plot::range [concat $noises $paper_single_uv $paper_gain_16_uv] 1] legend {top right} \
            xlabel "first stage's gain, C1 over C2 (tt, 1.8 V, 27 C, every block from its schematic)" \
            ylabel "read noise at the follower gate (uV)" series [list \
            [dict create name "this channel" x $gains y $noises style linepoints] \
            [dict create name "paper, single stage, [format %g $paper_single_uv] uV" x $xrange y [list $paper_single_uv $paper_single_uv] \
                style dash color #555555] \
            [dict create name "paper, gain of 16, [format %g $paper_gain_16_uv] uV" x {16} y [list $paper_gain_16_uv] style points \
                color #c0392b]]]]]
}

proc plots::make {folder names out} {
    variable inputs
    variable order
    variable gain_table
    set spec [file join $folder spec]
    set missing {}
    foreach name $names {
        if {$name ni $order} {
            error "plots: no plot named $name (plots: $order)"
        }
        if {$name eq "noise_gain"} {
            if {![file exists $gain_table]} {
                lappend missing "noise_gain needs $gain_table (make noise-gain)"
            }
            continue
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
            noise_parts {
                set made [list [noise_parts [list [file join $spec noise tt_temp_27] [file join $spec noise tt_temp_85]]] \
                    noise_parts.png]
            }
            noise_gain {
                set made [list [noise_gain $gain_table] noise_gain.png]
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
