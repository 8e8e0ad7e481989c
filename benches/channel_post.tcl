source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) channel.txt]]
foreach {key name} {outr v(outr) outs v(outs) col v(col) fd v(fd) out1 v(xdut.out1) done v(done)
        counted v(counted) checked v(checked) calclk v(calclk) cal_start v(cal_start) code0 v(code0)
        code1 v(code1) code2 v(code2) code3 v(code3) code4 v(code4) supply i(vdd)} {
    set trace($key) [measure::named_column $table $name]
}
set times [measure::column $table 0]
set sink [measure::read_table [file join $env(SIGNOFF_DIR) sink.txt]]
set sink_times [measure::column $sink 0]
set sink_vdsat [measure::column $sink 1]
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2.0}]
set period 5e-6
set first_read 11
set reads 4

proc at {name t} {
    measure::sample $::times $::trace($name) $t
}

proc code_at {t} {
    set code 0
    foreach bit {0 1 2 3 4} {
        if {[at code$bit $t] > $::half} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# lowest and highest out1 from phi2 to the end of shs in one read
proc out1_range {read} {
    set t0 [expr {($::first_read + $read) * $::period}]
    set low Inf
    set high -Inf
    foreach t $::times v $::trace(out1) {
        if {$t >= $t0 + 1.13e-6 && $t <= $t0 + 3.5e-6} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    return [list $low $high]
}

# calibration
set start [lindex [measure::crossings $times $trace(cal_start) $half 1] 0]
set done [lindex [measure::crossings $times $trace(done) $half 1] 0]
if {$start eq "" || $done eq ""} {
    error "channel: calibration never started or never finished"
}
set edges {}
foreach edge [measure::crossings $times $trace(calclk) $half 1] {
    if {$edge > $start && $edge < $done} {
        lappend edges $edge
    }
}
set clocks [llength $edges]
if {$clocks == 0} {
    error "channel: no calibration clock between CAL_START and DONE"
}
set code [code_at [expr {$first_read * $period}]]
puts "final_code = $code"
puts "code_saturated = [expr {$code == 0 || $code == 31}]"
set checked [expr {[at checked [expr {$first_read * $period}]] > $half}]
set counted [expr {[at counted [expr {$first_read * $period}]] > $half}]
if {$checked && $counted} {
    puts "cal_clocks = $clocks"
} else {
    puts "note: calibration does not count (checked $checked, opposite decisions $counted), so no cal_clocks"
}

# the reads whose decisions the search takes, rstb held low
# the read before the first clock is left out, because that clock only loads the trial code
# fd from SHR to SHS, and the held levels from the end of SHS through the latch and its reset
set first_clock [lindex $edges 0]
set drift 0.0
set move 0.0
for {set cycle [expr {int($first_clock / $period) + 1}]} {$cycle < $first_read} {incr cycle} {
    set t0 [expr {$cycle * $period}]
    set change [expr {abs([at fd [expr {$t0 + 3.5e-6}]] - [at fd [expr {$t0 + 2.0e-6}]])}]
    set drift [expr {max($drift, $change)}]
    foreach name {outr outs} {
        set held [at $name [expr {$t0 + 3.52e-6}]]
        foreach t $times v $trace($name) {
            if {$t > $t0 + 3.52e-6 && $t < $t0 + 4.5e-6} {
                set move [expr {max($move, abs($v - $held))}]
            }
        }
    }
}
puts "fd_drift_mv = [format %.4f [expr {1e3 * $drift}]]"
puts "held_move_mv = [format %.4f [expr {1e3 * $move}]]"

# reads: dark, two levels and full scale
set drops {}
set outputs {}
for {set read 0} {$read < $reads} {incr read} {
    set t0 [expr {($first_read + $read) * $period}]
    set drop [expr {[at col [expr {$t0 + 2.0e-6}]] - [at col [expr {$t0 + 3.5e-6}]]}]
    set output [expr {[at outr [expr {$t0 + 3.55e-6}]] - [at outs [expr {$t0 + 3.55e-6}]]}]
    puts "read${read}_col_drop_mv = [format %.3f [expr {1e3 * $drop}]]"
    puts "read${read}_output_mv = [format %.3f [expr {1e3 * $output}]]"
    lappend drops $drop
    lappend outputs $output
}
lassign [measure::slope_fit $drops $outputs] gain intercept
puts "gain = [format %.4f $gain]"
puts "dark_output_mv = [format %.3f [expr {1e3 * [lindex $outputs 0]}]]"
puts "full_scale_nonlinearity_pct = [format %.4f [expr {100 * [measure::endpoint_nonlinearity $drops $outputs]}]]"

# column sink at the end of shs in the full-scale read
set t [expr {($first_read + 3) * $period + 3.5e-6}]
set vdsat [measure::sample $sink_times $sink_vdsat $t]
puts "full_scale_col_v = [format %.4f [at col $t]]"
puts "sink_headroom_v = [format %.4f [expr {[at col $t] - $vdsat}]]"

# dark reads after full scale: straight after it, as reference, with a 1 mV step of the channel's VDD
# 0.5 us after SHR, and with the same step of the pixel's supply; at code 31, a reference and a second
# step of the channel's VDD 0.1 us before the end of SHS
foreach read {10 11} {
    set loaded [code_at [expr {($first_read + $read) * $period + 1e-6}]]
    if {$loaded != 31} {
        error "channel: bypass should hold code 31 in read $read, the code lines read $loaded"
    }
}
set dark {}
foreach read {4 5 6 7 10 11} {
    set t [expr {($first_read + $read) * $period + 3.55e-6}]
    lappend dark [expr {[at outr $t] - [at outs $t]}]
}
lassign $dark after_full_scale reference after_shr pixel_step late_reference before_shs
puts "dark_after_full_scale_mv = [format %.4f [expr {1e3 * ($after_full_scale - $reference)}]]"
set worst 0.0
foreach moment {after_shr before_shs} step [list [expr {$after_shr - $reference}] [expr {$before_shs - $late_reference}]] {
    puts "supply_step_${moment}_output_uv = [format %.2f [expr {1e6 * $step}]]"
    puts "supply_step_${moment}_gate_uv = [format %.3f [expr {1e6 * abs($step) / $gain}]]"
    set worst [expr {max($worst, abs($step))}]
}
puts "supply_step_gate_uv = [format %.3f [expr {1e6 * $worst / $gain}]]"
puts "pixel_supply_step_gate_uv = [format %.3f [expr {1e6 * abs($pixel_step - $reference) / $gain}]]"

# out1 in the dark read after calibration, and in dark reads at the ends of the trim range
lassign [out1_range 0] low high
puts "out1_dark_min_v = [format %.4f $low]"
puts "out1_dark_max_v = [format %.4f $high]"
set trim_low Inf
foreach read {8 9} expected {0 31} {
    set t0 [expr {($first_read + $read) * $period}]
    set loaded [code_at [expr {$t0 + 1e-6}]]
    if {$loaded != $expected} {
        error "channel: bypass should hold code $expected in read $read, the code lines read $loaded"
    }
    lassign [out1_range $read] low high
    puts "out1_code${expected}_min_v = [format %.4f $low]"
    puts "out1_code${expected}_max_v = [format %.4f $high]"
    puts "code${expected}_output_mv = [format %.3f [expr {1e3 * ([at outr [expr {$t0 + 3.55e-6}]] - [at outs [expr {$t0 + 3.55e-6}]])}]]"
    set trim_low [expr {min($trim_low, $low)}]
}
puts "out1_trim_ends_min_v = [format %.4f $trim_low]"

# supply, one read cycle with light
set t0 [expr {($first_read + 1) * $period}]
set current [measure::average $times $trace(supply) $t0 [expr {$t0 + $period}]]
puts "supply_ua = [format %.3f [expr {-1e6 * $current}]]"
