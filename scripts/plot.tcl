package provide plot 1.0

namespace eval plot {
    namespace export ticks position svg png
    variable convert convert
    variable colors {#1f4e9c #c0392b #2e8b57 #d4880f #7b3fa0 #555555}
    variable font {font-family="DejaVu Sans"}
}

proc plot::option {values key default} {
    if {[dict exists $values $key]} {
        return [dict get $values $key]
    }
    return $default
}

proc plot::log10 {value} {
    if {$value <= 0} {
        error "plot: $value cannot go on a log axis"
    }
    return [expr {log10($value)}]
}

# linear steps of 1, 2 or 5 times a power of ten, about five to a range
proc plot::step {low high} {
    set raw [expr {($high - $low) / 5.0}]
    set scale [expr {10.0 ** floor(log10($raw))}]
    set normal [expr {$raw / $scale}]
    foreach limit {1.5 3.5 7.5} factor {1 2 5} {
        if {$normal < $limit} {
            return [expr {$factor * $scale}]
        }
    }
    return [expr {10 * $scale}]
}

proc plot::ticks {low high log} {
    if {!($high > $low)} {
        error "plot: empty axis range $low to $high"
    }
    set ticks {}
    if {$log} {
        for {set k [expr {int(ceil([log10 $low] - 1e-9))}]} {$k <= [log10 $high] + 1e-9} {incr k} {
            lappend ticks [format %.12g [expr {10.0 ** $k}]]
        }
        return $ticks
    }
    set step [step $low $high]
    for {set i [expr {int(ceil($low / $step - 1e-9))}]} {$i * $step <= $high + 1e-9 * $step} {incr i} {
        lappend ticks [format %.12g [expr {$i * $step}]]
    }
    return $ticks
}

# data range widened to whole ticks (decades on a log axis); a linear
# range gets a small margin unless it ends at zero
proc plot::range {values log} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$log} {
        set low [expr {10.0 ** floor([log10 $low] + 1e-9)}]
        set high [expr {10.0 ** ceil([log10 $high] - 1e-9)}]
        return [list [format %.12g $low] [format %.12g $high]]
    }
    if {$high == $low} {
        set pad [expr {$low == 0 ? 1.0 : 0.1 * abs($low)}]
        set low [expr {$low - $pad}]
        set high [expr {$high + $pad}]
    }
    set margin [expr {0.04 * ($high - $low)}]
    if {$low != 0} {
        set low [expr {$low - $margin}]
    }
    if {$high != 0} {
        set high [expr {$high + $margin}]
    }

    # widen until the ticks of the widened range divide it too
    set step [step $low $high]
    while 1 {
        set low [expr {floor($low / $step + 1e-9) * $step}]
        set high [expr {ceil($high / $step - 1e-9) * $step}]
        set wider [step $low $high]
        if {$wider == $step} {
            return [list [format %.12g $low] [format %.12g $high]]
        }
        set step $wider
    }
}

# pixel of a value on an axis drawn from start to end
proc plot::position {value low high log start end} {
    if {$log} {
        set fraction [expr {([log10 $value] - [log10 $low]) / ([log10 $high] - [log10 $low])}]
    } else {
        set fraction [expr {double($value - $low) / ($high - $low)}]
    }
    return [expr {$start + $fraction * ($end - $start)}]
}

proc plot::label {value log step} {
    if {$log} {
        if {$value == 0} {
            return 0
        }
        set group [expr {int(floor(log10(abs($value)) / 3.0 + 1e-9))}]
        set group [expr {max(-4, min(4, $group))}]
        set prefix [lindex {p n u m {} k M G T} [expr {$group + 4}]]
        return [format %g%s [expr {$value / 10.0 ** (3 * $group)}] $prefix]
    }
    set digits [expr {max(0, -int(floor(log10($step) + 1e-9)))}]
    return [format %.*f $digits $value]
}

# part of the segment inside the box (Liang-Barsky), or nothing
proc plot::clip {x0 y0 x1 y1 left top right bottom} {
    set dx [expr {$x1 - $x0}]
    set dy [expr {$y1 - $y0}]
    set enter 0.0
    set leave 1.0
    foreach p [list [expr {-$dx}] $dx [expr {-$dy}] $dy] \
        q [list [expr {$x0 - $left}] [expr {$right - $x0}] [expr {$y0 - $top}] [expr {$bottom - $y0}]] {
        if {$p == 0} {
            if {$q < 0} {
                return {}
            }
            continue
        }
        set t [expr {double($q) / $p}]
        if {$p < 0} {
            set enter [expr {max($enter, $t)}]
        } else {
            set leave [expr {min($leave, $t)}]
        }
    }
    if {$enter > $leave} {
        return {}
    }
    set start [expr {$enter > 0 ? [list [expr {$x0 + $enter * $dx}] [expr {$y0 + $enter * $dy}]] : [list $x0 $y0]}]
    set end [expr {$leave < 1 ? [list [expr {$x0 + $leave * $dx}] [expr {$y0 + $leave * $dy}]] : [list $x1 $y1]}]
    return [concat $start $end]
}

