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
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {level x y} {
    set size [dict get {1 0.26 2 0.28 3 0.32} $level]
    set x1 [expr {round(($x - $size / 2.0) * 200) / 200.0}]
    set y1 [expr {round(($y - $size / 2.0) * 200) / 200.0}]
    box values [grid $x1] [grid $y1] [grid [expr {$x1 + $size}]] [grid [expr {$y1 + $size}]]
    sky130::via${level}_draw
}

proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
    # a bare m3 landing between via2 and via3 is below the minimum area
    if {$from <= 2 && $to >= 4} {
        rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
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

# m3 line with a via down to m2 at every point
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

proc generate {name device x y params} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sky130::$device $name {*}[dict merge [sky130::${device}_defaults] $params]
    select cell $name
    return [sky130::getbox]
}

# transistors

# x is the left edge of the diffusion and yc the middle of the channel. Gate contacts go on
# one side only. nets names every source or drain strip from the left, gates every finger.
proc mos {name device x yc w l nets gates {side top}} {
    global dev
    set nf [llength $gates]
    set top [expr {$side eq "top"}]
    lassign [generate $name $device 0 0 [list w $w l $l nf $nf guard 0 \
        topc $top botc [expr {!$top}]]] x1 y1 x2 y2
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf * $pitch + 0.29}]
    set pfet [string match *pfet* $device]
    set contact [expr {$pfet ? 0.32 : 0.275}]
    set margin [expr {$pfet ? 0.5 : 0.44}]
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
    set dev($name) [dict create strips $strips nets $nets yc $yc w $w side $side sign $sign \
        gate [expr {$yc + $sign * ($w / 2.0 + $contact)}] left $x right [expr {$x + $width}]]
}

proc param {name key} {
    global dev
    return [dict get $dev($name) $key]
}

proc strip {name j} {
    return [lindex [param $name strips] $j]
}

proc finger {name j} {
    return [expr {([strip $name $j] + [strip $name [expr {$j + 1}]]) / 2.0}]
}

proc right {name} {
    return [param $name right]
}

# x of every strip on a net
proc strips_of {name net} {
    set result {}
    foreach x [param $name strips] n [param $name nets] {
        if {$n eq $net} {lappend result $x}
    }
    return $result
}

# via1 on every strip of a net at height y
proc taps {name net y} {
    set xs [strips_of $name $net]
    foreach x $xs {
        via 1 $x $y
    }
    return $xs
}

proc bus {net y names {ends {}}} {
    set xs $ends
    foreach name $names {
        lappend xs {*}[taps $name $net $y]
    }
    hwire m2 0.4 $y $xs
}

proc barcenter {name} {
    return [expr {[param $name gate] + [param $name sign] * 0.035}]
}

# m1 bar over the gate contacts of fingers first to last; a wide end also covers its strip, for ties
proc bar {name first last {wide_left 0} {wide_right 0}} {
    set s1 [strip $name $first]
    set s2 [strip $name [expr {$last + 1}]]
    set x1 [expr {$wide_left ? $s1 - 0.115 : $s1 + 0.165}]
    set x2 [expr {$wide_right ? $s2 + 0.115 : $s2 - 0.165}]
    set y [param $name gate]
    set sign [param $name sign]
    rect m1 $x1 [expr {$y - $sign * 0.115}] $x2 [expr {$y + $sign * 0.185}]
}

