proc um {value} {
    return [format %.3fum $value]
}

proc device {name args} {
    set params [dict merge [sky130::${name}_defaults] $args]
    return [magic::gencell_makecell sky130::$name {*}$params]
}

proc place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell child 0 0 parent [um $x] [um $y]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# straight segment with square ends, so that segments meeting at a corner overlap
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

proc via {type x y} {
    set cut [dict get {mcon 0.17 via1 0.26 via2 0.28 via3 0.32} $type]
    set metals [dict get {mcon {metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4}} $type]
    set margin [expr {$type eq "mcon" ? 0.03 : 0.12}]
    set pad [expr {$cut / 2.0 + $margin}]
    foreach metal $metals {
        rect $metal [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    }
    set half [expr {$cut / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vias from metal `from` up to metal `to`
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y
    }
}

proc pin {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}