proc plot::check_series {series} {
    foreach key {x y} {
        if {![dict exists $series $key]} {
            error "plot: series [option $series name {}] has no $key"
        }
    }
    set xs [dict get $series x]
    set ys [dict get $series y]
    if {[llength $xs] == 0 || [llength $xs] != [llength $ys]} {
        error "plot: series [option $series name {}] needs as many x as y, one or more"
    }
    foreach value [concat $xs $ys] {
        if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
            error "plot: series [option $series name {}] holds a value that is no number: $value"
        }
    }
}

# ImageMagick's own SVG renderer, the one that convert uses here, draws a
# stroke only when stroke-opacity follows the stroke colour, fills lines
# black unless fill is none, and turns rotated text the wrong way. Every
# stroked element therefore carries all three, and the y label is set
# level above its axis.
proc plot::stroke {color width {dash {}}} {
    set text "fill=\"none\" stroke=\"$color\" stroke-opacity=\"1\" stroke-width=\"$width\""
    if {$dash ne {}} {
        append text " stroke-dasharray=\"$dash\""
    }
    return $text
}

proc plot::text {x y size anchor content {extra {}}} {
    variable font
    set content [string map {& &amp; < &lt; > &gt;} $content]
    return [format {<text x="%.1f" y="%.1f" %s font-size="%s" text-anchor="%s"%s>%s</text>} \
        $x $y $font $size $anchor $extra $content]
}

proc plot::points {coordinates} {
    set pairs {}
    foreach {x y} $coordinates {
        lappend pairs [format %.2f,%.2f $x $y]
    }
    return [join $pairs " "]
}

# a bar is as wide as the closest spacing of its series unless told
proc plot::bar_width {series} {
    if {[dict exists $series width]} {
        return [dict get $series width]
    }
    set sorted [lsort -real -unique [dict get $series x]]
    if {[llength $sorted] < 2} {
        return 1.0
    }
    set width Inf
    foreach a [lrange $sorted 0 end-1] b [lrange $sorted 1 end] {
        set width [expr {min($width, $b - $a)}]
    }
    return $width
}