# strip j joined to the bar over its gate contacts (a diode or a dummy)
proc tie {name j} {
    set x [strip $name $j]
    set edge [expr {[param $name yc] + [param $name sign] * ([param $name w] / 2.0 - 0.1)}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [barcenter $name]
}

# strip j run out on m1 to y, away from the gates
proc stub {name j y} {
    set x [strip $name $j]
    set edge [expr {[param $name yc] - [param $name sign] * ([param $name w] / 2.0 - 0.1)}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $y
}

# via1 on the gate contact of finger j, moved out by offset on an m1 stem
proc gatevia {name j {offset 0}} {
    set x [finger $name $j]
    set y [expr {[barcenter $name] + [param $name sign] * $offset}]
    if {$offset != 0} {
        rect m1 [expr {$x - 0.15}] [barcenter $name] [expr {$x + 0.15}] $y
    }
    via 1 $x $y
    return $y
}

# end dummy of one finger, gate and strips on one net
proc dummy {name} {
    bar $name 0 0 1 1
    tie $name 0
    tie $name 1
}

# strip j bridged on m1 to a guard ring's side at x
proc bridge {name j x} {
    set s [strip $name $j]
    set y [param $name yc]
    rect m1 $s [expr {$y - 0.15}] $x [expr {$y + 0.15}]
}

# guard rings, tap rows and rails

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

# tap row strapped on m1, from one side of a ring to the other
proc taprow {type x1 x2 y} {
    if {$type eq "p"} {
        set contact psc
        set diffusion psd
    } else {
        set contact nsc
        set diffusion nsd
    }
    rect $diffusion $x1 [expr {$y - 0.125}] $x2 [expr {$y + 0.125}]
    rect $contact [expr {$x1 + 0.34}] [expr {$y - 0.085}] [expr {$x2 - 0.34}] [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.5}] [expr {$y - 0.085}] [expr {$x2 - 0.5}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.145}] $x2 [expr {$y + 0.145}]
}

proc rail {x1 y1 x2 y2} {
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 3.0}] [expr {$y1 + 0.2}] [expr {$x2 - 0.2}] [expr {$y2 - 0.2}]
}

# resistor cell turned on its side; heads left and right, segments 0.83 um apart from the bottom
proc resistors {name l nx x y} {
    generate $name sky130_fd_pr__res_high_po_0p35 0 0 [list l $l nx $nx guard 0]
    rotate 90
    select cell $name
    move to [grid $x] [grid $y]
    select cell $name
    lassign [sky130::getbox] x1 y1 x2 y2
    set rows {}
    set middle [expr {($y1 + $y2) / 2.0}]
    for {set k 0} {$k < $nx} {incr k} {
        lappend rows [expr {$middle + 0.83 * ($k - ($nx - 1) / 2.0)}]
    }
    return [list $x1 $x2 $rows]
}

# vertical lines

# every line is m3 and collects its landings, then is drawn once at the end
proc land {net y {from 2}} {
    global lines
    set x [set ::x_$net]
    stack $x $y $from 3
    lappend lines($net) $y
}

# floorplan

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set lvt sky130_fd_pr__pfet_01v8_lvt

set ring_left 0.3
set ring_right 47.45

# phi1 lines on the left, the held gates and bias lines next, the signal nodes on the right
set x_phi1 0.8
set x_phi1_bar 1.6
set x_phi1_gate 2.4
set x_tailgate 3.2
set x_ncas 4.2
set x_pbias 5.2
set x_pcas 6.2
set x_sinkgate 7.2
set x_ncash 8.2
set x_pcash 9.2
set x_ibn 10.0
set x_refs 10.8
set x_pbs 11.6
set x_pcs 12.4
set x_tail 30.0
set x_folda 39.5
set x_foldb 40.5
set x_sinka 41.5
set x_sinkb 42.5
set x_mirror 43.5
set x_out 44.5
set x_vss 46.1
set x_vdd 46.95

# bias block: degeneration of the mirror from IBN, phi1 switches and drivers

set b0_bottom 0.6
set b0_top 15.4

