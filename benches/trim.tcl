source [file join [file dirname [file normalize [info script]]] .. scripts measure.tcl]

# decision noise of one read at the output, the chain's noise budget
set decision_noise 1.5e-3

set root [pwd]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
# a nominal run has no seed and no mismatch; its decision noise starts from 0
set seed [expr {$env(SIGNOFF_SEED) eq "" ? 0 : $env(SIGNOFF_SEED)}]
expr {srand($seed)}

# staircase on the comparator inputs: one level a latch period
set low_level -12e-3
set level_step 0.4e-3
set levels 61
set latch_period 200e-9
set latch_delay 50e-9
set stairs_p {}
set stairs_n {}
for {set i 0} {$i < $levels} {incr i} {
    set level [expr {$low_level + $i * $level_step}]
    set t0 [expr {$i * $latch_period}]
    foreach t [list [expr {$t0 + 1e-9}] [expr {$t0 + $latch_period}]] {
        lappend stairs_p $t [expr {0.5 * $level}]
        lappend stairs_n $t [expr {-0.5 * $level}]
    }
}
set trip_time [expr {$levels * $latch_period}]

set deck [file join $folder trim.sp]
set handle [open $deck w]
puts $handle "tetra-readout trim: two calibration reads and the comparator's trip point
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.include [file join $root cells channel.sp]

.param c0=1 c1=1 c2=1 c3=1 c4=0 run=1 rforce=1e12 latch_delay=3.6u latch_period=5u
.param vcm=\{0.75*vdd-0.25\}

VDD VDD 0 \{vdd\}
VSS VSS 0 0
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg

* pixel held in reset, as in calibration
XPIX FD COL RSTB SEL VRST VDD VSS pixel
CPD FD 0 0.1f
CCOL COL 0 1p
VRSTB RSTB 0 0
VSEL SEL 0 \{vdd\}

XDUT COL VRST IBIAS PHI1 PHI2 PHI4 PHI4B SHR SHS TRIM LATCH CODE0 CODE1 CODE2 CODE3 CODE4 CMP OUTR OUTS VDD VSS channel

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

* clocks of one read; run=0 parks the sampling switches for the trip search
VPHI1 PHI1_S 0 PULSE(\{vdd*run\} 0 1.098u 2n 2n 3.898u 5u)
VPHI2 PHI2_S 0 PULSE(0 \{vdd*run\} 1.12u 2n 2n 3.858u 5u)
VPHI4 PHI4_S 0 PULSE(\{vdd*run\} 0 1.498u 2n 2n 3.498u 5u)
VPHI4B PHI4B_S 0 PULSE(0 \{vdd*run\} 1.52u 2n 2n 3.458u 5u)
VSHR SHR_S 0 PULSE(0 \{vdd*run\} 1.6u 2n 2n 0.398u 5u)
VSHS SHS_S 0 PULSE(0 \{vdd*run\} 2.9u 2n 2n 0.598u 5u)
VTRIM TRIM_S 0 PULSE(0 \{vdd*run\} 2.1u 2n 2n 2.858u 5u)
VLATCH LATCH_S 0 PULSE(0 \{vdd\} \{latch_delay\} 2n 2n \{latch_period/2\} \{latch_period\})
RPHI1 PHI1_S PHI1 1k
RPHI2 PHI2_S PHI2 1k
RPHI4 PHI4_S PHI4 1k
RPHI4B PHI4B_S PHI4B 1k
RSHR SHR_S SHR 1k
RSHS SHS_S SHS 1k
RTRIM TRIM_S TRIM 1k
RLATCH LATCH_S LATCH 1k

* forcing the held levels for the trip search, open in the reads
VCM FCM 0 \{vcm\}
VFP FP FCM PWL($stairs_p)
VFN FN FCM PWL($stairs_n)
RFP FP OUTR \{rforce\}
RFN FN OUTS \{rforce\}

.control
set wr_singlescale
set wr_vecnames
save v(outr) v(outs) v(cmp)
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
alterparam run=0
alterparam rforce=100
alterparam latch_delay=[format %g $latch_delay]
alterparam latch_period=[format %g $latch_period]
reset
tran 1n [format %g $trip_time]
wrdata trip.txt v(cmp) v(outr) v(outs)
.endc
.end
"
close $handle

cd $folder
if {[catch {exec ngspice -b trim.sp -o trim.log 2>@1} message]} {
    error "trim: ngspice failed: $message"
}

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

# trip point: cmp just before each next latch edge
set table [measure::read_table [file join $folder trip.txt]]
set times [measure::column $table 0]
set cmp [measure::column $table 1]
set decisions {}
for {set i 0} {$i < $levels} {incr i} {
    set t [expr {($i + 1) * $latch_period + $latch_delay - 10e-9}]
    if {$t > [lindex $times end]} {
        set t [lindex $times end]
    }
    lappend decisions [expr {[measure::sample $times $cmp $t] > $vdd / 2 ? 1 : 0}]
}
proc decide {level} {
    set index [expr {int(round(($level - $::low_level) / $::level_step))}]
    set index [expr {max(0, min($::levels - 1, $index))}]
    lindex $::decisions $index
}
set high_level [expr {$low_level + ($levels - 1) * $level_step}]
set trip [measure::trip_search decide $low_level $high_level $level_step]

set figures [measure::trim_figures $low $high $trip [list measure::gaussian $decision_noise]]
foreach {name key} {offset_before_mv offset_before offset_after_mv offset_after residual_mv residual
        half_range_mv half_range step_mv step comparator_offset_mv comparator_offset} {
    puts "$name = [format %.4f [expr {1e3 * [dict get $figures $key]}]]"
}
puts "code = [dict get $figures code]"
