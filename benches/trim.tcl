source [file join [file dirname [file normalize [info script]]] model_blocks.tcl]

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
# a nominal run has no seed and no mismatch
set seed [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]

set deck [file join $folder trim.sp]
set handle [open $deck w]
puts $handle "tetra-readout trim: calibration reads at codes 15 and 16 and a normal read
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root cells channel.sp]

* at reltol=1e-4 the sample-and-holds' release steps scatter by about 0.1 mV from run to run
.options reltol=1e-5
* gmin across the reset pfet's drain junction would charge the floating FD of the normal read
.options gmin=1e-15

.param c0=1 c1=1 c2=1 c3=1 c4=0 normal=0

VDD VDD 0 \{vdd\}
VSS VSS 0 0
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg

* pixel held in reset, as in calibration, except in the normal read
XPIX FD COL RSTB SEL VRST VDD VSS pixel
CPD FD 0 0.72f ; the array's photodiode junction, as in the channel testbench
CCOL COL 0 1p
* normal=1 releases the reset at 0.5 us, as in a normal read
VRSTB RSTB 0 PWL(0 0 0.5u 0 0.502u \{vdd*normal\})
VSEL SEL 0 \{vdd\}

XDUT COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM AZ LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS channel

* code lines
VC0 C0_S 0 \{c0*vdd\}
VC1 C1_S 0 \{c1*vdd\}
VC2 C2_S 0 \{c2*vdd\}
VC3 C3_S 0 \{c3*vdd\}
VC4 C4_S 0 \{c4*vdd\}
RC0 C0_S CODE0 1k
RC1 C1_S CODE1 1k
RC2 C2_S CODE2 1k
RC3 C3_S CODE3 1k
RC4 C4_S CODE4 1k

* clocks of one read
VPHI1 PHI1_S 0 PULSE(\{vdd\} 0 1.098u 2n 2n 3.898u 5u)
VPHI2 PHI2_S 0 PULSE(0 \{vdd\} 1.12u 2n 2n 3.858u 5u)
VPHI4 PHI4_S 0 PULSE(\{vdd\} 0 1.498u 2n 2n 3.498u 5u)
VPHI4B PHI4B_S 0 PULSE(0 \{vdd\} 1.52u 2n 2n 3.458u 5u)
VSHR SHR_S 0 PULSE(0 \{vdd\} 1.6u 2n 2n 0.398u 5u)
VSHS SHS_S 0 PWL(0 0 1.6u 0 1.602u \{vdd\} 2u \{vdd\} 2.002u 0 2.9u 0 2.902u \{vdd\} 3.5u \{vdd\} 3.502u 0)
VTRIM TRIM_S 0 PULSE(0 \{vdd\} 2.1u 2n 2n 2.858u 5u)
* the comparator auto-zeroes while both held levels track, as in calibration, and does not latch
VAZ AZ_S 0 PWL(0 \{vdd\} 1.98u \{vdd\} 1.982u 0)
VLATCH LATCH_S 0 0
RPHI1 PHI1_S PHI1 1k
RPHI2 PHI2_S PHI2 1k
RPHI4 PHI4_S PHI4 1k
RPHI4B PHI4B_S PHI4B 1k
RSHR SHR_S SHR 1k
RSHS SHS_S SHS 1k
RTRIM TRIM_S TRIM 1k
RLATCH LATCH_S LATCH 1k
RAZ AZ_S AZ 1k

* the comparator's output hold stage can rest at its midpoint in the operating point, so it starts low
.ic v(xdut.xcmp.q)=0 v(xdut.xcmp.q_n)=\{vdd\}

.control
set wr_singlescale
set wr_vecnames
save v(outr) v(outs)
tran 2n 3.56u
wrdata read15.txt v(outr) v(outs)
alterparam c0=0
alterparam c1=0
alterparam c2=0
alterparam c3=0
alterparam c4=1
reset
tran 2n 3.56u
wrdata read16.txt v(outr) v(outs)
alterparam normal=1
reset
tran 2n 3.56u
wrdata normal16.txt v(outr) v(outs)
.endc
.end
"
close $handle

