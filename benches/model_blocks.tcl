namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable qe 1.602e-19

    # clocks of one 5 us read, as in the channel testbench
    variable clocks [dict create \
        RSTB {PULSE(0 {vdd} 0.5u 2n 2n 4.498u 5u)} \
        PHI1 {PULSE({vdd} 0 1.098u 2n 2n 3.898u 5u)} \
        PHI2 {PULSE(0 {vdd} 1.12u 2n 2n 3.858u 5u)} \
        PHI4 {PULSE({vdd} 0 1.498u 2n 2n 3.498u 5u)} \
        PHI4B {PULSE(0 {vdd} 1.52u 2n 2n 3.458u 5u)} \
        SHR {PULSE(0 {vdd} 1.6u 2n 2n 0.398u 5u)} \
        SHS {PWL(0 0 1.6u 0 1.602u {vdd} 2u {vdd} 2.002u 0 2.9u 0 2.902u {vdd} 3.5u {vdd} 3.502u 0 5u 0 r=0)} \
        TRIM {PULSE(0 {vdd} 2.1u 2n 2n 2.858u 5u)} \
        AZ {{vdd}} \
        LATCH 0]

    # the read: SHR opens at 2.0 us, SHS at 3.5 us, both held levels are read at 4.0 us
    variable reset_time 2.0e-6
    variable signal_time 3.5e-6
    variable held_time 4.0e-6
    variable final_time 4.9e-6
    variable period 5e-6
}

source [file join $blocks::root scripts measure.tcl]
source [file join $blocks::root scripts model_params.tcl]

# supplies, bias and the given clocks, each through 1 kOhm with 2 ns edges
proc blocks::preamble {title phases} {
    variable clocks
    set text "tetra-readout model: $title
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)

* held levels resolve to microvolts, and the default gmin across the reset pfet's drain junction would charge a floating FD
.options reltol=1e-5 gmin=1e-15

VDD VDD 0 {vdd}
VSS VSS 0 0
IBIAS VDD IBIAS 5u
RBIAS VDD IBIAS 100meg
"
    foreach phase $phases {
        append text "V$phase ${phase}_S 0 [dict get $clocks $phase]\nR$phase ${phase}_S $phase 1k\n"
    }
    return $text
}

# code lines forced by sources, c0 to c4 as deck parameters
proc blocks::code_lines {} {
    set text ""
    foreach bit {0 1 2 3 4} {
        append text "VC$bit C${bit}_S 0 {c$bit*vdd}\nRC$bit C${bit}_S CODE$bit 1k\n"
    }
    return $text
}

proc blocks::code_parameters {code} {
    set text ""
    foreach bit {0 1 2 3 4} {
        append text "alterparam c$bit=[expr {($code >> $bit) & 1}]\n"
    }
    return $text
}

# runs one deck in folder; a failed or aborted run fails the bench
proc blocks::simulate {folder name text} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $name.sp -o $name.log 2>@1} message]
    cd $here
    if {$failed} {
        error "model: ngspice failed on $name.sp: $message"
    }
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line {^(Error|.*aborted|.*[Tt]imestep too small).*$} $log line]} {
        error "model: $name.sp: $line"
    }
}

proc blocks::traces {path names} {
    set table [measure::read_table $path]
    set traces [dict create time [measure::column $table 0]]
    foreach name $names {
        dict set traces $name [measure::named_column $table v($name)]
    }
    return $traces
}

proc blocks::at {traces name t} {
    measure::sample [dict get $traces time] [dict get $traces $name] $t
}