# 64 um resistors as two 32 um halves in series, so that three of them fit across the cell
lassign [resistors XRBIAS 32 6 10.6 1.3] res_left res_right res_rows
set head_left [expr {$res_left + 1.05}]
set head_right [expr {$res_right - 1.05}]
foreach {low high} {0 1 2 3 4 5} {
    rect m1 [expr {$head_left - 0.4}] [lindex $res_rows $low] [expr {$head_left + 0.4}] [lindex $res_rows $high]
}
foreach k {1 3 5} {
    set y [lindex $res_rows $k]
    rect m1 $head_right [expr {$y - 0.125}] $ring_right [expr {$y + 0.125}]
}
foreach k {0 2 4} net {refs pbs pcs} {
    set y [lindex $res_rows $k]
    via 1 $head_right $y
    hwire m2 0.3 $y $head_right [set x_$net]
    land $net $y
}

# phi1 switches, one above the other
foreach {name y in out} {
    XHPCAS  6.6 pcas pcash
    XHNCASN 8.8 ncas ncash
    XHTAIL  11.0 pbias tailgate
    XHSINK  13.2 ibn sinkgate
} {
    mos $name $nfet 0.9 $y 1 0.5 [list [string toupper $in] [string toupper $out]] {PHI1_GATE}
    via 1 [strip $name 1] $y
    hwire m2 0.3 $y [strip $name 1] [set x_$out]
    land $out $y
    stub $name 0 [expr {$y - 0.9}]
    via 1 [strip $name 0] [expr {$y - 0.9}]
    hwire m2 0.3 [expr {$y - 0.9}] [strip $name 0] [set x_$in]
    land $in [expr {$y - 0.9}]
    # gate contact carried over the output strip to the clock line
    set g [barcenter $name]
    rect m1 [expr {[finger $name 0] - 0.2}] [expr {$g - 0.15}] [expr {$x_phi1_gate + 0.2}] [expr {$g + 0.15}]
    land phi1_gate $g 1
}

# an inverter's output from its drain strip and its input from its gate, out to their lines
proc inverter_wires {name drain out in} {
    set y [param $name yc]
    via 1 [strip $name $drain] $y
    hwire m2 0.38 $y [strip $name $drain] [set ::x_$out]
    land $out $y
    set g [gatevia $name 0 0.35]
    hwire m2 0.38 $g [finger $name 0] [set ::x_$in]
    land $in $g
}

# inverter nfets under the switches
mos XINV1N $nfet 3.6 2.2 0.42 0.15 {PHI1_BAR VSS} {PHI1}
mos XINV2N $nfet 6.4 4.1 0.42 0.15 {PHI1_GATE VSS} {PHI1_BAR}
foreach {name out in} {XINV1N phi1_bar phi1 XINV2N phi1_gate phi1_bar} {
    stub $name 1 $b0_bottom
    inverter_wires $name 0 $out $in
}

ring p $ring_left $b0_bottom $ring_right $b0_top

# tail, its reference, the nfet cascode bias and the phi1 pfets

set a_bottom 16.4
set a_top 24.6
set t1 18.1
set t2 22.3
set ntap_a 20.6

# tail fingers in two rows, the PBIAS diode at the start of one and the NCAS copy at the start of the other
set nets1 [list PBIAS PBIAS]
for {set k 0} {$k < 6} {incr k} {lappend nets1 VDD TAIL}
lappend nets1 TAIL
mos XT1 $pfet 10.5 $t1 2 2 $nets1 [concat PBIAS PBIAS [lrepeat 11 TAILGATE] TAIL]
set nets2 [list NCAS NCAS]
for {set k 0} {$k < 6} {incr k} {lappend nets2 VDD TAIL}
lappend nets2 VDD VDD
mos XT2 $pfet 10.5 $t2 2 2 $nets2 [concat NCAS PBIAS [lrepeat 12 TAILGATE] VDD]

bar XT1 0 1 1 0
tie XT1 0
tie XT1 1
bar XT1 2 12
bar XT1 13 13 0 1
tie XT1 14
set y [gatevia XT1 0 0.5]
hwire m2 0.3 $y [finger XT1 0] $x_pbias
land pbias $y
set y [gatevia XT1 6]
hwire m2 0.3 $y [finger XT1 6] $x_tailgate
land tailgate $y
bus TAIL $t1 XT1 $x_tail
land tail $t1
foreach j {2 4 6 8 10 12} {stub XT1 $j $a_bottom}

