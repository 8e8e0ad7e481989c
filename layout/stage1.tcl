source [file join [file dirname [file normalize [info script]]] draw.tcl]

cellname create stage1
load stage1
snap internal

# capacitor array

# The pitch leaves each channel room for a metal3 exit 1.34 um clear of the next unit's MiM layer.
set unit [device sky130_fd_pr__cap_mim_m3_1 w 6.9 l 6.9]
set pitch_x 11.2
set pitch_y 9.0

# rows from the bottom: d dummy, a C1 unit, b C2
set plan {
    {d d d d d d d d d}
    {d d a a a a a d d}
    {d a a a b a a a d}
    {d d a a a a a d d}
    {d d d d d d d d d}
}

# unit geometry about its origin: bottom plate half height, top metal and the bottom plate's via column
set plate_y 3.65
set top_left -3.985
set top_right 2.525
set column_left 3.88
set column_right 4.36

proc unit_x {col} { return [expr {$col * $::pitch_x}] }
proc unit_y {row} { return [expr {$row * $::pitch_y}] }

set row 0
foreach line $plan {
    set col 0
    foreach kind $line {
        set x [unit_x $col]
        set y [unit_y $row]
        place $unit $x $y
        if {$kind eq "d"} {
            # dummy: top plate shorted to the bottom plate's via column
            rect metal4 [expr {$x + $top_right - 0.2}] [expr {$y - 1.0}] \
                [expr {$x + $column_left + 0.2}] [expr {$y + 1.0}]
        }
        incr col
    }
    incr row
}

# bottom plates joined across a channel (row, left column) or a gap (lower row, column)
proc channel_bridge {row col} {
    set x [unit_x $col]
    set y [unit_y $row]
    rect metal3 [expr {$x + 4.0}] [expr {$y - 2.0}] [expr {$x + $::pitch_x - 4.0}] [expr {$y + 2.0}]
}

proc gap_bridge {row col} {
    set x [unit_x $col]
    set y [unit_y $row]
    rect metal3 [expr {$x - 3.9}] [expr {$y + 3.3}] [expr {$x - 2.4}] [expr {$y + $::pitch_y - 3.3}]
}

# COL on the C1 bottom plates
foreach {row col} {1 2  1 3  1 5  2 1  2 2  2 5  2 6  3 2  3 3  3 4  3 5} {
    channel_bridge $row $col
}
foreach {row col} {1 2  1 6  2 2  2 6} {
    gap_bridge $row $col
}

# COL leaves at the top and OUT1 at the bottom, both through the channel right of column 4
set exit_left [expr {[unit_x 4] + 4.9}]
set exit_right [expr {[unit_x 4] + 5.5}]
set exit_x [expr {($exit_left + $exit_right) / 2.0}]
set array_top [expr {[unit_y 4] + $plate_y}]
rect metal3 $exit_left [unit_y 3] $exit_right [expr {$array_top + 1.0}]
set out1_y -5.5
rect metal3 [expr {[unit_x 4] + 4.0}] [expr {[unit_y 2] - 1.0}] $exit_right [expr {[unit_y 2] + 1.0}]
wire metal3 0.6 $exit_x [unit_y 2] $exit_x $out1_y

# X1 leaves downwards through the channel right of column 1, between grounded dummies
set x1_x [expr {[unit_x 1] + 5.5}]

# dummy ring on VSS: top and bottom rows strapped on metal4, side columns and core corners on metal3
# The bottom strap is broken where X1 passes, and a metal3 bridge under X1 keeps the row joined.
set strap_left [expr {[unit_x 0] + $top_left}]
set strap_right [expr {[unit_x 8] + $column_right}]
rect metal4 $strap_left [expr {[unit_y 4] - 1.0}] $strap_right [expr {[unit_y 4] + 1.0}]
rect metal4 $strap_left -1.0 [expr {[unit_x 1] + $column_right}] 1.0
rect metal4 [expr {[unit_x 2] + $top_left}] -1.0 $strap_right 1.0
channel_bridge 0 1
foreach col {0 8} {
    foreach row {0 1 2 3} {
        gap_bridge $row $col
    }
}
foreach {row col} {0 1  0 7  3 1  3 7} {
    gap_bridge $row $col
}