# stage 1 with the trim DAC and stage 2 as its load. The column steps at 2.1 us, as the
# photodiode charge arrives, in two sizes; the gain is their slope, so that a change of out1
# that does not scale with the step drops out. The zero steps at codes 15 and 16 give the
# offset of out1 at mid code and the trim step.
proc blocks::stage1 {folder} {
    variable reset_time
    variable signal_time
    variable final_time
    set runs {{16 0.015 small} {16 0.045 large} {15 0 code15} {16 0 code16}}

    set text [preamble "first stage, column steps and trim codes" {PHI1 PHI2 PHI4 PHI4B TRIM}]
    append text "
.param drop=0 c0=0 c1=0 c2=0 c3=0 c4=1
.param column={0.65*vdd - 0.65} ; COL at reset in the channel, about 0.52 V at 1.8 V

XBIAS IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias

VCOL COL_S 0 PWL(0 {column} 2.1u {column} 2.122u {column - drop})
RCOL COL_S COL 10k ; pixel follower output resistance
CCOL COL 0 1p

XS1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS stage1
XA1 REF1 X1 OUT1 IB_OTA1 PHI1 VDD VSS ota_fc
XTRIM X1 CODE0 CODE1 CODE2 CODE3 CODE4 TRIM VTL VTH VDD VSS trim_dac
[code_lines]
XS2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI4 PHI4B VDD VSS stage2
XA2 REF2 X2 OUT2 IB_OTA2 PHI4 VDD VSS ota_5t
Cw_out1 OUT1 VSS 15f
Cw_out2 OUT2 VSS 10f

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(col)
"
    foreach run $runs {
        lassign $run code drop name
        append text "alterparam drop=$drop\n[code_parameters $code]reset\ntran 2n 4.95u\nwrdata stage1_$name.txt v(out1) v(col)\n"
    }
    append text ".endc\n.end\n"
    simulate $folder stage1 $text

    foreach run $runs {
        lassign $run code drop name
        set traces [traces [file join $folder stage1_$name.txt] {out1 col}]
        set times [dict get $traces time]
        foreach {key t} [list read $signal_time final $final_time] {
            set change($name,$key) [measure::step_change $times [dict get $traces out1] [dict get $traces col] $reset_time $t]
        }
    }
    set read_gain [measure::two_step_gain $change(large,read) $change(small,read)]
    set final_gain [measure::two_step_gain $change(large,final) $change(small,final)]
    set at15 [lindex $change(code15,read) 1]
    set at16 [lindex $change(code16,read) 1]
    if {$at15 <= $at16} {
        error "model: code 16 does not lower out1 below code 15 ([format %.6f $at15], [format %.6f $at16])"
    }
    dict create stage1_gain $final_gain stage1_settling [expr {1.0 - $read_gain / $final_gain}] \
        out1_offset [expr {0.5 * ($at15 + $at16)}] out1_trim_step [expr {$at15 - $at16}]
}

# stage 2, the buffer and the sample-and-holds, with the comparator's load held in auto-zero as in
# normal reads. out1 is driven from a source; each run raises it from 2.1 us by one level of the table.
proc blocks::back_end {folder} {
    variable reset_time
    variable signal_time
    variable held_time
    set rises {-0.1 0 0.1 0.2 0.3 0.4 0.5 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1.0}

    set text [preamble "stage 2, buffer and sample-and-holds" {PHI4 PHI4B SHR SHS AZ LATCH}]
    append text "
.param rise=0

XBIAS IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias

* out1 at its reset level, then rising over 0.3 us as stage 1 would
VOUT1 OUT1_S 0 PWL(0 {0.25*vdd} 2.1u {0.25*vdd} 2.4u {0.25*vdd + rise})
ROUT1 OUT1_S OUT1 1k ; stage 1's output in closed loop

XS2 OUT1 X2 OUT2 VCM2 REF2 VRST2 PHI4 PHI4B VDD VSS stage2
XA2 REF2 X2 OUT2 IB_OTA2 PHI4 VDD VSS ota_5t
XBUF OUT2 BUF IB_BUF PHI4 VDD VSS buffer
XSH BUF OUTR OUTS SHR SHS VDD VSS sample_hold
XCMP OUTR OUTS AZ LATCH CMP IB_CMP VDD VSS comparator
Cw_out1 OUT1 VSS 15f
Cw_out2 OUT2 VSS 10f
Cw_buf BUF VSS 10f
Cw_outr OUTR VSS 8f
Cw_outs OUTS VSS 8f

* the comparator's output hold stage can rest at its midpoint in the operating point, so it starts low
.ic v(xcmp.q)=0 v(xcmp.q_n)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(out1) v(out2) v(outr) v(outs)
"
    set index 0
    foreach rise $rises {
        append text "alterparam rise=$rise\nreset\ntran 2n 4.1u\nwrdata back_end_$index.txt v(out1) v(out2) v(outr) v(outs)\n"
        incr index
    }
    append text ".endc\n.end\n"
    simulate $folder back_end $text

    set parameters [dict create]
    set index 0
    foreach rise $rises {
        set traces [traces [file join $folder back_end_$index.txt] {out1 out2 outr outs}]
        set out1_step [expr {[at $traces out1 $signal_time] - [at $traces out1 $reset_time]}]
        set out2_step [expr {[at $traces out2 $reset_time] - [at $traces out2 $signal_time]}]
        set difference [expr {[at $traces outr $held_time] - [at $traces outs $held_time]}]
        dict set stage2 $index [list $out1_step $out2_step]
        dict set buffer $index [list $out2_step $difference]
        if {$rise == 0} {
            dict set parameters output_reset_level [at $traces outr $held_time]
        }
        incr index
    }
    foreach name {stage2 buffer} {
        dict for {index point} [set $name] {
            dict set parameters ${name}_input_$index [lindex $point 0]
            dict set parameters ${name}_output_$index [lindex $point 1]
        }
    }
    return $parameters
}

