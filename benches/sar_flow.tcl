source [file join [file dirname [file normalize [info script]]] .. scripts logic.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/sar_flow"}]]
set flow_home [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
set make [list make -C $flow_home DESIGN_CONFIG=$root/flow/cal_sar/config.mk WORK_HOME=$work/orfs NUM_CORES=2]
set results $work/orfs/results/sky130hd/cal_sar/base
set derate 0.05

# stock flow to the routed database
file mkdir $work/orfs
exec {*}$make finish >& $work/flow.log

# each Liberty corner of the flow alone, derated
set libraries [exec {*}$make print-SLOW_LIB_FILES print-FAST_LIB_FILES 2>@1]
set setup {}
set hold {}
foreach corner {SLOW FAST} {
    if {![regexp -line "^${corner}_LIB_FILES: (\\S+)\$" $libraries -> library]} {
        error "sar_flow: the flow names no single ${corner}_LIB_FILES"
    }
    set script $work/timing_[string tolower $corner].tcl
    set handle [open $script w]
    puts $handle "read_db $results/6_final.odb
read_liberty $library
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock \[all_clocks\]
set_timing_derate -early [expr {1 - $derate}]
set_timing_derate -late [expr {1 + $derate}]
check_setup -verbose -no_clock -unconstrained_endpoints -loops -no_input_delay -no_output_delay
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4"
    close $handle
    set report [exec openroad -no_init -exit $script 2>@1]
    set handle [open $work/timing_[string tolower $corner].log w]
    puts $handle $report
    close $handle
    # an unclocked register or an unconstrained endpoint would time nothing and pass
    if {[regexp -line {^Warning: There (is|are) .*$} $report warning]} {
        error "sar_flow: $warning"
    }
    lappend setup [logic::number $report "worst slack max"]
    lappend hold [logic::number $report "worst slack min"]
}

puts "setup_slack_ns = [logic::lowest $setup]"
puts "hold_slack_ns = [logic::lowest $hold]"
puts "drc_violations = [logic::drc_violations $work/orfs/reports/sky130hd/cal_sar/base/5_route_drc.rpt]"
puts "derate_pct = [expr {round($derate * 100)}]"