# X1 on the top plates
# Straps run down the middle of columns 2 to 6, and buses in the outer gaps join them.
# The lower bus stops short of the OUT1 exit, so no X1 metal crosses OUT1.
set strap_width 1.0
set strap_offset -0.73
set bus_low [expr {[unit_y 0] + $pitch_y / 2.0}]
set bus_high [expr {[unit_y 3] + $pitch_y / 2.0}]
foreach col {2 3 4 5 6} {
    set x [expr {[unit_x $col] + $strap_offset}]
    set bottom [expr {$col <= 4 ? $bus_low : [unit_y 1]}]
    wire metal4 $strap_width $x $bottom $x $bus_high
}
wire metal4 1.0 [expr {[unit_x 2] + $strap_offset}] $bus_high [expr {[unit_x 6] + $strap_offset}] $bus_high
wire metal4 1.0 $x1_x $bus_low [expr {[unit_x 4] + $strap_offset}] $bus_low

# the lone units of row 2 reach their neighbours through the middle gap above them
set bus_mid [expr {[unit_y 2] + $pitch_y / 2.0}]
foreach {col next} {1 2  7 6} {
    set x [expr {[unit_x $col] + $strap_offset}]
    wire metal4 $strap_width $x [unit_y 2] $x $bus_mid
    wire metal4 1.0 $x $bus_mid [expr {[unit_x $next] + $strap_offset}] $bus_mid
}

# switches and drivers, under the left half of the array

# gate contacts on one side only, so that source and drain can leave on the other
set nfet_minimum [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 topc 0 botc 1]
set pfet_driver [device sky130_fd_pr__pfet_01v8 w 1 l 0.15 topc 1 botc 0]
set nfet_switch [device sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 topc 0 botc 1]
set nfet_compensation [device sky130_fd_pr__nfet_01v8 w 2 l 0.15 topc 0 botc 1]

# source and drain strips of every generated fet, about its origin
set strip_x 0.22

# rows from the bottom: VDD rail, pfets, inverter links, nfets, VSS rail, clock lines, switches
set vdd_rail -25.95
set pfet_jog -25.27
set pfet_y -23.66
set link_y -21.6
set nfet_y -19.775
set nfet_jog -18.42
set vss_rail -17.65
set clock_y [dict create PHI1_GATE -16.65 PHI1_LATE -15.85 PHI2_GATE -15.05]
set gate_via_y -14.2
set ring_top -10.0
set strip_top -10.56
set bar_low -9.55
set bar_high -8.45

# inverters: name, x, side of the drain (1 right, -1 left)
set inverters {
    phi2_inv   18.4  1
    phi2_gate  21.4  1
    phi1_late  25.4 -1
    phi1_gate  28.4 -1
    phi1_inv   31.4 -1
}
set output_offset 1.3

foreach {name x side} $inverters {
    place $pfet_driver $x $pfet_y
    place $nfet_minimum $x $nfet_y
    set source_x [expr {$x - $side * $strip_x}]
    set drain_x [expr {$x + $side * $strip_x}]
    set out_x [expr {$x + $side * $output_offset}]
    set output($name) $out_x
    set gate($name) $x

    # gate from the pfet's contact to the nfet's
    rect metal1 [expr {$x - 0.145}] [expr {$pfet_y + 0.525}] [expr {$x + 0.145}] [expr {$nfet_y - 0.215}]

    # sources to the rails, tying the guard rings on the way
    rect metal1 [expr {$source_x - 0.115}] [expr {$vdd_rail - 0.25}] [expr {$source_x + 0.115}] [expr {$pfet_y - 0.68}]
    rect mcon [expr {$source_x - 0.085}] [expr {$pfet_y - 1.24}] [expr {$source_x + 0.085}] [expr {$pfet_y - 1.07}]
    rect metal1 [expr {$source_x - 0.115}] [expr {$nfet_y + 0.365}] [expr {$source_x + 0.115}] [expr {$vss_rail + 0.25}]
    rect mcon [expr {$source_x - 0.085}] [expr {$nfet_y + 0.755}] [expr {$source_x + 0.085}] [expr {$nfet_y + 0.925}]

    # drains out beside the guard rings, joined on metal2
    rect metal1 [expr {$drain_x - 0.115}] [expr {$pfet_jog - 0.23}] [expr {$drain_x + 0.115}] [expr {$pfet_y - 0.68}]
    rect metal1 [expr {$drain_x - $side * 0.115}] [expr {$pfet_jog - 0.23}] $out_x [expr {$pfet_jog + 0.23}]
    via via1 $out_x $pfet_jog
    rect metal1 [expr {$drain_x - 0.115}] [expr {$nfet_y + 0.365}] [expr {$drain_x + 0.115}] [expr {$nfet_jog + 0.23}]
    rect metal1 [expr {$drain_x - $side * 0.115}] [expr {$nfet_jog - 0.23}] $out_x [expr {$nfet_jog + 0.23}]
    via via1 $out_x $nfet_jog
    wire metal2 0.3 $out_x $pfet_jog $out_x $nfet_jog
}