bar XT2 0 0 1 0
tie XT2 0
bar XT2 1 1
bar XT2 2 13
bar XT2 14 14 0 1
tie XT2 15
set y [gatevia XT2 1 0.5]
hwire m2 0.3 $y [finger XT2 1] $x_pbias
land pbias $y
set y [gatevia XT2 6]
hwire m2 0.3 $y [finger XT2 6] $x_tailgate
land tailgate $y
bus NCAS [expr {$t2 + 0.5}] XT2 $x_ncas
land ncas [expr {$t2 + 0.5}]
bus TAIL [expr {$t2 - 0.5}] XT2 $x_tail
land tail [expr {$t2 - 0.5}]
foreach j {2 4 6 8 10 12 14 15} {stub XT2 $j $ntap_a}
taprow n 10.3 $ring_right $ntap_a

# phi1 pfets and the pfet half of the NCASH switch
mos XINV1P $pfet 0.9 17.6 1 0.15 {VDD PHI1_BAR} {PHI1}
mos XINV2P $pfet 0.9 19.9 1 0.15 {VDD PHI1_GATE} {PHI1_BAR}
mos XHNCASP $pfet 3.0 22.0 1 0.5 {NCAS NCASH} {PHI1_BAR}
foreach {name out in} {XINV1P phi1_bar phi1 XINV2P phi1_gate phi1_bar} {
    bridge $name 0 $ring_left
    inverter_wires $name 1 $out $in
}
set y [param XHNCASP yc]
via 1 [strip XHNCASP 1] $y
hwire m2 0.3 $y [strip XHNCASP 1] $x_ncash
land ncash $y
stub XHNCASP 0 [expr {$y - 0.9}]
via 1 [strip XHNCASP 0] [expr {$y - 0.9}]
hwire m2 0.3 [expr {$y - 0.9}] [strip XHNCASP 0] $x_ncas
land ncas [expr {$y - 0.9}]
set g [barcenter XHNCASP]
rect m1 [expr {[finger XHNCASP 0] + 0.2}] [expr {$g - 0.15}] [expr {$x_phi1_bar - 0.2}] [expr {$g + 0.15}]
land phi1_bar $g 1

ring n $ring_left $a_bottom $ring_right $a_top

# input pair, cross-quad in its own well on TAIL

set q_bottom 26.5
set q_top 39.6
set qa 30.1
set qb 35.7
set q_left 29.6
set q_second [expr {$q_left + 7.41 + 0.4}]

set nets_a [list TAIL TAIL FOLDA TAIL FOLDA TAIL FOLDA TAIL FOLDA]
set nets_b [list FOLDB TAIL FOLDB TAIL FOLDB TAIL FOLDB TAIL TAIL]
set nets_c [list TAIL TAIL FOLDB TAIL FOLDB TAIL FOLDB TAIL FOLDB]
set nets_d [list FOLDA TAIL FOLDA TAIL FOLDA TAIL FOLDA TAIL TAIL]
mos XPA1 $lvt $q_left $qa 5 0.6 $nets_a [concat TAIL [lrepeat 7 INP]] bottom
mos XPA2 $lvt $q_second $qa 5 0.6 $nets_b [concat [lrepeat 7 INM] TAIL] bottom
mos XPB1 $lvt $q_left $qb 5 0.6 $nets_c [concat TAIL [lrepeat 7 INM]] top
mos XPB2 $lvt $q_second $qb 5 0.6 $nets_d [concat [lrepeat 7 INP] TAIL] top