cd $folder
if {[catch {exec ngspice -b trim.sp -o trim.log 2>@1} message]} {
    error "trim: ngspice failed: $message"
}

# the comparator's trip point from its own testbench, and the chain's noise at OUTR minus OUTS from
# the read-noise testbench, which sizes the decision noise of the search on the model
set report [blocks::testbench [file join $folder comparator] comparator comparator_post.tcl {}]
set comparator_offset [expr {1e-3 * [blocks::figure $report offset_mv]}]
set decision_noise [dict get [blocks::noise $folder] output_noise]
file delete [file join $folder noise noise.txt]
puts "decision_noise_mv = [format %.4f [expr {1e3 * $decision_noise}]]"

proc level_at {path t} {
    set table [measure::read_table $path]
    set times [measure::column $table 0]
    set difference {}
    foreach p [measure::column $table 1] n [measure::column $table 2] {
        lappend difference [expr {$p - $n}]
    }
    measure::sample $times $difference $t
}
set low [level_at [file join $folder read15.txt] 3.55e-6]
set high [level_at [file join $folder read16.txt] 3.55e-6]

# a normal read at code 16 with FD floating from 0.5 us, against the calibration read at that code;
# the difference is part of the dark level that the search never sees
set normal [level_at [file join $folder normal16.txt] 3.55e-6]
set shift [expr {$normal - $high}]
puts "normal_read_shift_mv = [format %.4f [expr {1e3 * $shift}]]"

set figures [measure::trim_figures $low $high [expr {-$comparator_offset}]]
set column [expr {0.5 * ($low + $high)}]
set step [dict get $figures step]
set comparator [dict get $figures comparator_offset]
foreach {name key} {offset_before_mv offset_before half_range_mv half_range step_mv step comparator_offset_mv comparator_offset} {
    puts "$name = [format %.4f [expr {1e3 * [dict get $figures $key]}]]"
}
puts "column_offset_before_mv = [format %.4f [expr {1e3 * $column}]]"

# the search on the model: cal_sar and the model's column with this sample's offset, trim step and
# comparator offset, and the chain's noise in every read; the calibration reads have no light, so the
# model's transfer tables do not enter and two points each satisfy its parameter file
set model [file join $folder calibration_model.txt]
set handle [open $model w]
puts $handle "stage1_gain = 16
stage1_settling = 0
out1_offset = 0
dark_step = 0
output_reset_level = [format %g [expr {0.8 * $vdd - 0.25}]]
column_offset = 0
trim_step = $step
noise_rms = 0
stage2_input_0 = -1
stage2_output_0 = 1
stage2_input_1 = 1
stage2_output_1 = -1
buffer_input_0 = -1
buffer_output_0 = 1
buffer_input_1 = 1
buffer_output_1 = -1"
close $handle

# N decisions a step; 63 is the default, for which the residual budget is set
# each N takes the first of its calibrations as this column's one start-up, and all 32 for the rms
set default_votes 63
foreach votes {1 3 15 63} {
    if {[catch {exec vvp -n [file join $root build rtl cal_record.vvp] +model=$model \
            +column_offset=$column +comparator_offset=$comparator +trim_step=$step +noise=$decision_noise \
            +decision_noise=0 +votes=$votes +seed=[expr {(1000 * $seed + $votes) % 2147483647}] +calibrations=32} record]} {
        error "trim: the calibration record for N = $votes failed: $record"
    }
    set rows [measure::calibration_record $record]
    lassign [lindex $rows 0] code($votes) output($votes)
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + ([lindex $row 1] + $shift) ** 2}]
    }
    puts "adc_offset_n${votes}_mv = [format %.4f [expr {1e3 * ($output($votes) + $shift)}]]"
    puts "adc_offset_rms_n${votes}_mv = [format %.4f [expr {1e3 * sqrt($sum / [llength $rows])}]]"
}

# at the default N: comparator-referred offset, the analog residual in the calibration read and the code
puts "offset_after_mv = [format %.4f [expr {1e3 * ($output($default_votes) + $comparator)}]]"
puts "residual_mv = [format %.4f [expr {1e3 * $output($default_votes)}]]"
puts "code = $code($default_votes)"