rect nwell 17.3 [expr {$pfet_y - 1.42}] 32.5 [expr {$pfet_y + 1.42}]
wire metal1 0.5 16.9 $vdd_rail 32.9 $vdd_rail
wire metal1 0.5 16.9 $vss_rail 45.0 $vss_rail

# chains: PHI1 -> phi1_inv -> phi1_gate -> phi1_late, PHI2 -> phi2_inv -> phi2_gate
foreach {from to} {phi1_inv phi1_gate  phi1_gate phi1_late  phi2_inv phi2_gate} {
    wire metal2 0.3 $output($from) $link_y $gate($to) $link_y
    via via1 $gate($to) $link_y
}
via via1 $gate(phi1_inv) $link_y
wire metal2 0.3 $gate(phi1_inv) $link_y 33.1 $link_y
via via1 $gate(phi2_inv) $link_y
wire metal2 0.3 16.7 $link_y $gate(phi2_inv) $link_y

# clock lines between the drivers and the switches
foreach {net driver} {PHI1_GATE phi1_gate  PHI1_LATE phi1_late  PHI2_GATE phi2_gate} {
    set x $output($driver)
    set y [dict get $clock_y $net]
    wire metal2 0.3 $x $nfet_jog $x $y
    via via1 $x $y
}

# switch row, guard rings aligned at the top; strips leave upwards, gates downwards
# name, cell, x, ring half height, clock
set switches [list \
    xdummy     $nfet_minimum      18.4 0.925 PHI2_GATE \
    xs1        $nfet_switch       21.4 1.135 PHI1_GATE \
    xscomp     $nfet_compensation 25.4 1.715 PHI1_GATE \
    xrefdummy  $nfet_minimum      28.4 0.925 PHI1_LATE \
    xsref      $nfet_switch       31.4 1.135 PHI1_GATE]
foreach {name cell x half clock} $switches {
    set y [expr {$ring_top - $half}]
    place $cell $x $y
    rect metal1 [expr {$x - 0.145}] [expr {$gate_via_y - 0.25}] [expr {$x + 0.145}] [expr {$y - $half + 0.5}]
    via via1 $x $gate_via_y
    set clock_level [dict get $clock_y $clock]
    wire metal2 0.3 $x $gate_via_y $x $clock_level
    via via1 $x $clock_level
    set switch_x($name) $x
}
wire metal1 0.3 $switch_x(xs1) [dict get $clock_y PHI1_GATE] $switch_x(xsref) [dict get $clock_y PHI1_GATE]
wire metal1 0.3 $output(phi1_late) [dict get $clock_y PHI1_LATE] $switch_x(xrefdummy) [dict get $clock_y PHI1_LATE]
wire metal1 0.3 $switch_x(xdummy) [dict get $clock_y PHI2_GATE] $output(phi2_gate) [dict get $clock_y PHI2_GATE]

# strips up to their bars: lower bar for OUT1 and REF1, upper bar for X1
proc strip {switch side top} {
    set x [expr {$::switch_x($switch) + $side * $::strip_x}]
    rect metal1 [expr {$x - 0.115}] [expr {$::strip_top - 0.1}] [expr {$x + 0.115}] $top
    return $x
}
proc bar {y x1 x2} {
    rect metal1 [expr {$x1 - 0.115}] [expr {$y - 0.15}] [expr {$x2 + 0.115}] [expr {$y + 0.15}]
}