foreach {first second} {XPA1 XPA2 XPB1 XPB2} {
    bar $first 0 0 1 0
    tie $first 0
    bar $first 1 7
    bar $second 0 6
    bar $second 7 7 0 1
    tie $second 8
}
foreach y [list $qa $qb] names {{XPA1 XPA2} {XPB1 XPB2}} {
    bus FOLDA [expr {$y + 1.6}] $names $x_folda
    land folda [expr {$y + 1.6}]
    bus FOLDB [expr {$y + 0.8}] $names $x_foldb
    land foldb [expr {$y + 0.8}]
    bus TAIL [expr {$y - 0.8}] $names [expr {$q_left - 0.6}]
    via 1 [expr {$q_left - 0.6}] [expr {$y - 0.8}]
}
land tail [expr {$qa - 0.8}]

# INP on m3 and INM on m4, each from a bottom bar to a top bar across the quad
set inp_low [finger XPA1 6]
set inp_high [finger XPB2 0]
set inm_low [finger XPA2 6]
set inm_high [finger XPB1 3]
set yb [barcenter XPA1]
set yt [barcenter XPB2]
stack $inp_low $yb 1 3
stack $inp_high $yt 1 3
set inp_jog [expr {$yt - 1.0}]
vwire m3 0.4 $inp_low $yb $inp_jog
hwire m3 0.4 $inp_jog $inp_low $inp_high
vwire m3 0.4 $inp_high $inp_jog $yt
stack $inm_low $yb 1 4
stack $inm_high $yt 1 4
set inm_jog [expr {$yt + 1.0}]
vwire m4 0.4 $inm_low $yb $inm_jog
hwire m4 0.4 $inm_jog $inm_low $inm_high
vwire m4 0.4 $inm_high $inm_jog $yt

ring n [expr {$q_left - 0.6}] $q_bottom [expr {$q_second + 7.41 + 0.6}] $q_top

# folding sinks with the mirror's references, their resistors, the nfet cascodes and their bias

set b1_bottom 40.5
set b1_top 107.7
set r0 45.2
set r1 54.5
set tap1 59.4
set r2 64.3
set r3 73.6
set tap2 78.5
set rc 83.9
set tap3 88.8
set c0 93.7
set c1 103.0

# sinks: A and B units in a checkerboard, common-centroid both ways, the references at the row
# ends beside them and a dummy at the far ends
set unit_x {}
for {set k 0} {$k < 7} {incr k} {lappend unit_x [expr {6.17 + 5.17 * $k}]}
set references {
    XNPB {PBS PBIAS PBS}
    XNREF {REFS IBN REFS}
    XNPC {PCS PCAS PCS}
    DIBN {IBN IBN IBN}
}
foreach row {0 1 2 3} y [list $r0 $r1 $r2 $r3] side {top bottom top bottom} first {A B B A} \
    {reference nets} $references {
    set other [expr {$first eq "A" ? "B" : "A"}]
    mos $reference $nfet 1.0 $y 8 2 $nets {IBN IBN} $side
    mos DS$row $nfet 42.36 $y 8 2 {VSS VSS} {VSS} $side
    dummy DS$row
    bridge DS$row 1 $ring_right
    set names {}
    foreach x $unit_x k {0 1 2 3 4 5 6} {
        set p [expr {$k % 2 ? $other : $first}]
        mos XS${row}_$k $nfet $x $y 8 2 [list SINK$p FOLD$p SINK$p] {SINKGATE SINKGATE} $side
        lappend names XS${row}_$k
    }
    foreach net {FOLDA FOLDB SINKA SINKB} dy {2.8 2.0 -2.0 -2.8} {
        bus $net [expr {$y + $dy}] $names [set x_[string tolower $net]]
        land [string tolower $net] [expr {$y + $dy}]
    }
}
# references: drains to their lines above the middle, sources below
foreach {name drain source} {XNPB pbias pbs XNREF {} refs XNPC pcas pcs} {
    set y [param $name yc]
    if {$drain ne ""} {
        bus [string toupper $drain] [expr {$y + 1.2}] $name [set x_$drain]
        land $drain [expr {$y + 1.2}]
    }
    bus [string toupper $source] [expr {$y - 1.2}] $name [set x_$source]
    land $source [expr {$y - 1.2}]
}
tie XNREF 1
foreach j {0 1 2} {tie DIBN $j}

