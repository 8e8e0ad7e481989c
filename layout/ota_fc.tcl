drc off
units internal
snap internal

# a stale ota_fc.mag in the run folder would be loaded and drawn over
file delete -force ota_fc.mag
load ota_fc -silent

# drawing helpers

proc grid {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set x1 [expr {round(($x - $size / 2.0) * 200) / 200.0}]
    set y1 [expr {round(($y - $size / 2.0) * 200) / 200.0}]
    box values [grid $x1] [grid $y1] [grid [expr {$x1 + $size}]] [grid [expr {$y1 + $size}]]
    sky130::via${level}_draw
}

# wires run 0.2 um past their end points to cover the via pads
proc hwire {layer width y args} {
    set xs [concat {*}$args]
    set half [expr {$width / 2.0}]
    rect $layer [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $half}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $half}]
}

proc vwire {layer width x args} {
    set ys [concat {*}$args]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# m3 line with a via stack down to m2 at every point
proc riser {x args} {
    foreach y $args {
        via 2 $x $y
    }
    vwire m3 0.4 $x $args
}

proc port_label {name layer x y index} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] \
        [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make $index
}

# device placement

proc generate {name device x y params} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    return [sky130::getbox]
}

# x is the left edge of the diffusion and yc the middle of the channel.
# gate contacts go on one side only, which leaves the other side free for metal.
proc mos {name device x yc w l nf {side top}} {
    global dev
    set top [expr {$side eq "top"}]
    lassign [generate $name $device 0 0 [list w $w l $l nf $nf guard 0 \
        topc $top botc [expr {!$top}]]] x1 y1 x2 y2
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set contact [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    set margin [expr {[string match *pfet* $device] ? 0.5 : 0.44}]
    set left [expr {($x1 + $x2 - $width) / 2.0}]
    if {$top} {
        set middle [expr {$y2 - $margin - $w / 2.0}]
    } else {
        set middle [expr {$y1 + $margin + $w / 2.0}]
    }
    move to [grid [expr {$x1 + $x - $left}]] [grid [expr {$y1 + $yc - $middle}]]
    set strips {}
    for {set j 0} {$j <= $nf} {incr j} {
        lappend strips [expr {$x + 0.145 + $j * $pitch}]
    }
    set sign [expr {$top ? 1 : -1}]
    set dev($name) [dict create strips $strips yc $yc w $w side $side \
        gate [expr {$yc + $sign * ($w / 2.0 + $contact)}] \
        finger [expr {$x + 0.29 + $l / 2.0}] left $x right [expr {$x + $width}]]
}

proc left {name} {
    global dev
    return [dict get $dev($name) left]
}

proc right {name} {
    global dev
    return [dict get $dev($name) right]
}

proc strip {name j} {
    global dev
    return [lindex [dict get $dev($name) strips] $j]
}

# even strips are drains, odd strips sources
proc terminals {name parity} {
    global dev
    set result {}
    set j 0
    foreach x [dict get $dev($name) strips] {
        if {$j % 2 == $parity} {lappend result $x}
        incr j
    }
    return $result
}

proc drains {name} {
    return [terminals $name 0]
}

proc sources {name} {
    return [terminals $name 1]
}

proc taps {xs y} {
    foreach x $xs {
        via 1 $x $y
    }
}

# m1 bar over the gate contacts of a row of devices
proc gatebar {name x1 x2} {
    global dev
    set y [dict get $dev($name) gate]
    if {[dict get $dev($name) side] eq "top"} {
        rect m1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.185}]
    } else {
        rect m1 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.115}]
    }
}

proc barcenter {name} {
    global dev
    set sign [expr {[dict get $dev($name) side] eq "top" ? 1 : -1}]
    return [expr {[dict get $dev($name) gate] + $sign * 0.035}]
}

# m1 from the gate contact of a lone device to a bar at y
proc gatelink {name y} {
    global dev
    set x [dict get $dev($name) finger]
    rect m1 [expr {$x - 0.15}] [dict get $dev($name) gate] [expr {$x + 0.15}] $y
}

# diode connection, strips joined to the gate bar
proc diode {name xs} {
    global dev
    set yc [dict get $dev($name) yc]
    set half [expr {[dict get $dev($name) w] / 2.0}]
    set bar [barcenter $name]
    foreach x $xs {
        if {$bar > $yc} {
            rect m1 [expr {$x - 0.115}] [expr {$yc + $half - 0.1}] [expr {$x + 0.115}] $bar
        } else {
            rect m1 [expr {$x - 0.115}] $bar [expr {$x + 0.115}] [expr {$yc - $half + 0.1}]
        }
    }
}

