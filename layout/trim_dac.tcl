source [file join [file dirname [file normalize [info script]]] draw.tcl]

file delete -force trim_dac.mag
cellname create trim_dac
load trim_dac
units internal
snap internal

# capacitor array

# Each channel holds up to five plate wires at 0.84 um, which leaves 1.34 um to the next column's MiM layer.
set unit [device sky130_fd_pr__cap_mim_m3_1 w 2 l 2]
set pitch_x 9.2
set pitch_y 3.7
set array_left 0.0
set array_bottom 22.8

# unit geometry about its origin: plate half width and height, top metal, bottom plate via column
set plate_x 1.93
set plate_y 1.2
set top_centre -0.73
set top_right 0.075
set column_left 1.43
set column_right 1.91

# interior rows from the bottom: d for a dummy, else the bit of the unit's plate
set plan {
    {d 4 4 3 4 4 d}
    {4 4 3 2 3 4 4}
    {3 2 1 0 1 2 3}
    {4 4 3 2 3 4 4}
    {d 4 4 3 4 4 d}
}

# columns -1 and 7 and rows -1 and 5 are the dummy ring
proc unit_x {col} { return [expr {$::array_left + ($col + 1) * $::pitch_x}] }
proc unit_y {row} { return [expr {$::array_bottom + ($row + 1) * $::pitch_y}] }

proc kind {row col} {
    if {$row < 0 || $row > 4 || $col < 0 || $col > 6} {
        return d
    }
    return [lindex $::plan $row $col]
}

for {set row -1} {$row <= 5} {incr row} {
    for {set col -1} {$col <= 7} {incr col} {
        set x [unit_x $col]
        set y [unit_y $row]
        place $unit $x $y
        if {[kind $row $col] eq "d"} {
            # dummy: top plate shorted to the bottom plate's via column
            rect metal4 [expr {$x + $top_right - 0.2}] [expr {$y - 1.0}] \
                [expr {$x + $column_left + 0.2}] [expr {$y + 1.0}]
        }
    }
}

# dummy ring on VSS
# Side columns and corner pairs are joined through the gaps between rows, the top row across its empty channels.
# The bottom row is strapped on metal4, because plate wires run down through its channels.
# The links stay narrow, because joined plates wider than 3 um would need 0.4 um to the plate wires.
proc row_gap {col row} {
    set x [unit_x $col]
    rect metal3 [expr {$x - 0.5}] [expr {[unit_y $row] + $::plate_y - 0.1}] \
        [expr {$x + 0.5}] [expr {[unit_y [expr {$row + 1}]] - $::plate_y + 0.1}]
}
foreach col {-1 7} {
    for {set row -1} {$row < 5} {incr row} {
        row_gap $col $row
    }
}
foreach col {0 6} {
    row_gap $col -1
    row_gap $col 4
}
set ring_top [unit_y 5]
for {set col -1} {$col < 7} {incr col} {
    rect metal3 [expr {[unit_x $col] + $plate_x - 0.1}] [expr {$ring_top - 1.0}] \
        [expr {[unit_x [expr {$col + 1}]] - $plate_x + 0.1}] [expr {$ring_top + 1.0}]
}
set ring_bottom [unit_y -1]
rect metal4 [expr {[unit_x -1] - 1.535}] [expr {$ring_bottom - 0.5}] \
    [expr {[unit_x 7] + $column_right}] [expr {$ring_bottom + 0.5}]

# plate wires
# Every unit drops its own wire down the channel on its right. Lower units take the inner
# tracks, so that no stub crosses a wire, and every wire ends on its bit's bus under the array.
set wire_first 2.4
set wire_pitch 0.84
set bus_top 20.5
set bus_pitch 1.0
proc bus_y {bit} { return [expr {$::bus_top - (4 - $bit) * $::bus_pitch}] }

# x extent of each bus, widened as wires and drops land on it
foreach bit {0 1 2 3 4} {
    set bus_left($bit) 1e9
    set bus_right($bit) -1e9
}
proc bus_reach {bit x} {
    set ::bus_left($bit) [expr {min($::bus_left($bit), $x)}]
    set ::bus_right($bit) [expr {max($::bus_right($bit), $x)}]
}

for {set col 0} {$col <= 6} {incr col} {
    set x [unit_x $col]
    set track 0
    for {set row 0} {$row <= 4} {incr row} {
        set bit [kind $row $col]
        if {$bit eq "d"} {
            continue
        }
        set y [unit_y $row]
        set wire_x [expr {$x + $wire_first + $track * $wire_pitch}]
        rect metal3 [expr {$x + $plate_x - 0.1}] [expr {$y - 0.3}] [expr {$wire_x + 0.15}] [expr {$y + 0.3}]
        rect metal3 [expr {$wire_x - 0.15}] [expr {[bus_y $bit] - 0.26}] [expr {$wire_x + 0.15}] [expr {$y + 0.3}]
        via via2 $wire_x [bus_y $bit]
        bus_reach $bit $wire_x
        incr track
    }
    set tracks($col) $track
}