# one bar serves each pair of facing rows
foreach {low high reference} {0 1 XNPB 2 3 XNPC} {
    set y1 [expr {[param XS${low}_0 gate] - 0.115}]
    set y2 [expr {[param XS${high}_0 gate] + 0.115}]
    rect m1 [expr {[strip XS${low}_0 0] + 0.165}] $y1 [expr {[strip XS${low}_6 2] - 0.165}] $y2
    rect m1 [expr {[strip $reference 0] - 0.115}] $y1 [expr {[strip $reference 2] + 0.115}] $y2
    rect m1 [expr {[strip DS$low 0] - 0.115}] $y1 [expr {[strip DS$low 1] + 0.115}] $y2
    set middle [expr {($y1 + $y2) / 2.0}]
    land sinkgate [expr {$middle - 0.3}] 1
    via 1 [finger $reference 0] [expr {$middle + 0.3}]
    hwire m2 0.3 [expr {$middle + 0.3}] [finger $reference 0] $x_ibn
    land ibn [expr {$middle + 0.3}]
}
taprow p $ring_left $ring_right $tap1

# cascode bias: diode, its dummies, the triode device under it and the sink resistors
mos DNC0 $nfet 1.0 $rc 8 4 {VSS VSS} {VSS} bottom
mos XNCD $nfet 5.88 $rc 8 4 {NSTACK NCAS NSTACK NCAS NSTACK} {NCAS NCAS NCAS NCAS} bottom
mos DNC1 $nfet 23.63 $rc 8 4 {VSS VSS} {VSS} bottom
mos XNST $nfet 29.0 [expr {$rc - 4.0 + 0.25}] 0.5 1.8 {NSTACK VSS} {NCAS} bottom
dummy DNC0
dummy DNC1
bridge DNC0 0 $ring_left
stub DNC1 1 $tap3
bar XNCD 0 3
tie XNCD 1
tie XNCD 3
bar XNST 0 0
stub XNST 1 $tap3
set y [gatevia XNST 0 0.5]
via 1 10.0 $y
rect m1 9.85 [barcenter XNCD] 10.15 $y
hwire m2 0.3 $y [finger XNST 0] $x_ncas
land ncas $y
bus NSTACK [param XNST yc] {XNCD XNST}

lassign [generate XRSINK sky130_fd_pr__res_high_po_0p35 0 0 {l 3.643 nx 2 guard 0}] sx1 sy1 sx2 sy2
move to [grid 34.0] [grid [expr {$rc - 3.9}]]
lassign [sky130::getbox] sx1 sy1 sx2 sy2
foreach x [list [expr {$sx1 + 0.175}] [expr {$sx1 + 1.005}]] net {sinka sinkb} y {87.0 86.2} {
    rect m1 [expr {$x - 0.125}] [expr {$sy2 - 2.0}] [expr {$x + 0.125}] $y
    via 1 $x $y
    hwire m2 0.4 $y $x [set x_$net]
    land $net $y
    rect m1 [expr {$x - 0.125}] $tap2 [expr {$x + 0.125}] [expr {$sy1 + 2.0}]
}
taprow p $ring_left $ring_right $tap2
taprow p $ring_left $ring_right $tap3

