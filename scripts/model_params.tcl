package provide model_params 1.0
package require math::special

namespace eval model {
    namespace export interpolate back_end output write_parameters read_parameters \
        largest_difference poisson statistics histogram prediction
}

# piecewise linear through the points, extended along the end segments, as in channel_model
proc model::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "model: interpolate needs two points or more, as many x as y"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $xs $i] <= [lindex $xs [expr {$i - 1}]]} {
            error "model: table inputs do not rise at point $i"
        }
    }
    set i 1
    while {$i < $count - 1 && $x > [lindex $xs $i]} {
        incr i
    }
    set x0 [lindex $xs [expr {$i - 1}]]
    set y0 [lindex $ys [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# points of a transfer held in a parameter dict as NAME_input_K and NAME_output_K
proc model::table {parameters name} {
    set xs {}
    set ys {}
    for {set i 0} {[dict exists $parameters ${name}_input_$i]} {incr i} {
        if {![dict exists $parameters ${name}_output_$i]} {
            error "model: the $name table lacks ${name}_output_$i"
        }
        lappend xs [dict get $parameters ${name}_input_$i]
        lappend ys [dict get $parameters ${name}_output_$i]
    }
    return [list $xs $ys]
}

# OUTR minus OUTS for an out1 step, through stage 2 and the buffer with its sample-and-holds
proc model::back_end {parameters out1_step} {
    lassign [table $parameters stage2] stage2_in stage2_out
    lassign [table $parameters buffer] buffer_in buffer_out
    return [interpolate $buffer_in $buffer_out [interpolate $stage2_in $stage2_out $out1_step]]
}

# noise-free read of the model
proc model::output {parameters column_step code} {
    dict with parameters {
        set out1_step [expr {$stage1_gain * (1.0 - $stage1_settling) * ($column_step + $dark_step) + $out1_offset}]
    }
    set difference [expr {[back_end $parameters $out1_step] - [back_end $parameters [dict get $parameters out1_offset]]}]
    return [expr {$difference + [dict get $parameters column_offset] - [dict get $parameters trim_step] * ($code - 15.5)}]
}

# name = value a line, in the dict's order
proc model::write_parameters {path parameters} {
    set handle [open $path w]
    dict for {name value} $parameters {
        puts $handle "$name = $value"
    }
    close $handle
}

proc model::read_parameters {path} {
    if {![file readable $path]} {
        error "model: cannot read $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set parameters [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "model: $path line $number is not name = value: $line"
        }
        if {[dict exists $parameters $name]} {
            error "model: $path line $number repeats $name"
        }
        dict set parameters $name $value
    }
    if {[dict size $parameters] == 0} {
        error "model: $path holds no parameters"
    }
    return $parameters
}

proc model::largest_difference {as bs} {
    if {[llength $as] == 0 || [llength $as] != [llength $bs]} {
        error "model: largest_difference needs equal, non-empty lists"
    }
    set largest 0.0
    foreach a $as b $bs {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

# one Poisson draw from tcl's seeded generator, by counting arrivals (Knuth)
proc model::poisson {mean} {
    if {$mean <= 0 || $mean > 30} {
        error "model: poisson needs a mean above 0 and at most 30"
    }
    set limit [expr {exp(-$mean)}]
    set count 0
    set product [expr {rand()}]
    while {$product > $limit} {
        incr count
        set product [expr {$product * rand()}]
    }
    return $count
}

# mean and unbiased variance
proc model::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "model: statistics needs two values or more"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {$squares / ($count - 1)}]]
}

# counts in bins of width from low on; values outside the bins are left out
proc model::histogram {values low width bins} {
    if {$width <= 0 || $bins < 1} {
        error "model: histogram needs a positive width and one bin or more"
    }
    set counts [lrepeat $bins 0]
    foreach value $values {
        set bin [expr {int(floor(($value - $low) / $width))}]
        if {$bin >= 0 && $bin < $bins} {
            lset counts $bin [expr {[lindex $counts $bin] + 1}]
        }
    }
    return $counts
}

# expected counts of a Poisson count plus Gaussian noise in the same bins
proc model::prediction {mean sigma low width bins total} {
    if {$sigma <= 0} {
        error "model: prediction needs a positive noise"
    }
    set root2 [expr {sqrt(2.0)}]
    set largest [expr {int(ceil($mean + 12.0 * sqrt($mean))) + 10}]
    set expected {}
    for {set bin 0} {$bin < $bins} {incr bin} {
        set a [expr {$low + $bin * $width}]
        set b [expr {$a + $width}]
        set probability 0.0
        set poisson [expr {exp(-$mean)}]
        for {set k 0} {$k <= $largest} {incr k} {
            if {$k > 0} {
                set poisson [expr {$poisson * $mean / $k}]
            }
            set inside [expr {0.5 * ([math::special::erf [expr {($b - $k) / ($sigma * $root2)}]]
                - [math::special::erf [expr {($a - $k) / ($sigma * $root2)}]])}]
            set probability [expr {$probability + $poisson * $inside}]
        }
        lappend expected [expr {$total * $probability}]
    }
    return $expected
}
