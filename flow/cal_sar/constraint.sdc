current_design cal_sar

# The sequencer raises STROBE 100 ns before CALCLK in every 5 us read, and the next STROBE comes
# 4.9 us later. Both clocks are timed here at 50 ns with CALCLK 10 ns after STROBE, ten times
# tighter than the chip on the crossing and a hundred times tighter inside each domain, so that
# the unsynchronised crossing of the step toggle and the vote count is timed with margin.
set period 50.0
create_clock -name STROBE -period $period -waveform {0 25} [get_ports STROBE]
create_clock -name CALCLK -period $period -waveform {10 35} [get_ports CALCLK]
set_clock_uncertainty -setup 0.5 [all_clocks]
set_clock_uncertainty -hold 0.1 [all_clocks]

# CMP is valid 100 ns before STROBE; here it arrives 40 ns into the 50 ns period
set_input_delay 40.0 -clock STROBE [get_ports CMP]

# the sequencer's own registers drive the other inputs, and the trim lines load the outputs
set control [get_ports {RST_N CAL_START BYPASS LOAD_CODE[*] VOTE_PAIRS[*]}]
set_input_delay [expr {0.2 * $period}] -clock CALCLK $control
set_output_delay [expr {0.2 * $period}] -clock CALCLK [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]