# X1 on the top plates
# Straps run over each column's top plates and two bars in the gaps above rows 0 and 3 join them.
set bar_low [expr {[unit_y 0] + $pitch_y / 2.0}]
set bar_high [expr {[unit_y 3] + $pitch_y / 2.0}]
for {set col 0} {$col <= 6} {incr col} {
    set x [expr {[unit_x $col] + $top_centre}]
    if {$col == 0 || $col == 6} {
        rect metal4 [expr {$x - 0.5}] [expr {$bar_low - 0.3}] [expr {$x + 0.5}] [expr {$bar_high + 0.3}]
    } else {
        rect metal4 [expr {$x - 0.5}] [expr {[unit_y 0] - 0.5}] [expr {$x + 0.5}] [expr {[unit_y 4] + 0.5}]
    }
}
foreach y [list $bar_low $bar_high] {
    rect metal4 [expr {[unit_x 0] + $top_centre - 0.5}] [expr {$y - 0.3}] \
        [expr {[unit_x 6] + $top_centre + 0.5}] [expr {$y + 0.3}]
}

# X1 leaves upwards through the outer part of the channel right of column 3, clear of its plate wires
set x1_x [expr {[unit_x 3] + 6.6}]
set x1_top [expr {$ring_top + 2.2}]
rect metal4 [expr {$x1_x - 0.4}] [expr {$bar_high - 0.3}] [expr {$x1_x + 0.4}] $x1_top

# logic rows

# Every fet has its own guard ring, and all rings sit on one baseline per row, so that
# source and drain strips start at the same height. Gate contacts face the middle of the logic.
set nfet_narrow [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 topc 0 botc 1]
set nfet_wide [device sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 topc 0 botc 1]
set pfet_narrow [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 topc 1 botc 0]
set pfet_wide [device sky130_fd_pr__pfet_01v8 w 1.68 l 0.15 topc 1 botc 0]

# rows from the bottom: VDD rail, MID track, pfet jogs, pfets, TRIM_BAR and TRIM tracks, CODE bar,
# gate links, nfets, nfet jogs, select and plate tracks, VTH, VTL, VSS rail
set column_pitch 2.2
set logic_left -12.7
set strip_x 0.22
set out_offset 1.1
set hop 0.5

set vdd_y 0.0
set p_track_y 0.95
set p_jog_y 1.85
set p_base 2.2
set trim_bar_y 6.0
set trim_y 6.8
set code_y 7.4
set link_y 8.2
set n_base 11.1
set n_jog_y 11.45
set n_track_y 12.35
set vth_y 13.15
set vtl_y 13.95
set vss_y 14.85

proc column_x {index} { return [expr {$::logic_left + $index * $::column_pitch}] }

proc nfet {x width} {
    set cell [expr {$width > 0.5 ? $::nfet_wide : $::nfet_narrow}]
    place $cell $x [expr {$::n_base - $width / 2.0 - 0.715}]
    set ::n_pad($x) [expr {$::n_base - $width - 0.72}]
}

proc pfet {x width} {
    set cell [expr {$width > 1.0 ? $::pfet_wide : $::pfet_narrow}]
    place $cell $x [expr {$::p_base + $width / 2.0 + 0.74}]
    set ::p_pad($x) [expr {$::p_base + $width + 0.765}]
}

# strips of a fet (side -1 left, 1 right), run out from the diffusion to y
proc n_strip {x side y} {
    set sx [expr {$x + $side * $::strip_x}]
    rect metal1 [expr {$sx - 0.115}] [expr {$::n_base - 0.66}] [expr {$sx + 0.115}] $y
    return $sx
}

proc p_strip {x side y} {
    set sx [expr {$x + $side * $::strip_x}]
    rect metal1 [expr {$sx - 0.115}] [expr {$::p_base + 0.66}] [expr {$sx + 0.115}] $y
    return $sx
}

# strip to a metal2 track, the via stepped outwards off the strip
proc n_tap {x side y} {
    set sx [n_strip $x $side [expr {$y + 0.15}]]
    set vx [expr {$x + $side * $::hop}]
    rect metal1 $sx [expr {$y - 0.15}] $vx [expr {$y + 0.15}]
    via via1 $vx $y
    return $vx
}