# strips run straight out to a supply ring on the side away from the gate
proc stubs {name xs y} {
    global dev
    set yc [dict get $dev($name) yc]
    set half [expr {[dict get $dev($name) w] / 2.0}]
    foreach x $xs {
        if {$y > $yc} {
            rect m1 [expr {$x - 0.115}] [expr {$yc + $half - 0.1}] [expr {$x + 0.115}] $y
        } else {
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$yc - $half + 0.1}]
        }
    }
}

proc ring {type x1 y1 x2 y2} {
    set x [grid [expr {($x1 + $x2) / 2.0}]]
    set y [grid [expr {($y1 + $y2) / 2.0}]]
    box values $x $y $x $y
    if {$type eq "p"} {
        set kind {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set kind {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set params [dict merge $sky130::ruleset $kind \
        {viagb 96 viagt 96 viagl 96 viagr 96 full_metal 1}]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

# substrate tap row on li, joined to a ring at its ends
proc taprow {x1 x2 y} {
    box values [grid $x1] [grid [expr {$y - 0.085}]] [grid $x2] [grid [expr {$y + 0.085}]]
    sky130::subconn_draw
}

proc rail {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 3.0}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# floorplan

set nx0 24.0
set npitch 10.07
set ya 7.5
set yb 17.7
set yc 27.9
set p1 38.7
set p2 44.9
set p3 50.95
set q1 40.0
set q2 47.2

proc column {c} {
    global nx0 npitch
    return [expr {$nx0 + $c * $npitch}]
}

proc gap {c} {
    return [expr {[column $c] + 9.47}]
}

set x_sinka 17.5
set x_sinkb 18.5
set x_refs 19.5
set x_pbs 20.5
set x_pcs 21.5
set x_ibn 22.5
set x_pcas [gap 0]
set x_pbias [gap 1]
set x_ncas [gap 2]
set x_out_p 58.6
set x_mirror [gap 3]
set x_folda [gap 4]
set x_foldb [gap 5]
set x_out [gap 7]
set x_sourcea 38.5
set x_sourceb 47.2
set x_tail 68.7
set x_inp 71.2
set x_inm 98.6

# folding sinks and bias references
set nfet sky130_fd_pr__nfet_01v8
set order_a {A B B A A B B A}
set order_b {B A A B B A A B}

mos XNREF $nfet [column 0] $ya 8 4 2
mos XNPB $nfet [column 1] $ya 8 4 2
mos XNPC $nfet [column 0] $yb 8 4 2
foreach c {2 3 4 5 6 7 8 9} a $order_a b $order_b {
    mos XSINK${a}_$c $nfet [column $c] $ya 8 4 2
    mos XSINK${b}_r$c $nfet [column $c] $yb 8 4 2
}

foreach y [list $ya $yb] first {XNREF XNPC} suffix {_ _r} order [list $order_a $order_b] {
    gatebar $first [expr {$x_ibn - 0.2}] [right XSINKA_9]
    via 1 $x_ibn [barcenter $first]
    foreach c {2 3 4 5 6 7 8 9} side $order {
        set name XSINK${side}${suffix}$c
        if {$side eq "A"} {
            taps [drains $name] [expr {$y + 2.8}]
            taps [sources $name] [expr {$y - 2.0}]
        } else {
            taps [drains $name] [expr {$y + 2.0}]
            taps [sources $name] [expr {$y - 2.8}]
        }
    }
    hwire m2 0.4 [expr {$y + 2.8}] [column 2] [right XSINKA_9]
    hwire m2 0.4 [expr {$y + 2.0}] [column 2] [right XSINKA_9]
    hwire m2 0.4 [expr {$y - 2.0}] $x_sinka [right XSINKA_9]
    hwire m2 0.4 [expr {$y - 2.8}] $x_sinkb [right XSINKA_9]
}
riser $x_ibn [barcenter XNREF] [barcenter XNPC]

diode XNREF [drains XNREF]
taps [sources XNREF] [expr {$ya - 1.2}]
hwire m2 0.4 [expr {$ya - 1.2}] $x_refs [sources XNREF]

taps [drains XNPB] [expr {$ya + 1.2}]
hwire m2 0.4 [expr {$ya + 1.2}] [strip XNPB 0] $x_pbias
taps [sources XNPB] [expr {$ya - 0.4}]
hwire m2 0.4 [expr {$ya - 0.4}] $x_pbs [sources XNPB]

taps [drains XNPC] [expr {$yb + 1.2}]
hwire m2 0.4 [expr {$yb + 1.2}] [strip XNPC 0] $x_pcas
taps [sources XNPC] [expr {$yb - 1.2}]
hwire m2 0.4 [expr {$yb - 1.2}] $x_pcs [sources XNPC]

# nfet cascodes
mos XNCD_1 $nfet [column 0] $yc 8 4 2
mos XNCD_2 $nfet [column 9] $yc 8 4 2
foreach c {1 2 3 4 5 6 7 8} side $order_a {
    set name XNC${side}_$c
    mos $name $nfet [column $c] $yc 8 4 2
    if {$side eq "A"} {
        taps [drains $name] [expr {$yc + 2.8}]
        taps [sources $name] [expr {$yc - 2.0}]
    } else {
        taps [drains $name] [expr {$yc + 2.0}]
        taps [sources $name] [expr {$yc - 2.8}]
    }
}
mos XNST $nfet [column 10] [expr {$yc - 1.2}] 0.5 2.3 1
set ncas_bar [barcenter XNCD_1]
gatebar XNCD_1 [column 0] [right XNST]
gatelink XNST $ncas_bar
diode XNCD_1 [drains XNCD_1]
diode XNCD_2 [drains XNCD_2]
taps [concat [sources XNCD_1] [sources XNCD_2] [strip XNST 0]] [expr {$yc - 1.2}]
hwire m2 0.4 [expr {$yc - 1.2}] [sources XNCD_1] [strip XNST 0]
hwire m2 0.4 [expr {$yc + 2.8}] [column 1] [right XNCA_8]
hwire m2 0.4 [expr {$yc + 2.0}] [column 1] $x_out
hwire m2 0.4 [expr {$yc - 2.0}] [column 1] [right XNCA_8]
hwire m2 0.4 [expr {$yc - 2.8}] [column 1] [right XNCA_8]

# bias resistors, 64 um as four 16 um segments, interleaved
set res sky130_fd_pr__res_high_po_0p35
lassign [generate XRBIAS $res 3.0 5.5 {l 16 nx 12 guard 0}] rx1 ry1 rx2 ry2
set rtop [expr {($ry1 + $ry2) / 2.0 + 7.92 + 1.985 - 0.35}]
set rbottom [expr {($ry1 + $ry2) / 2.0 - 7.92 - 1.985 + 0.35}]
proc segment {x0 i} {
    return [expr {$x0 + 0.175 + 0.83 * $i}]
}
proc jumper {x0 i k yend ytrack} {
    set xa [segment $x0 $i]
    set xb [segment $x0 $k]
    vwire m1 0.3 $xa $yend $ytrack
    vwire m1 0.3 $xb $yend $ytrack
    via 1 $xa $yend
    via 1 $xb $yend
    via 1 $xa $ytrack
    via 1 $xb $ytrack
    hwire m2 0.4 $ytrack $xa $xb
}
foreach pair {{0 3} {6 9}} {jumper $rx1 {*}$pair $rbottom 2.6}
foreach pair {{1 4} {7 10}} {jumper $rx1 {*}$pair $rbottom 3.4}
foreach pair {{2 5} {8 11}} {jumper $rx1 {*}$pair $rbottom 4.2}
jumper $rx1 3 6 $rtop 26.6
jumper $rx1 4 7 $rtop 27.4
jumper $rx1 5 8 $rtop 28.2
foreach i {9 10 11} {
    set x [segment $rx1 $i]
    vwire m1 0.3 $x $rtop 29.0
    via 1 $x $rtop
    via 1 $x 29.0
}
hwire m2 0.4 29.0 1.0 [segment $rx1 11]
via 1 1.0 29.0
foreach i {0 1 2} y {29.8 30.6 31.4} x [list $x_refs $x_pbs $x_pcs] {
    set xs [segment $rx1 $i]
    vwire m1 0.3 $xs $rtop $y
    via 1 $xs $rtop
    via 1 $xs $y
    hwire m2 0.4 $y $xs $x
}
riser $x_refs 29.8 [expr {$ya - 1.2}]
riser $x_pbs 30.6 [expr {$ya - 0.4}]
riser $x_pcs 31.4 [expr {$yb - 1.2}]

# folding sink resistors, one segment each so that they keep the schematic's contact heads
lassign [generate XRSINK $res 13.5 5.5 {l 6.74 nx 2 guard 0}] sx1 sy1 sx2 sy2
set stop [expr {($sy1 + $sy2) / 2.0 + 3.29 + 1.985 - 0.35}]
set sbottom [expr {($sy1 + $sy2) / 2.0 - 3.29 - 1.985 + 0.35}]
foreach i {0 1} y {17.0 17.8} x [list $x_sinka $x_sinkb] {
    set xs [segment $sx1 $i]
    vwire m1 0.3 $xs $stop $y
    via 1 $xs $stop
    via 1 $xs $y
    hwire m2 0.4 $y $xs $x
    vwire m1 0.3 $xs 1.0 $sbottom
}
riser $x_sinka [expr {$ya - 2.0}] [expr {$yb - 2.0}] 17.0
riser $x_sinkb [expr {$ya - 2.8}] [expr {$yb - 2.8}] 17.8

# pfet cascodes
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt
mos XPST $lvt 26.0 $p1 0.8 2.4 1
mos XPCD $lvt 30.4 $p1 3 2 2
foreach k {0 1 2 3} side {A B B A} {
    set name XPC${side}_$k
    mos $name $lvt [expr {36.67 + 6.27 * $k}] $p1 3 2 2
    if {$side eq "A"} {
        taps [drains $name] [expr {$p1 + 1.2}]
        taps [sources $name] [expr {$p1 - 0.4}]
    } else {
        taps [drains $name] [expr {$p1 + 0.4}]
        taps [sources $name] [expr {$p1 - 1.2}]
    }
}
gatebar XPCD [left XPST] [right XPCA_3]
gatelink XPST [barcenter XPCD]
diode XPCD [drains XPCD]
taps [list [strip XPST 0] [strip XPCD 1]] $p1
hwire m2 0.4 $p1 [strip XPST 0] [strip XPCD 1]
stubs XPST [sources XPST] 35.5
hwire m2 0.4 [expr {$p1 + 1.2}] [left XPCA_0] $x_mirror
hwire m2 0.4 [expr {$p1 + 0.4}] [left XPCB_1] $x_out_p
hwire m2 0.4 [expr {$p1 - 0.4}] $x_sourcea [right XPCA_3]
hwire m2 0.4 [expr {$p1 - 1.2}] [left XPCB_1] [right XPCB_2]
via 1 $x_pcas [barcenter XPCD]
riser $x_pcas [expr {$yb + 1.2}] [barcenter XPCD]
riser $x_out_p [expr {$yc + 2.0}] [expr {$p1 + 0.4}]

# pfet mirror
foreach k {0 1 2 3} side {A B B A} {
    set name XPS${side}_$k
    mos $name $pfet [expr {40.0 + 3.98 * $k}] $p2 6 2 1
    taps [sources $name] [expr {$p2 - 0.8}]
    if {$side eq "A"} {
        taps [drains $name] [expr {$p2 + 0.8}]
    } else {
        taps [drains $name] $p2
    }
}
gatebar XPSA_0 [left XPSA_0] [expr {$x_mirror + 0.2}]
hwire m2 0.4 [expr {$p2 - 0.8}] 24.0 [strip XPSA_3 1]
via 1 24.0 [expr {$p2 - 0.8}]
hwire m2 0.4 [expr {$p2 + 0.8}] $x_sourcea [strip XPSA_3 0]
hwire m2 0.4 $p2 [strip XPSB_1 0] [strip XPSB_2 0] $x_sourceb
riser $x_sourcea [expr {$p1 - 0.4}] [expr {$p2 + 0.8}]
riser $x_sourceb [expr {$p1 - 1.2}] $p2
riser $x_mirror [expr {$yc + 2.8}] [expr {$p1 + 1.2}]
via 1 $x_mirror [barcenter XPSA_0]
riser $x_mirror [expr {$p1 + 1.2}] [barcenter XPSA_0]

# tail, its reference and the nfet cascode bias
mos XPREF $pfet 26.0 $p3 2 2 1 bottom
mos XPNC $pfet 29.98 $p3 2 2 1 bottom
mos XTAIL $pfet 33.96 $p3 2 2 14 bottom
gatebar XPREF [left XPREF] [right XTAIL]
diode XPREF [drains XPREF]
foreach name {XPREF XPNC XTAIL} {
    stubs $name [sources $name] 53.5
}
taps [drains XPNC] [expr {$p3 - 0.5}]
hwire m2 0.4 [expr {$p3 - 0.5}] [strip XPNC 0] $x_ncas
taps [drains XTAIL] [expr {$p3 + 0.5}]
hwire m2 0.4 [expr {$p3 + 0.5}] [strip XTAIL 0] $x_tail
via 1 $x_pbias [barcenter XPREF]
riser $x_pbias [expr {$ya + 1.2}] [barcenter XPREF]
via 1 $x_ncas $ncas_bar
riser $x_ncas $ncas_bar [expr {$p3 - 0.5}]

# input pair, cross-quad in its own well on TAIL
foreach y [list $q1 $q2] order {{A B B A} {B A A B}} {
    foreach k {0 1 2 3} side $order {
        set name XIN${side}_[expr {$y == $q1 ? $k : $k + 4}]
        mos $name $lvt [expr {72.5 + 6.45 * $k}] $y 5 1 4 [expr {$side eq "A" ? "top" : "bottom"}]
    }
}
set pair_left [left XINA_0]
set pair_right [right XINA_3]
foreach y [list $q1 $q2] order {{A B B A} {B A A B}} {
    foreach k {0 1 2 3} side $order {
        set name XIN${side}_[expr {$y == $q1 ? $k : $k + 4}]
        if {$side eq "A"} {
            taps [drains $name] [expr {$y + 1.2}]
        } else {
            taps [drains $name] [expr {$y + 0.4}]
        }
        taps [sources $name] [expr {$y - 0.4}]
    }
    set first [expr {$y == $q1 ? "XINA_0" : "XINA_5"}]
    set second [expr {$y == $q1 ? "XINB_1" : "XINB_4"}]
    gatebar $first [expr {$x_inp - 0.2}] $pair_right
    gatebar $second $pair_left [expr {$x_inm + 0.2}]
    via 1 $x_inp [barcenter $first]
    via 1 $x_inm [barcenter $second]
    hwire m2 0.4 [expr {$y + 1.2}] $pair_left $pair_right
    hwire m2 0.4 [expr {$y + 0.4}] $pair_left $pair_right
    hwire m2 0.4 [expr {$y - 0.4}] $x_tail $pair_right
    via 1 70.0 [expr {$y - 0.4}]
}
riser $x_inp [barcenter XINA_0] [barcenter XINA_5]
riser $x_inm [barcenter XINB_1] [barcenter XINB_4]
riser $x_tail [expr {$p3 + 0.5}] [expr {$q1 - 0.4}] [expr {$q2 - 0.4}]
riser $x_folda [expr {$ya + 2.8}] [expr {$yb + 2.8}] [expr {$yc - 2.0}] \
    [expr {$q1 + 1.2}] [expr {$q2 + 1.2}]
riser $x_foldb [expr {$ya + 2.0}] [expr {$yb + 2.0}] [expr {$yc - 2.8}] \
    [expr {$q1 + 0.4}] [expr {$q2 + 0.4}]

# output load, top plate on OUT and the m3 bottom plate strapped down to VSS
lassign [generate XCOUT sky130_fd_pr__cap_mim_m3_1 105.5 35.6 {w 18 l 18}] cx1 cy1 cx2 cy2
riser $x_out [expr {$yc + 2.0}] 44.8
via 3 $x_out 44.8
hwire m4 1.0 44.8 $x_out [expr {$cx1 + 9.2}]
rect m3 112.0 -1.0 116.0 [expr {$cy1 + 0.5}]
rect via2 112.2 -0.8 115.8 0.8

# guard rings and rails
ring p 1.0 1.0 129.5 33.5
# the middle nfet row is more than 15 um from the ring, so taps run between the rows.
# they stop short of the resistors and reach VSS through the ring's right side.
taprow 17.0 129.5 [expr {($ya + $yb) / 2.0 + 0.15}]
taprow 17.0 129.5 [expr {($yb + $yc) / 2.0 + 0.15}]
rect m1 [expr {[strip XNST 1] - 0.115}] [expr {$yc - 1.2 - 0.15}] 129.5 [expr {$yc - 1.2 + 0.15}]
ring n 24.0 35.5 67.5 53.5
ring n 70.0 35.5 100.0 51.7
rail 0.0 -1.5 130.5 1.2
rail 0.0 53.3 130.5 56.0

# ports
port_label INP m3 $x_inp [expr {$q1 + 5}] 1
port_label INM m3 $x_inm $q1 2
port_label OUT m3 $x_out 40.0 3
port_label IBN m3 $x_ibn [expr {($ya + $yb) / 2.0}] 4
port_label VDD m1 1.5 54.6 5
port_label VSS m1 1.5 -0.2 6

select top cell
gds write ota_fc
quit -noprompt