# nfet cascodes, A and B crossed over two facing rows
foreach row {0 1} y [list $c0 $c1] side {top bottom} order {{A B} {B A}} {
    mos DC${row}_0 $nfet 1.0 $y 8 4 {VSS VSS} {VSS} $side
    mos DC${row}_1 $nfet 41.38 $y 8 4 {VSS VSS} {VSS} $side
    dummy DC${row}_0
    dummy DC${row}_1
    bridge DC${row}_0 0 $ring_left
    bridge DC${row}_1 1 $ring_right
    set names {}
    foreach x {5.88 23.63} p $order {
        set drain [expr {$p eq "A" ? "MIRROR" : "OUT"}]
        mos XC${row}_$p $nfet $x $y 8 4 [list FOLD$p $drain FOLD$p $drain FOLD$p] {NCASH NCASH NCASH NCASH} $side
        lappend names XC${row}_$p
    }
    foreach net {MIRROR OUT FOLDA FOLDB} dy {2.8 2.0 -2.0 -2.8} {
        bus $net [expr {$y + $dy}] $names [set x_[string tolower $net]]
        land [string tolower $net] [expr {$y + $dy}]
    }
}
set y1 [expr {[param XC0_A gate] - 0.115}]
set y2 [expr {[param XC1_A gate] + 0.115}]
rect m1 [expr {[strip XC0_A 0] + 0.165}] $y1 [expr {[strip XC0_B 4] - 0.165}] $y2
land ncash [expr {($y1 + $y2) / 2.0}] 1
foreach end {0 1} {
    rect m1 [expr {[strip DC0_$end 0] - 0.115}] $y1 [expr {[strip DC0_$end 1] + 0.115}] $y2
}

ring p $ring_left $b1_bottom $ring_right $b1_top

# tail hold capacitor over the sinks, bottom plate to the VDD strap
lassign [generate XCTAIL sky130_fd_pr__cap_mim_m3_1 0 0 {w 16 l 16}] cx1 cy1 cx2 cy2
move to [grid 14.2] [grid 42.0]
lassign [sky130::getbox] cx1 cy1 cx2 cy2
set y 44.0
hwire m4 0.6 $y [expr {$cx2 - 0.4}] $x_vdd
stack $x_vdd $y 2 4
set y 51.0
hwire m4 0.6 $y $x_tailgate [expr {$cx1 + 3.0}]
land tailgate $y
via 3 $x_tailgate $y

# output load over the cascodes, bottom plate to the tap row below the bias row
lassign [generate XCOUT sky130_fd_pr__cap_mim_m3_1 0 0 {w 20 l 20}] ox1 oy1 ox2 oy2
move to [grid 10.8] [grid 80.6]
foreach x {16.0 26.0} {
    rect m3 [expr {$x - 0.5}] [expr {$tap2 - 0.3}] [expr {$x + 0.5}] 81.0
    stack $x $tap2 1 3
}
# the bottom plate's m4 strip runs down the right side, so OUT leaves over the top
select cell XCOUT
lassign [sky130::getbox] ox1 oy1 ox2 oy2
set y [expr {$oy2 + 0.6}]
vwire m4 0.6 30.0 98.0 $y
hwire m4 0.6 $y 30.0 $x_out
land out $y
via 3 $x_out $y

# pfet cascodes, their bias and the mirror

set c_bottom 108.7
set c_top 121.9
set pc 111.7
set ntap_c 113.9
set pm 117.6

mos XPST $lvt 1.2 [expr {$pc - 1.5 + 0.4}] 0.8 2.4 {VDD PSTACK} {PCAS} bottom
mos XPCD $lvt 4.48 $pc 3 2 {PSTACK PCAS PSTACK} {PCAS PCAS} bottom
mos DPC0 $lvt 9.65 $pc 3 2 {VDD VDD} {VDD} bottom
mos DPC1 $lvt 33.21 $pc 3 2 {VDD VDD} {VDD} bottom
set names {}
foreach x {12.53 17.7 22.87 28.04} p {A B B A} k {0 1 2 3} {
    set drain [expr {$p eq "A" ? "MIRROR" : "OUT"}]
    mos XPC$k $lvt $x $pc 3 2 [list SOURCE$p $drain SOURCE$p] {PCASH PCASH} bottom
    lappend names XPC$k
}
rect m1 [expr {[strip XPST 0] + 0.165}] [expr {[param XPCD gate] + 0.115}] \
    [expr {[strip XPCD 2] - 0.165}] [expr {[param XPCD gate] - 0.185}]