proc p_tap {x side y} {
    set sx [p_strip $x $side [expr {$y - 0.15}]]
    set vx [expr {$x + $side * $::hop}]
    rect metal1 $sx [expr {$y - 0.15}] $vx [expr {$y + 0.15}]
    via via1 $vx $y
    return $vx
}

# sources on the rails, each tying its guard ring on the way
proc n_vss {x side} {
    set sx [n_strip $x $side [expr {$::vss_y + 0.3}]]
    via mcon $sx [expr {$::n_base - 0.085}]
}

proc p_vdd {x side} {
    set sx [p_strip $x $side [expr {$::vdd_y - 0.3}]]
    via mcon $sx [expr {$::p_base + 0.085}]
}

# drains beside the ring, then up or down metal2 between the two jogs
proc output {x} {
    set ox [expr {$x + $::out_offset}]
    set nx [n_strip $x 1 [expr {$::n_jog_y + 0.23}]]
    rect metal1 [expr {$nx - 0.115}] [expr {$::n_jog_y - 0.23}] $ox [expr {$::n_jog_y + 0.23}]
    via via1 $ox $::n_jog_y
    set px [p_strip $x 1 [expr {$::p_jog_y - 0.23}]]
    rect metal1 [expr {$px - 0.115}] [expr {$::p_jog_y - 0.23}] $ox [expr {$::p_jog_y + 0.23}]
    via via1 $ox $::p_jog_y
    wire metal2 0.3 $ox $::p_jog_y $ox $::n_jog_y
    return $ox
}

# right strip of one fet to the left strip of the next
proc n_join {x} {
    set left [n_strip $x 1 [expr {$::n_jog_y + 0.15}]]
    set right [n_strip [expr {$x + $::column_pitch}] -1 [expr {$::n_jog_y + 0.15}]]
    rect metal1 $left [expr {$::n_jog_y - 0.15}] $right [expr {$::n_jog_y + 0.15}]
}

proc gate {x} {
    set bottom [expr {[info exists ::p_pad($x)] ? $::p_pad($x) : $::link_y - 0.25}]
    rect metal1 [expr {$x - 0.145}] $bottom [expr {$x + 0.145}] $::n_pad($x)
}

proc link {from args} {
    set xs [concat $from $args]
    wire metal2 0.3 [tcl::mathfunc::min {*}$xs] $::link_y [tcl::mathfunc::max {*}$xs] $::link_y
    foreach x $args {
        via via1 $x $::link_y
    }
}

# trim inverter

set trim_x [column_x 0]
nfet $trim_x 0.42
pfet $trim_x 0.84
gate $trim_x
n_vss $trim_x -1
p_vdd $trim_x -1
set trim_bar_x [output $trim_x]
via via2 $trim_bar_x $trim_bar_y
stack $trim_x $trim_y 1 3

# drops to the buses keep clear of the ring's link and of the array's channels
set channel_guard 0.56
proc drop_clear {x} {
    if {abs($x - [unit_x -1]) < $::plate_x + $::channel_guard} {
        return 0
    }
    for {set col 0} {$col <= 6} {incr col} {
        set first [expr {[unit_x $col] + $::wire_first}]
        set last [expr {$first + ($::tracks($col) - 1) * $::wire_pitch}]
        if {$x > $first - 0.15 - $::channel_guard && $x < $last + 0.15 + $::channel_guard} {
            return 0
        }
    }
    return 1
}