# the pixel in a normal read with the column source and stage 1 as its load: FD floats from
# 0.5 us, and the photodiode charge arrives at 2.1 us. The dark run gives FD's drift, two small
# charges the follower's gain near the reset level.
proc blocks::pixel {folder} {
    variable qe
    variable reset_time
    variable signal_time
    set runs {{0 dark} {20 small} {130 large}}

    set text [preamble "pixel follower" {RSTB PHI1 PHI2 TRIM}]
    append text "
.param charge=0 c0=0 c1=0 c2=0 c3=0 c4=1

XBIAS IBIAS IB_COL IB_OTA1 IB_OTA2 IB_BUF IB_CMP VRST VREF1 VCM2 VRST2 VTL VTH VDD VSS bias

XPIX FD COL RSTB SEL VRST VDD VSS pixel
CPD FD 0 0.72f ; the array's photodiode junction, as in the channel testbench
IPD FD 0 PWL(0 0 2.1u 0 2.102u {charge/22n} 2.122u {charge/22n} 2.124u 0)
VSEL SEL 0 {vdd}
CCOL COL 0 1p
XSINK COL IB_COL PHI1 VDD VSS column_source

XS1 COL X1 OUT1 REF1 VREF1 PHI1 PHI2 VDD VSS stage1
XA1 REF1 X1 OUT1 IB_OTA1 PHI1 VDD VSS ota_fc
XTRIM X1 CODE0 CODE1 CODE2 CODE3 CODE4 TRIM VTL VTH VDD VSS trim_dac
[code_lines]
Cw_out1 OUT1 VSS 15f

.control
set wr_singlescale
set wr_vecnames
save v(fd) v(col)
"
    foreach run $runs {
        lassign $run electrons name
        append text "alterparam charge=[expr {$electrons * $qe}]\nreset\ntran 2n 3.6u\nwrdata pixel_$name.txt v(fd) v(col)\n"
    }
    append text ".endc\n.end\n"
    simulate $folder pixel $text

    foreach run $runs {
        lassign $run electrons name
        set traces [traces [file join $folder pixel_$name.txt] {fd col}]
        set fd_drop($name) [expr {[at $traces fd $reset_time] - [at $traces fd $signal_time]}]
        set col_drop($name) [expr {[at $traces col $reset_time] - [at $traces col $signal_time]}]
    }
    set gain [measure::two_step_gain [list $fd_drop(large) $col_drop(large)] [list $fd_drop(small) $col_drop(small)]]
    if {$gain <= 0.5 || $gain >= 1.0} {
        error "model: follower gain [format %.4f $gain] lies outside 0.5 to 1"
    }
    set drift [expr {-$fd_drop(dark)}]
    dict create follower_gain $gain fd_drift $drift dark_step [expr {-$gain * $drift}]
}

