Design review
=============

The plan of tetra-readout was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults that they could show. A second reading of the plan and the specification added R14 to R16, and a reading of the first landed channel added R17 to R20. Each finding, its fix and the run or test that now covers it are listed below. Figures come from the schematic at the corner named, from the runs named in the last column; "signoff sim" runs are single testbenches at one corner, and the CI run is ``make check`` on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - id
     - severity
     - failing case
     - fix
     - run or test, result
   * - R1
     - high
     - An nfet reset held on through calibration at ss_cold and 1.7 V was soft, so FD crept 10 to 30 mV between SHR and SHS and the search landed 17 mV off.
     - pfet_01v8_lvt reset on RSTB (active low), held low through calibration.
     - channel testbench prints fd_drift_mv, the largest FD change between SHR and SHS in the calibration reads whose decisions the search takes, held by the project row calibration_fd_drift (0.1 mV) at every corner. Figures are in the README's table of results.
   * - R2
     - high
     - ota_fc's standard pfet pair at 0.45 V common mode left 0.05 to 0.13 V for its tail at 1.7 V, losing tail current and settling.
     - pfet_01v8_lvt input pair, tail kept above 0.2 V.
     - ota_fc operating point at ss_cold, run outside CI: 0.50 V across the tail at 24.8 uA. stage1_step at ss_cold (settling).
   * - R3
     - high
     - Mid-rail transmission gates at ss_cold reached 0.8 MOhm, so SHS kept part of the previous trial and S4 put a pole into stage 2's reset loop.
     - LVT devices in S4, the PHI4B switch, SHR and SHS; ota2_loop also in the reset configuration.
     - an on-resistance sweep at ss_cold from 0.3 to 1.5 V, run outside CI while the switches were sized: worst 20.6 kOhm at 0.9 V. ota2_loop prints the lower margin of hold and reset at every corner (ota2_phase_margin). The channel testbench calibrates from code 0 at every corner. The channel testbench prints dark_after_bright_mv, a dark read straight after the brightest read against a later dark read.
   * - R4
     - high
     - The noise table left out the nfet 1/f of the column and folding sinks, referred later terms by 16 and used a 2.0 us interval.
     - Sinks with L of 4 um or more, terms referred by the chain's own gain, CDS over 1.5 us. The column sink's gate is also sampled in PHI1 and held through the read, and ota_fc's folding sinks are degenerated.
     - noise testbench prints read_noise_uv and each block's part at 27 and 85 C (read_noise). The first cut gave 237 uV (doc/failures.md). ``make short-sinks`` runs a test copy with the column and folding sinks at L = 1 um, with ota_fc simulated from its schematic: 112 uV at 27 C and 117 uV at 85 C against 89 and 99 uV in the CI run, with the column sink's part up from 42 to 72 uV at 27 C. It no longer exceeds 200 uV, because the sink's gate is now held through the read and the folding sinks are degenerated.
   * - R5
     - medium
     - Levels given only at 1.8 V hid VCM2 and ota_5t's tail at 1.7 V and out1 at the lowest code.
     - VCM2 = 0.58 VDD, every reference VDD-ratiometric, levels given at 1.7, 1.8 and 1.9 V.
     - ota2_loop prints ota2_tail_v, 0.239 V at ss_cold. The bias references were within 0.004% of their fractions at all three corners in a run outside CI. out1 at codes 0 and 31 is not printed yet.
   * - R6
     - medium
     - A trim testbench reading only OUTR minus OUTS would see little offset, because the pre-trim spread is mostly the comparator's own offset.
     - The offset rows judge the comparator-referred offset; the trim testbench finds each sample's trip point and reports the analog residual.
     - tests/measure.test: trim-comparator-only, trim-swapped-inputs and trim-threshold-shift pass. trim testbench prints offset_before_mv, offset_after_mv and residual_mv.
   * - R7
     - medium
     - Each decision sees about 1.5 mV rms of chain noise, which raises the residual and biases its mean.
     - The trim search runs with seeded decision noise of 1.5 mV rms; the histogram judges the model after subtracting its dark level.
     - trim testbench (measure::sar_search with measure::gaussian). The histogram waits for the model and is on the pending list.
   * - R8
     - medium
     - The trim DAC's capacitance was missing from the feedback factor and from the stage-1 testbenches.
     - The trim DAC is in every stage-1 testbench.
     - stage1_step and ota1_loop include trim_dac (settling, closed_loop_gain).
   * - R9
     - medium
     - CI time was budgeted as CPU time over 8 cores, while faults rerun their rows at every corner on 2 cores each.
     - Trim samples start from an operating point and simulate one read per code; faults aim at closed_loop_gain and ota2_phase_margin.
     - CI log, quoted in the README.
   * - R10
     - medium
     - A residual "within one LSB of zero" has no margin against a small comparator offset, so cal_clocks went missing in some cases.
     - A calibration counts when reads at the final code and its neighbour give opposite decisions.
     - benches/cal_check.sv makes the two reads; the channel testbench prints cal_clocks only when they differ (calibration_clocks). ``make threshold-shift`` runs a test copy with a +1 mV threshold shift on the comparator's INP: cal_clocks 6 at tt, ss_cold and ff_hot, also with the comparator that stores its offset.
   * - R11
     - low
     - Gain against the signed column step would print about -13.4.
     - Gain is OUTR minus OUTS over COL at SHR minus COL at SHS.
     - tests/measure.test: gain-known and gain-sign. The channel testbench's gain is positive (function_typical, function).
   * - R12
     - high
     - A model with one gain cannot meet the 3 mV agreement over the ramp.
     - The model takes its transfer from block runs, see R16.
     - waits for the model, which is on the pending list.
   * - R13
     - medium
     - COL at full scale fell to 0.16 to 0.20 V at ss_cold and 1.7 V.
     - pfet reset with VRST = 0.70 VDD; the pixel follower is an LVT device of W 2 um.
     - operating point at ss_cold, run outside CI: COL 0.435 V at reset. The channel testbench at ss_cold put COL at 0.456 V at SHS of the 600 e- read. The sink's Vds minus Vdsat is not printed yet.
   * - R14
     - high
     - Stage 1 released 0.1 us after RSTB rose would freeze part of the reset feedthrough on C1, so a dark read after calibration would drive out1 below the OTA's range.
     - RSTB rises at 0.50 us, 0.60 us before PHI1 falls.
     - project row dark_out1_low holds the lowest out1 between PHI2 and SHS in a dark read after calibration to 0.39 V at every corner. At ss transistors with low passives it first read 0.388 V, because stage 1 rang in its reset phase; that is fixed and held by the project row ota1_reset_phase_margin (doc/failures.md).
   * - R15
     - high
     - The search drives OUTR minus OUTS to minus the comparator's offset, which the column ADC then digitises, and no row saw it.
     - Project row analog_residual holds OUTR minus OUTS after the search, without the comparator's offset, to 5 mV sigma at every corner; the comparator is sized for a small offset.
     - trim testbench prints residual_mv for each of 20 samples per corner (analog_residual). The comparator now stores its own offset, see R17.
   * - R16
     - high
     - A model whose transfer is a table taken from the whole-channel run would agree with the transistors by construction, and a planted gain fault would move both.
     - The model's transfer must come only from block runs (stage 1 gain and settling, stage 2, buffer, trim step); the whole-channel ramp is only its reference.
     - waits for the model; the rule stands in the pending list.
   * - R17
     - high
     - The search nulls the comparator, not the column: OUTR minus OUTS at mid code had 0.06 to 0.10 mV sigma over 20 samples, and 1.8 to 2.0 mV after the search, because the comparator's own offset (1.35 to 1.44 mV sigma) was written into the column.
     - The comparator stores its own offset on the output capacitors of two preamplifier stages during AZ, while SHR and SHS both track the buffer output, and is clocked only in calibration. The trim step is VDD/640 (LSB 0.41 to 0.49 mV), the trip search runs with the comparator clocked as in calibration, and the column's own offset is printed beside the residual.
     - project row comparator_offset (0.3 mV sigma, 20 samples at every corner, comparator testbench); trim testbench prints column_offset_before_mv beside residual_mv, with mean and sigma in the datasheet; project rows held_level_move (0.1 mV) and trim_code_inside in the channel testbench; tests/comparator.test. Figures are in the README's table of results.
   * - R18
     - medium
     - The whole-channel and trim testbenches ran at the default reltol, which moved dark outputs by millivolts and offsets by about 0.5 mV per sample.
     - reltol 1e-5 in the channel, trim and comparator testbenches, 1e-4 in stage1_step. At 1e-4 the channel testbench still scattered FD's drift at 85 C by 0.03 mV from read to read, which the supply-step figure cannot tolerate.
     - ``make tolerance`` halves every tolerance in a test copy and runs stage1_step, comparator, trim and channel at ff_hot; its figures are recorded in the datasheet.
   * - R19
     - medium
     - The supply reaches the held references between SHR and SHS: ota_fc's input pair had its body on VDD under the held REF1, the trim plates sat on a 0.30 VDD tap, and ota_5t's reference VCM2 is VDD-ratiometric.
     - ota_fc's pair in its own well tied to its tail; trim taps at VDD/640 and VDD/320; VCM2 sampled in stage 2 at the end of PHI4 and held through the read (REF2). The pixel array's own supply is a separate source in the channel testbench.
     - project row supply_step: a 1 mV VDD step between SHR and SHS of a dark read, referred to the follower gate, at most 10 uV at every corner. The channel testbench also prints pixel_supply_step_gate_uv for a step of the pixel's supply, about 0.3 of which reaches FD.
   * - R20
     - low
     - ota1_loop broke its loop with a voltage source alone, so the input pair's gate left X1, and held X2 with an ideal source.
     - Middlebrook's double injection at the OTA's inverting input in ota1_loop and ota2_loop, with stage 2 built as in the channel as stage 1's load.
     - ota1_phase_margin, ota1_reset_phase_margin and ota2_phase_margin at every corner. Measured this way, ota2's margin at tt fell from 90.2 to 68.5 degrees (doc/failures.md).
