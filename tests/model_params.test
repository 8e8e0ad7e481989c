package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches model_blocks.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set parameters [model::read_parameters [file join $cases model_parameters.txt]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# tables
test interpolate-inside {points between and on the table's points} -body {
    lmap x {0.5 1 2} {model::interpolate {0 1 3} {0 2 3} $x}
} -result {1.0 2.0 2.5}

test interpolate-outside {points beyond either end follow the end segments} -body {
    lmap x {-1 4} {model::interpolate {0 1 3} {0 2 3} $x}
} -result {-2.0 3.5}

test interpolate-falling {inputs that do not rise fail} -body {
    model::interpolate {0 1 1} {0 2 3} 0.5
} -returnCodes error -match glob -result {*do not rise at point 2}

test interpolate-short {a table of one point fails} -body {
    model::interpolate {0} {1} 0.5
} -returnCodes error -match glob -result {*two points or more*}

# the model's read, worked by hand from tests/cases/model_parameters.txt
test output-known {a 10 mV column step at code 16} -body {
    near [model::output $parameters 0.01 16] 0.126406422 1e-9
} -result 1

test output-dark {no light at code 15, on the stage's lower segments} -body {
    near [model::output $parameters 0.0 15] -0.0008528 1e-9
} -result 1

test output-beyond {a step past the tables' last points} -body {
    near [model::output $parameters 0.1 16] 1.276010262 1e-9
} -result 1

test output-gain-doubled {a doubled first-stage gain is not read as the known answer} -body {
    set doubled [dict replace $parameters stage1_gain 32]
    near [model::output $doubled 0.01 16] 0.126406422 1e-3
} -result 0

test output-trim-sign {a higher code lowers the output by the trim step} -body {
    near [expr {[model::output $parameters 0.0 15] - [model::output $parameters 0.0 16]}] 0.0005 1e-12
} -result 1

# parameter files
test parameters-round-trip {a written file reads back} -body {
    set path [makeFile {} written_parameters.txt]
    model::write_parameters $path [dict create stage1_gain 15.97 trim_step 4.6e-4]
    model::read_parameters $path
} -result {stage1_gain 15.97 trim_step 4.6e-4}

test parameters-missing {a missing file fails} -body {
    model::read_parameters [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {model: cannot read*}

test parameters-garbled {a value with a unit fails} -body {
    model::read_parameters [file join $cases model_parameters_garbled.txt]
} -returnCodes error -match glob -result {*line 19 is not name = value: trim_step = 0.5 mV}

test parameters-repeated {a name given twice fails} -body {
    model::read_parameters [makeFile "noise_rms = 1e-3\nnoise_rms = 2e-3" repeated_parameters.txt]
} -returnCodes error -match glob -result {*line 2 repeats noise_rms}

test parameters-empty {an empty file fails} -body {
    model::read_parameters [file join $cases empty.txt]
} -returnCodes error -match glob -result {*holds no parameters}

test table-incomplete {a table point without its output fails} -body {
    model::back_end [dict remove $parameters buffer_output_1] 0.1
} -returnCodes error -match glob -result {*lacks buffer_output_1}

# largest difference
test difference-worst {the largest difference, wherever it lies and whichever list is larger} -body {
    list [model::largest_difference {0.1 0.2 0.3} {0.1 0.203 0.299}] \
        [model::largest_difference {0.1 0.203 0.299} {0.1 0.2 0.3}] \
        [model::largest_difference {0.3 0.2 0.1} {0.299 0.203 0.1}]
} -match glob -result {0.0030000000000000* 0.0030000000000000* 0.0030000000000000*}

test difference-unequal {lists of unequal length fail} -body {
    model::largest_difference {0.1 0.2} {0.1}
} -returnCodes error -match glob -result {*equal, non-empty*}

# statistics
test statistics-known {mean and unbiased variance of a known list} -body {
    lassign [model::statistics {1 2 3 4}] mean variance
    list $mean [near $variance [expr {5.0 / 3.0}] 1e-12]
} -result {2.5 1}

test statistics-one {one value fails} -body {
    model::statistics {1}
} -returnCodes error -match glob -result {*two values or more*}

# arrivals and noise
test poisson-known {a seeded Poisson sample of mean 2 has mean and variance 2} -body {
    expr {srand(7)}
    set counts {}
    for {set i 0} {$i < 40000} {incr i} {
        lappend counts [model::poisson 2.0]
    }
    lassign [model::statistics $counts] mean variance
    list [near $mean 2.0 0.03] [near $variance 2.0 0.06]
} -result {1 1}

test poisson-bad-mean {a mean of zero fails} -body {
    model::poisson 0
} -returnCodes error -match glob -result {*mean above 0*}

test poisson-gaussian {a seeded Poisson-plus-Gaussian sample meets its prediction, and the noise is not left out} -body {
    expr {srand(11)}
    set values {}
    for {set i 0} {$i < 40000} {incr i} {
        lappend values [expr {[model::poisson 2.0] + [measure::gaussian 1.16]}]
    }
    lassign [model::statistics $values] mean variance
    list [near $mean 2.0 0.04] [near $variance [expr {2.0 + 1.16 ** 2}] 0.1] [near $variance 2.0 0.5]
} -result {1 1 0}

# histogram and its prediction
test histogram-known {counts by bin, values outside left out} -body {
    model::histogram {-0.6 -0.1 0.1 0.2 0.9 1.4 2.6} -0.5 0.5 5
} -result {1 2 1 1 0}

test histogram-width {a bin width of zero fails} -body {
    model::histogram {1 2} 0 0 4
} -returnCodes error -match glob -result {*positive width*}

test prediction-poisson {with little noise each integer's bin holds its Poisson probability} -body {
    set expected [model::prediction 2.0 0.01 -0.5 1.0 6 100000]
    list [near [lindex $expected 0] [expr {100000 * exp(-2)}] 0.5] \
        [near [lindex $expected 2] [expr {100000 * 2 * exp(-2)}] 0.5] \
        [near [lindex $expected 3] [expr {100000 * 4 / 3.0 * exp(-2)}] 0.5]
} -result {1 1 1}

test prediction-total {wide bins hold every read} -body {
    near [tcl::mathop::+ {*}[model::prediction 2.0 1.16 -10 1.0 30 100000]] 100000 1.0
} -result 1

test prediction-no-noise {a noise of zero fails} -body {
    model::prediction 2.0 0 -1 0.5 8 1000
} -returnCodes error -match glob -result {*positive noise*}

# the SystemVerilog model against the same equations
test model-reads {noise-free reads of channel_model agree with the worked answers} -body {
    set folder [makeDirectory model_reads]
    lassign [blocks::model_reads $folder [file join $cases model_parameters.txt] {{0.01 16} {0.0 15} {0.1 16}} +noiseless] outputs decisions
    list [near [lindex $outputs 0] 0.126406422 1e-8] [near [lindex $outputs 1] -0.0008528 1e-8] \
        [near [lindex $outputs 2] 1.276010262 1e-8] $decisions
} -result {1 1 1 {1 0 1}}

test model-noise {the model's read noise has the rms of its file} -body {
    set folder [makeDirectory model_noise]
    lassign [blocks::model_reads $folder [file join $cases model_parameters.txt] [lrepeat 4000 {0.0 16}]] outputs
    lassign [model::statistics $outputs] mean variance
    near [expr {sqrt($variance)}] 0.001 0.00005
} -result 1

test model-garbled {a garbled parameter file stops the model} -body {
    set folder [makeDirectory model_garbled]
    blocks::model_reads $folder [file join $cases model_parameters_garbled.txt] {{0.0 16}}
} -returnCodes error -match glob -result {*is not name = value*}

cleanupTests