# one panel into the box left top right bottom; returns svg lines
proc plot::panel {panel left top right bottom} {
    variable colors
    set series [option $panel series {}]
    if {[llength $series] == 0} {
        error "plot: a panel has no series"
    }
    foreach one $series {
        check_series $one
    }
    foreach axis {x y} {
        set log($axis) [option $panel ${axis}log 0]
        if {[dict exists $panel ${axis}range]} {
            lassign [dict get $panel ${axis}range] low($axis) high($axis)
        } else {
            set values {}
            foreach one $series {
                lappend values {*}[dict get $one $axis]
                if {[option $one style line] eq "bar"} {
                    if {$axis eq "y"} {
                        lappend values 0.0
                    } else {
                        set half [expr {0.5 * [bar_width $one]}]
                        lappend values [expr {[tcl::mathfunc::min {*}[dict get $one x]] - $half}]
                        lappend values [expr {[tcl::mathfunc::max {*}[dict get $one x]] + $half}]
                    }
                }
            }
            lassign [range $values $log($axis)] low($axis) high($axis)
        }
        set ticks($axis) [option $panel ${axis}ticks [ticks $low($axis) $high($axis) $log($axis)]]
    }
    set map(x) [list $low(x) $high(x) $log(x) $left $right]
    set map(y) [list $low(y) $high(y) $log(y) $bottom $top]
    set lines {}

    # names in place of the x tick labels, set on two rows where they would overlap
    set names [option $panel xnames {}]
    set rows 1
    if {[llength $names] > 0} {
        if {[llength $names] != [llength $ticks(x)]} {
            error "plot: [llength $names] x names for [llength $ticks(x)] x ticks"
        }
        set longest [tcl::mathfunc::max {*}[lmap name $names {string length $name}]]
        set pixels [lmap tick $ticks(x) {position $tick {*}$map(x)}]
        foreach a [lrange $pixels 0 end-1] b [lrange $pixels 1 end] {
            if {abs($b - $a) < 7 * $longest + 8} {
                set rows 2
            }
        }
    }

    # grid and ticks
    foreach axis {x y} {
        set step [expr {[llength $ticks($axis)] > 1 ? abs([lindex $ticks($axis) 1] - [lindex $ticks($axis) 0]) : 1.0}]
        set index -1
        foreach tick $ticks($axis) {
            incr index
            if {$tick < $low($axis) || $tick > $high($axis)} {
                continue
            }
            set at [position $tick {*}$map($axis)]
            set name [label $tick $log($axis) $step]
            if {$axis eq "x"} {
                set below 18
                if {[llength $names] > 0} {
                    set name [lindex $names $index]
                    set below [expr {$rows == 2 && $index % 2 ? 31 : 18}]
                }
                lappend lines [format {<line x1="%.2f" y1="%s" x2="%.2f" y2="%s" %s/>} $at $top $at $bottom [stroke #dddddd 1]]
                lappend lines [format {<line x1="%.2f" y1="%s" x2="%.2f" y2="%s" %s/>} $at $bottom $at [expr {$bottom + 5}] [stroke black 1]]
                lappend lines [text $at [expr {$bottom + $below}] 12 middle $name]
            } else {
                lappend lines [format {<line x1="%s" y1="%.2f" x2="%s" y2="%.2f" %s/>} $left $at $right $at [stroke #dddddd 1]]
                lappend lines [format {<line x1="%s" y1="%.2f" x2="%s" y2="%.2f" %s/>} [expr {$left - 5}] $at $left $at [stroke black 1]]
                lappend lines [text [expr {$left - 8}] [expr {$at + 4}] 12 end $name]
            }
        }
        if {$log($axis) && ![dict exists $panel ${axis}ticks]} {
            for {set decade [expr {10.0 ** floor([log10 $low($axis)])}]} {$decade < $high($axis)} {set decade [expr {$decade * 10}]} {
                foreach factor {2 3 4 5 6 7 8 9} {
                    set value [expr {$factor * $decade}]
                    if {$value <= $low($axis) || $value >= $high($axis)} {
                        continue
                    }
                    set at [position $value {*}$map($axis)]
                    if {$axis eq "x"} {
                        lappend lines [format {<line x1="%.2f" y1="%s" x2="%.2f" y2="%s" %s/>} $at $bottom $at [expr {$bottom + 3}] [stroke black 1]]
                    } else {
                        lappend lines [format {<line x1="%s" y1="%.2f" x2="%s" y2="%.2f" %s/>} [expr {$left - 3}] $at $left $at [stroke black 1]]
                    }
                }
            }
        }
    }

    # series
    set legend {}
    set index 0
    foreach one $series {
        set color [option $one color [lindex $colors [expr {$index % [llength $colors]}]]]
        set style [option $one style line]
        incr index
        set coordinates {}
        foreach x [dict get $one x] y [dict get $one y] {
            lappend coordinates [position $x {*}$map(x)] [position $y {*}$map(y)]
        }
        switch -- $style {
            line - dash - linepoints {
                set dash [expr {$style eq "dash" ? "6,4" : ""}]
                set run {}
                foreach {x0 y0} [lrange $coordinates 0 end-2] {x1 y1} [lrange $coordinates 2 end] {
                    set segment [clip $x0 $y0 $x1 $y1 $left $top $right $bottom]
                    if {$segment eq {}} {
                        continue
                    }
                    if {$run ne {} && [lrange $run end-1 end] ne [lrange $segment 0 1]} {
                        lappend lines "<polyline points=\"[points $run]\" [stroke $color 1.6 $dash]/>"
                        set run {}
                    }
                    if {$run eq {}} {
                        set run [lrange $segment 0 1]
                    }
                    lappend run {*}[lrange $segment 2 3]
                }
                if {[llength $run] >= 4} {
                    lappend lines "<polyline points=\"[points $run]\" [stroke $color 1.6 $dash]/>"
                }
            }
            points - bar {}
            default {
                error "plot: unknown series style $style"
            }
        }
        if {$style in {points linepoints}} {
            foreach {x y} $coordinates {
                if {$x >= $left && $x <= $right && $y >= $top && $y <= $bottom} {
                    lappend lines [format {<circle cx="%.2f" cy="%.2f" r="3.5" fill="%s"/>} $x $y $color]
                }
            }
        }
        if {$style eq "bar"} {
            set xs [dict get $one x]
            set width [bar_width $one]
            set base [position [expr {$log(y) ? $low(y) : max($low(y), min(0.0, $high(y)))}] {*}$map(y)]
            foreach x $xs y [dict get $one y] {
                set x0 [expr {max($left, [position [expr {$x - 0.5 * $width}] {*}$map(x)])}]
                set x1 [expr {min($right, [position [expr {$x + 0.5 * $width}] {*}$map(x)])}]
                set height [expr {max($top, min($bottom, [position $y {*}$map(y)]))}]
                if {$x1 <= $x0 || $height == $base} {
                    continue
                }
                lappend lines [format {<rect x="%.2f" y="%.2f" width="%.2f" height="%.2f" fill="%s" fill-opacity="0.35" %s/>} \
                    $x0 [expr {min($height, $base)}] [expr {$x1 - $x0}] [expr {abs($base - $height)}] $color \
                    [string map {{fill="none" } {}} [stroke $color 1]]]
            }
        }
        if {[option $one name {}] ne {}} {
            lappend legend [dict get $one name] $color $style
        }
    }

    # frame and labels
    lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" %s/>} $left $top \
        [expr {$right - $left}] [expr {$bottom - $top}] [stroke black 1]]
    lappend lines [text $left [expr {$top - 8}] 13 start [option $panel ylabel {}]]
    if {[dict exists $panel xlabel]} {
        lappend lines [text [expr {0.5 * ($left + $right)}] [expr {$bottom + ($rows == 2 ? 46 : 36)}] 13 middle [dict get $panel xlabel]]
    }

    # legend
    set corner [option $panel legend {top right}]
    if {[llength $legend] > 0 && $corner ne "none"} {
        set longest 0
        foreach {name color style} $legend {
            set longest [expr {max($longest, [string length $name])}]
        }
        set width [expr {44 + 7 * $longest}]
        set height [expr {8 + 18 * [llength $legend] / 3}]
        set x [expr {[lindex $corner 1] eq "left" ? $left + 8 : $right - 8 - $width}]
        set y [expr {[lindex $corner 0] eq "top" ? $top + 8 : $bottom - 8 - $height}]
        lappend lines [format {<rect x="%s" y="%s" width="%s" height="%s" fill="white" %s/>} $x $y $width $height \
            [string map {{fill="none" } {}} [stroke #999999 1]]]
        set row [expr {$y + 13}]
        foreach {name color style} $legend {
            switch -- $style {
                points {
                    lappend lines [format {<circle cx="%s" cy="%s" r="3.5" fill="%s"/>} [expr {$x + 20}] [expr {$row - 4}] $color]
                }
                bar {
                    lappend lines [format {<rect x="%s" y="%s" width="24" height="10" fill="%s" fill-opacity="0.35" %s/>} \
                        [expr {$x + 8}] [expr {$row - 9}] $color [string map {{fill="none" } {}} [stroke $color 1]]]
                }
                default {
                    lappend lines [format {<line x1="%s" y1="%s" x2="%s" y2="%s" %s/>} [expr {$x + 8}] [expr {$row - 4}] \
                        [expr {$x + 32}] [expr {$row - 4}] [stroke $color 1.6 [expr {$style eq "dash" ? "6,4" : ""}]]]
                    if {$style eq "linepoints"} {
                        lappend lines [format {<circle cx="%s" cy="%s" r="3.5" fill="%s"/>} [expr {$x + 20}] [expr {$row - 4}] $color]
                    }
                }
            }
            lappend lines [text [expr {$x + 38}] $row 12 start $name]
            set row [expr {$row + 18}]
        }
    }
    return $lines
}

# a figure is a dict of title, caption, optional width and height, and
# panels stacked top to bottom; a panel holds its axes and series
proc plot::svg {figure} {
    set width [option $figure width 640]
    set height [option $figure height 400]
    set panels [option $figure panels {}]
    if {[llength $panels] == 0} {
        error "plot: a figure needs a panel"
    }
    set lines [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\" viewBox=\"0 0 $width $height\">"]
    lappend lines "<rect x=\"0\" y=\"0\" width=\"$width\" height=\"$height\" fill=\"white\"/>"
    lappend lines [text [expr {0.5 * $width}] 20 15 middle [option $figure title {}] { font-weight="bold"}]
    lappend lines [text [expr {0.5 * $width}] 37 11 middle [option $figure caption {}] { fill="#444444"}]

    # each panel has room for its y label above and its tick labels below
    set left 72
    set right [expr {$width - 20}]
    set top 44
    set space [expr {$height - $top - 24 - 48 * [llength $panels]}]
    set tall [expr {$space / double([llength $panels])}]
    foreach panel $panels {
        set panel_top [expr {$top + 24}]
        set panel_bottom [expr {$panel_top + $tall}]
        lappend lines {*}[panel $panel $left $panel_top $right $panel_bottom]
        set top [expr {$panel_bottom + 24}]
    }
    lappend lines </svg>
    return [join $lines \n]\n
}

proc plot::png {figure path} {
    variable convert
    set program [auto_execok $convert]
    if {$program eq {}} {
        error "plot: $convert not found, no PNG can be made"
    }
    set text [svg $figure]
    set handle [file tempfile svg_path plot.svg]
    puts -nonewline $handle $text
    close $handle
    file delete -force $path
    set failed [catch {
        exec {*}$program svg:$svg_path -depth 8 -strip -define png:exclude-chunks=date,time png:$path 2>@1
    } message]
    file delete $svg_path
    if {$failed || ![file exists $path] || [file size $path] == 0} {
        error "plot: $convert failed on $path: $message"
    }
    return $path
}