# one of the project's testbench decks on this run's header and netlist, in folder, and what its post prints.
# The deck is written as run.sp, the name it has in signoff's own run folders, because a post may read it.
proc blocks::testbench {folder name post arguments} {
    variable root
    file mkdir $folder
    set handle [open [file join $root benches $name.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set text "tetra-readout: $name testbench\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
    append text [join [lrange $lines 1 end] \n]
    simulate $folder run $text

    set saved $::env(SIGNOFF_DIR)
    set ::env(SIGNOFF_DIR) $folder
    set failed [catch {exec tclsh [file join $root benches $post] {*}$arguments 2>@1} report]
    set ::env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "model: the $name post failed: $report"
    }
    return $report
}

proc blocks::figure {report name} {
    if {![regexp -line "^$name = (\\S+)\$" $report -> value] || ![string is double -strict $value]} {
        error "model: the post printed no $name"
    }
    return $value
}

# the noise testbench's circuit and its post, which refers the read noise to the follower gate
# and to OUTR minus OUTS; its arguments are the cds interval and the sample-and-hold capacitance
proc blocks::noise {folder} {
    set report [testbench [file join $folder noise] noise noise_post.tcl {1.5e-6 0.5e-12}]
    dict create read_noise [expr {1e-6 * [figure $report read_noise_uv]}] chain_gain [figure $report chain_gain] \
        output_noise [expr {1e-6 * [figure $report output_noise_uv]}]
}

# every block run, and the model's parameters in the order of its file. Figures that the model
# does not read (follower gain, read noise at the gate) come back beside them.
proc blocks::parameters {folder} {
    set stage1 [stage1 $folder]
    set back_end [back_end $folder]
    set pixel [pixel $folder]
    set noise [noise $folder]

    set parameters [dict create]
    foreach name {stage1_gain stage1_settling out1_offset} {
        dict set parameters $name [dict get $stage1 $name]
    }
    dict set parameters dark_step [dict get $pixel dark_step]
    set parameters [dict merge $parameters $back_end]

    # offset and trim step at the output, through the back end around out1's offset at mid code
    set offset [dict get $stage1 out1_offset]
    set half_step [expr {0.5 * [dict get $stage1 out1_trim_step]}]
    dict set parameters column_offset [model::back_end $parameters $offset]
    dict set parameters trim_step [expr {[model::back_end $parameters [expr {$offset + $half_step}]]
        - [model::back_end $parameters [expr {$offset - $half_step}]]}]

    # the model's own gain from the follower gate, over a 1 mV step, carries the read noise to the output
    dict set parameters noise_rms 0.0
    set gate_step 1e-3
    set gate_gain [expr {([model::output $parameters [expr {[dict get $pixel follower_gain] * $gate_step}] 16]
        - [model::output $parameters 0.0 16]) / $gate_step}]
    dict set parameters noise_rms [expr {[dict get $noise read_noise] * $gate_gain}]

    set figures [dict create follower_gain [dict get $pixel follower_gain] fd_drift [dict get $pixel fd_drift] \
        read_noise [dict get $noise read_noise] noise_chain_gain [dict get $noise chain_gain] gate_gain $gate_gain \
        out1_trim_step [dict get $stage1 out1_trim_step]]
    return [list $parameters $figures]
}

# the parameter file, written and printed line for line, and the other figures of the block runs
proc blocks::make_parameters {folder} {
    lassign [parameters $folder] parameters figures
    dict for {name value} $parameters {
        dict set parameters $name [format %.6g $value]
    }
    set path [file join $folder model_parameters.txt]
    model::write_parameters $path $parameters
    dict for {name value} $parameters {
        puts "$name = $value"
    }
    dict for {name value} $figures {
        puts "$name = [format %.6g $value]"
    }
    return [list $parameters $figures $path]
}

# the model in Icarus over a list of reads, each a column step and a code; returns OUTR minus OUTS
# and CMP of each read
proc blocks::model_reads {folder parameter_file reads args} {
    variable root
    set reads_file [file join $folder model_reads.txt]
    set outputs_file [file join $folder model_outputs.txt]
    set image [file join $folder model_reads.vvp]
    set handle [open $reads_file w]
    foreach read $reads {
        lassign $read step code
        puts $handle [format "%.9e %d" $step $code]
    }
    close $handle
    file delete $outputs_file

    if {[catch {exec iverilog -g2012 -o $image [file join $root model channel_model.sv] \
            [file join $root benches model_reads.sv] 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    if {[catch {exec vvp -n $image +model=$parameter_file +reads=$reads_file +outputs=$outputs_file {*}$args} message]
            || [regexp -line {^(ERROR|FATAL):} $message]} {
        error "model: the model's reads failed: $message"
    }

    set table [measure::read_table $outputs_file]
    if {[llength [dict get $table rows]] != [llength $reads]} {
        error "model: [llength $reads] reads in, [llength [dict get $table rows]] out"
    }
    set differences {}
    foreach outr [measure::named_column $table outr] outs [measure::named_column $table outs] {
        lappend differences [expr {$outr - $outs}]
    }
    return [list $differences [measure::named_column $table cmp]]
}