# X1: reset switch and its dummy, straight up to the array
strip xdummy -1 [expr {$bar_high + 0.15}]
strip xdummy 1 [expr {$bar_high + 0.15}]
set x1_right [strip xs1 -1 [expr {$bar_high + 0.15}]]
bar $bar_high $x1_x $x1_right
stack $x1_x $bar_high 1 4
wire metal4 1.0 $x1_x $bar_high $x1_x $bus_low

# OUT1: reset switch and compensation switch, then under the array to its exit
set out1_left [strip xs1 1 [expr {$bar_low + 0.15}]]
set out1_right [strip xscomp -1 [expr {$bar_low + 0.15}]]
bar $bar_low $out1_left $out1_right
set out1_x 23.4
stack $out1_x $bar_low 1 3
wire metal3 0.6 $out1_x $bar_low $out1_x $out1_y
wire metal3 0.6 $out1_x $out1_y $exit_x $out1_y

# REF1: sample switch and its dummy
set ref1_left [strip xrefdummy -1 [expr {$bar_low + 0.15}]]
strip xrefdummy 1 [expr {$bar_low + 0.15}]
set ref1_right [strip xsref -1 [expr {$bar_low + 0.15}]]
bar $bar_low $ref1_left $ref1_right
set ref1_x 29.8
stack $ref1_x $bar_low 1 4
set vref1_x [strip xsref 1 $bar_high]
via via1 $vref1_x $bar_high
wire metal2 0.3 $vref1_x $bar_high 34.0 $bar_high

# reference hold capacitor under the drivers, reached beside them so REF1 stays clear of the clocks
set hold [device sky130_fd_pr__cap_mim_m3_1 w 16 l 16]
set hold_x 30.0
set hold_y -38.0
place $hold $hold_x $hold_y
set ref1_drop 36.5
wire metal4 1.0 $ref1_x $bar_low $ref1_drop $bar_low
wire metal4 1.0 $ref1_drop $bar_low $ref1_drop [expr {$hold_y + 7.0}]

# compensation: resistor beside the drivers, capacitor under the right half of the array
set comp_res [device sky130_fd_pr__res_high_po_0p35 l 6.7]
set comp_cap [device sky130_fd_pr__cap_mim_m3_1 w 44 l 44]
set res_x 41.5
set res_y -20.0
place $comp_res $res_x $res_y
set cap_x 70.5
set cap_y -29.7
place $comp_cap $cap_x $cap_y

set comp_top_x [strip xscomp 1 -7.6]
via via1 $comp_top_x -7.6
wire metal2 0.3 $comp_top_x -7.6 $res_x -7.6
wire metal2 0.3 $res_x -7.6 $res_x -13.5
rect metal1 [expr {$res_x - 0.125}] -13.5 [expr {$res_x + 0.125}] [expr {$res_y + 3.3}]
via via1 $res_x -13.5

rect metal1 [expr {$res_x - 0.125}] -28.0 [expr {$res_x + 0.125}] [expr {$res_y - 3.3}]
stack $res_x -28.0 1 4
wire metal4 1.0 $res_x -28.0 [expr {$cap_x - 22.0}] -28.0

# ground: driver rail, both capacitors' bottom plates and the dummy ring
stack 45.0 $vss_rail 1 4
wire metal4 0.6 45.0 $vss_rail 45.0 [unit_y 0]
rect metal3 [expr {$hold_x + 8.5}] [expr {$hold_y - 3.0}] [expr {$cap_x - 22.5}] [expr {$hold_y - 1.0}]
rect metal3 [expr {[unit_x 8] - 3.6}] [expr {$cap_y + 21.8}] [expr {[unit_x 8] - 2.1}] [expr {[unit_y 0] - 3.3}]

# ports

pin COL metal3 $exit_x [expr {$array_top + 0.7}]
pin X1 metal4 [expr {$x1_x + 1.5}] $bus_low
pin OUT1 metal3 35.0 $out1_y
pin REF1 metal4 $ref1_drop -20.0
pin VREF1 metal2 33.8 $bar_high
pin PHI1 metal2 33.0 $link_y
pin PHI2 metal2 16.8 $link_y
pin VDD metal1 17.2 $vdd_rail
pin VSS metal1 17.2 $vss_rail

gds write stage1
quit -noprompt