tie XPCD 1
dummy DPC0
dummy DPC1
rect m1 [expr {[strip XPC0 0] + 0.165}] [expr {[param XPC0 gate] + 0.115}] \
    [expr {[strip XPC3 2] - 0.165}] [expr {[param XPC0 gate] - 0.185}]
land pcas [barcenter XPCD] 1
set y [gatevia XPC0 0 0.5]
hwire m2 0.3 $y [finger XPC0 0] $x_pcash
land pcash $y
bus PSTACK [expr {$pc - 1.1}] {XPST XPCD}
foreach net {MIRROR OUT} dy {1.2 0.4} {
    bus $net [expr {$pc + $dy}] $names [set x_[string tolower $net]]
    land [string tolower $net] [expr {$pc + $dy}]
}
bus SOURCEA [expr {$pc - 0.4}] $names 36.6
bus SOURCEB [expr {$pc - 1.2}] $names 37.6
stub XPST 0 $ntap_c
foreach name {DPC0 DPC1} {
    stub $name 0 $ntap_c
    stub $name 1 $ntap_c
}
taprow n $ring_left $ring_right $ntap_c

mos XPM $pfet 38.2 $pm 6 1 {SOURCEA SOURCEA VDD SOURCEB SOURCEB} {SOURCEA MIRROR MIRROR SOURCEB}
bar XPM 0 0 1 0
tie XPM 0
bar XPM 1 2
bar XPM 3 3 0 1
tie XPM 4
stub XPM 2 $ntap_c
bus SOURCEA [expr {$pm + 1.2}] XPM 36.6
bus SOURCEB [expr {$pm - 1.2}] XPM 37.6
foreach x {36.6 37.6} low [list [expr {$pc - 0.4}] [expr {$pc - 1.2}]] high [list [expr {$pm + 1.2}] [expr {$pm - 1.2}]] {
    riser $x $low $high
}
set y [gatevia XPM 1]
hwire m2 0.3 $y [finger XPM 1] $x_mirror
land mirror $y

ring n $ring_left $c_bottom $ring_right $c_top

# cascode gate hold capacitor, bottom plate to the VDD rail above
lassign [generate XCPCAS sky130_fd_pr__cap_mim_m3_1 0 0 {w 12 l 12}] px1 py1 px2 py2
move to [grid 10.8] [grid 109.0]
rect m3 17.0 120.9 18.0 122.9
stack 17.5 122.5 2 3
set y 115.0
hwire m4 0.6 $y $x_pcash 14.0
land pcash $y
via 3 $x_pcash $y

# lines, rails and straps

foreach net [array names lines] {
    vwire m3 0.4 [set x_$net] $lines($net)
}

rail 0.0 -1.4 47.75 1.0
rail 0.0 121.4 47.75 123.9
vwire m2 0.6 $x_vss $b0_top $b1_bottom
via 1 $x_vss $b0_top
via 1 $x_vss $b1_bottom
vwire m2 0.6 $x_vdd $a_bottom $c_bottom
# the rings' m1 stops short of their corners
foreach y [list $a_bottom $c_bottom] {
    via 1 $x_vdd $y
    rect m1 46.3 [expr {$y - 0.115}] [expr {$x_vdd + 0.15}] [expr {$y + 0.115}]
}

# ports

port_label INP m3 $inp_low [expr {$yb + 1.5}] 1
port_label INM m4 $inm_low [expr {$yb + 1.5}] 2
port_label OUT m3 $x_out [expr {$pc - 0.5}] 3
port_label IBN m3 $x_ibn 20.0 4
port_label PHI1 m3 $x_phi1 8.0 5
port_label VDD m1 1.5 122.8 6
port_label VSS m1 1.5 -0.3 7

select top cell
gds write ota_fc
quit -noprompt