# one slice of nine columns per bit:
# XOR B (TRIM), XOR A (CODE), code inverter, XOR C (CODE_BAR), XOR D (TRIM_BAR),
# high inverter, VTH switch, low inverter, VTL switch
foreach bit {0 1 2 3 4} {
    for {set c 1} {$c <= 9} {incr c} {
        set at($c) [column_x [expr {1 + 9 * $bit + $c - 1}]]
    }

    foreach c {1 2 4 5} {
        nfet $at($c) 0.84
        pfet $at($c) 1.68
    }
    foreach c {3 6 8} {
        nfet $at($c) 0.42
        pfet $at($c) 0.84
    }
    foreach c {7 9} {
        nfet $at($c) 0.42
    }
    for {set c 1} {$c <= 9} {incr c} {
        gate $at($c)
    }

    # supplies
    n_vss $at(1) -1
    n_vss $at(3) -1
    n_vss $at(5) 1
    n_vss $at(6) -1
    n_vss $at(8) -1
    p_vdd $at(1) -1
    p_vdd $at(2) 1
    p_vdd $at(3) -1
    p_vdd $at(6) -1
    p_vdd $at(8) -1

    # XOR: MID on the pfet track, SET and CLEAR joined between neighbours, SELECT on the nfet track
    set mid_left [p_tap $at(1) 1 $p_track_y]
    p_tap $at(2) -1 $p_track_y
    p_tap $at(4) -1 $p_track_y
    set mid_right [p_tap $at(5) 1 $p_track_y]
    wire metal2 0.5 $mid_left $p_track_y $mid_right $p_track_y
    n_join $at(1)
    n_join $at(4)
    set select_left [n_tap $at(2) 1 $n_track_y]
    n_tap $at(4) -1 $n_track_y
    set select_x [expr {$at(4) + $out_offset}]
    set left [p_strip $at(4) 1 [expr {$p_jog_y - 0.15}]]
    set right [p_strip $at(5) -1 [expr {$p_jog_y - 0.15}]]
    rect metal1 $left [expr {$p_jog_y - 0.15}] $right [expr {$p_jog_y + 0.15}]
    via via1 $select_x $p_jog_y
    wire metal2 0.3 $select_x $p_jog_y $select_x $n_track_y
    wire metal2 0.5 $select_left $n_track_y $select_x $n_track_y

    # inverters and gate links
    set code_bar [output $at(3)]
    set high [output $at(6)]
    set low [output $at(8)]
    link $code_bar $at(4)
    link $select_x $at(6)
    link $high $at(7) $at(8)
    link $low $at(9)
    wire metal1 0.3 $at(2) $code_y $at(3) $code_y
    set code_x($bit) [expr {($at(2) + $at(3)) / 2.0}]

    # trim lines
    stack $at(1) $trim_y 1 3
    stack $at(5) $trim_bar_y 1 3
    set trim_right $at(1)
    set trim_bar_right $at(5)

    # switches onto the plate track, references on their own lines
    set plate_left [n_tap $at(7) 1 $n_track_y]
    set plate_right [n_tap $at(9) -1 $n_track_y]
    n_tap $at(7) -1 $vth_y
    n_tap $at(9) 1 $vtl_y

    # The drop to the bus steps along the plate track until it is clear of the array's channels.
    set drop ""
    for {set step 0} {$step <= 80} {incr step} {
        foreach sign {1 -1} {
            set candidate [expr {$at(8) + $sign * $step * 0.05}]
            if {$drop eq "" && $candidate >= $at(5) + 0.3 && $candidate <= $at(9) + 4.0 \
                    && [drop_clear $candidate]} {
                set drop $candidate
            }
        }
    }
    wire metal2 0.5 [expr {min($plate_left, $drop)}] $n_track_y [expr {max($plate_right, $drop)}] $n_track_y
    via via2 $drop $n_track_y
    rect metal3 [expr {$drop - 0.2}] $n_track_y [expr {$drop + 0.2}] [bus_y $bit]
    via via2 $drop [bus_y $bit]
    bus_reach $bit $drop
}

foreach bit {0 1 2 3 4} {
    wire metal2 0.52 $bus_left($bit) [bus_y $bit] $bus_right($bit) [bus_y $bit]
}

# rails and shared lines
set logic_right [expr {[column_x 45] + 1.5}]
set rail_left [expr {$trim_x - 1.5}]
rect nwell [expr {$trim_x - 1.055}] [expr {$p_base - 0.18}] [expr {[column_x 45] + 1.055}] [expr {$p_base + 3.34}]
wire metal1 0.6 $rail_left $vdd_y $logic_right $vdd_y
wire metal1 0.6 $rail_left $vss_y $logic_right $vss_y
wire metal2 0.5 $rail_left $vth_y $logic_right $vth_y
wire metal2 0.5 $rail_left $vtl_y $logic_right $vtl_y
wire metal3 0.4 $rail_left $trim_y $trim_right $trim_y
wire metal3 0.4 $trim_bar_x $trim_bar_y $trim_bar_right $trim_bar_y

# dummy ring down to the VSS rail, clear of the buses' wires
set ring_x [unit_x -1]
rect metal3 [expr {$ring_x - 0.3}] $vss_y [expr {$ring_x + 0.3}] [expr {$ring_bottom - 0.8}]
stack $ring_x $vss_y 1 3

# ports

pin X1 metal4 $x1_x [expr {$x1_top - 0.4}]
foreach bit {0 1 2 3 4} {
    pin CODE$bit metal1 $code_x($bit) $code_y
}
pin TRIM metal3 [expr {$rail_left + 0.4}] $trim_y
pin VTL metal2 [expr {$rail_left + 0.4}] $vtl_y
pin VTH metal2 [expr {$rail_left + 0.4}] $vth_y
pin VDD metal1 [expr {$rail_left + 0.4}] $vdd_y
pin VSS metal1 [expr {$rail_left + 0.4}] $vss_y

gds write trim_dac
quit -noprompt
