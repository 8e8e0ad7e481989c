Design review
=============

The plan of tetra-readout was reviewed before any circuit was designed, by reviewers who had only the specification and the plan. They worked concrete cases by hand and reported the faults that they could show. A second reading of the plan and the specification added R14 to R16, a reading of the first landed channel added R17 to R20, a reading of the channel with its first stage drawn added R21 to R24, a reading of the landed channel's measurements added R25 to R27, and readings of the low-noise channel added R28 to R31. The revised calibration was reviewed once more (C1 to C5, second table). Each finding, its fix and the run or test that now covers it are listed below. Figures come from the schematic at the corner named, from the runs named in the last column; "signoff sim" runs are single testbenches at one corner, and the CI run is ``make check`` on a clean clone.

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
     - The model (model/channel_model.sv) carries stage 2's and the buffer's transfers as tables from block runs, and the model testbench prints the transistor ramp's end-point nonlinearity beside ramp_error_mv (model_agreement).
   * - R13
     - medium
     - COL at full scale fell to 0.16 to 0.20 V at ss_cold and 1.7 V.
     - pfet reset with VRST = 0.70 VDD (0.65 VDD since R22); the pixel follower is an LVT device of W 2 um.
     - operating point at ss_cold, run outside CI: COL 0.435 V at reset. The channel testbench at ss_cold put COL at 0.456 V at SHS of the 600 e- read. The channel testbench prints the sink's Vds minus Vdsat at the end of SHS in the full-scale read (project row sink_headroom, 0.1 V or more at every corner). VRST is 0.65 VDD since R22, which puts COL at 0.37 V at full scale at ss_cold, 0.29 V above the sink's Vdsat.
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
     - The model testbench takes stage 1's gain and settling, stage 2's and the buffer's transfers, the trim step, the pixel's dark step and the read noise from block runs at its own corner, and runs the whole channel only for the reference ramp (model_agreement). The planted fault trim_bits_reversed reverses the code lines inside the channel, which no block run sees, and fails model_agreement.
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
   * - R21
     - medium
     - closed_loop_gain counted charge as gain: with no column step out1 moves +2.4 mV across the PHI2 edge at tt, which a single 0.8 V step reads as 0.3% of gain.
     - The gain is the slope between a 50 mV and a 25 mV column drop in the same testbench; the settling error still comes from the full step.
     - stage1_step prints gain and single_step_gain; tests/measure.test two-step-offset adds a fixed 2.4 mV to both steps and gets 16 back. The gain reads 15.95 at tt, ss_cold and ff_hot against 16.02 to 16.06 from one step (closed_loop_gain, CI run at 3c24bcf, extracted first stage).
   * - R22
     - medium
     - In a normal dark read FD rose 0.33 mV between SHR and SHS at tt while it held in calibration, so the dark level that calibration saw was not the one the column ADC gets.
     - The current was ngspice's gmin (1e-12 S) across the reset pfet's drain junction, reverse biased by VDD - VRST: it did not change with junction area, scaled with the bias and vanished with the well at VRST. The channel and trim testbenches set gmin to 1e-15. What remained was partly real: at 85 C the lvt reset pfet, held off by only 0.3 VDD, leaked from the floating FD through its channel by an amount that mismatch spread from column to column (+8 mV of dark output at ff, 85 C and 1.7 V with L 0.35 um). The pfet is now L 0.5 um and VRST 0.65 VDD (doc/failures.md); and a normal read sits about 0.5 mV below the calibration read at the same code at tt; about 0.3 mV of that is FD following a 25 uV drift of VRST through the calibration reads, which a floating FD does not see.
     - doc/failures.md, dark level from gmin. The trim testbench prints normal_read_shift_mv for each sample and adds it to the calibrated offset that the column ADC sees (adc_offset_n63_mv, project row calibrated_offset); the channel testbench prints dark_output_mv after calibration. Mean and sigma over the samples are in the datasheet.
   * - R23
     - medium
     - The channel testbench had no dark read after a full-scale read, no out1 at codes 0 and 31, and no figure for the column sink's headroom at full scale.
     - A full-scale read (900 electrons) is followed by a dark read; after the normal reads cal_sar's bypass loads code 0 and then code 31 for one dark read each; the sink's Vdsat is saved in the full-scale read.
     - project rows dark_after_full_scale (within 0.4 mV of a later dark read; -0.08 to -0.10 mV), out1_trim_ends_low (0.39 V or more; 0.407 V at ss_cold) and sink_headroom (0.1 V or more; 0.29 V at ss_cold) at every corner, CI run at 3c24bcf.
   * - R24
     - low
     - The function rows never reached full scale; beyond 50 mV of column drop the incremental gain fell to 12.37 at ss_cold, because out2 ran into ota_5t's output range and the buffer's output into its sink's.
     - The full-scale read takes 55 to 59 mV of column drop. VRST2 moved from 0.75 to 0.80 VDD, which lifts out2 and both held levels by 0.05 VDD; with VRST2 at 0.75 VDD the end-point nonlinearity was 1.28% at ff_hot.
     - project rows full_scale_reached (50 mV or more; 55.7 to 58.9 mV) and full_scale_nonlinearity (1% or less; 0.24 to 0.28%) at every corner, CI run at 3c24bcf; ota2_phase_margin and comparator_offset at the new levels in the same run.
   * - R25
     - high
     - stage1_step took its settled value 80 ns after the sample point, at the end of a 2.4 us run, so a slow tail of about 0.3 us was hidden: 0.13 mV printed at ss_cold where out1 was 0.44 mV from its settled level, and 1.29 mV at ss with 1.7 V, 85 C and high passives. The input pair and folding devices work in weak inversion, where gm falls as the temperature rises, so hot is the settling corner.
     - The testbench runs to 8 us and judges out1 against the line that it follows from 5 us on (measure::settled_line), which must fit every point there within 5 uV, so a leakage drift of the held nodes lies on the line and a tail still dying out fails the run. The tail was ota_fc's sink gate line, which folding-node kicks moved with a 0.3 us time constant and which reached REF1 through the tail: ota_fc's sink, tail and cascode gates are now sampled in PHI1 and held through the read, the tail is 46 uA and the load 0.85 pF. Two project rows hold settling at 85 C.
     - tests/measure.test (settled-line cases: a 130 ns step with a 0.23 us tail, drift of either sign, a record still moving, windows outside). Project rows settling_hot_slow (ss_cold corner at 85 C) and settling_hot_typical (tt at 1.7 V and 85 C), 1 mV each, beside settling at ss_cold. Before the fix, against the settled line: 0.51, 1.45 and 1.07 mV; after it, with the first stage extracted: 0.03, 0.16 and 0.07 mV (CI run at 6262ebc). The crossings then found 1.06 mV at ff, 85 C and 1.7 V with high passives, where the folding sinks left saturation; that is fixed, and the crossing is a corner of the channel's configuration with the project row settling_hot_fast (0.32 mV in the same run). IBIAS 10% low and high: ``make bias-low``, ``make bias-high``, recorded in the datasheet; ss and tt at 85 C and 1.7 V are in ``make crossings``.
   * - R26
     - medium
     - The noise testbench took .noise at out1, so ota_5t, the buffer and the bias lines behind out1 were missing, and it added stage 2's hold kT/C, which is taken at PHI4 before both samples and cancels. It printed 88.3 and 96.7 uV at 27 and 85 C where the whole chain gave 101.1 and 111.3 uV. The trim testbench's decision noise and the model's read noise took the low figure.
     - .noise at OUTR with SHR tracking, double-sampled over SHR to SHS and referred by the gain from the follower gate to OUTR, plus the SHR and SHS kT/C; each block's part is printed; the hold term is dropped. The trim testbench and the model read the same post.
     - noise testbench at 27 and 85 C (read_noise, read_noise_stretch and the project rows read_noise_target, 60 uV, and read_noise_target_hot, 70 uV); tests/measure.test (block-spectra cases). The trim testbench prints decision_noise_mv from it and the model its noise_rms. After the redesign of stage 2, the buffer and the held bias gates the read noise is 50.5 and 56.1 uV at 27 C and 85 C (CI run at 6262ebc).
   * - R27
     - low
     - cal_sar's one-bit step tag came back to the last counted step's value after two CALCLK edges without STROBE, so an old vote decided a new step: with N = 1 the fourth edge gave 10110 where 10010 is right.
     - The tag moves on at a CALCLK edge only after a step that counted a vote, so a step without a strobe always decides low.
     - sar_bench (logic_bench): five cases with two and three steps that see no strobe, at N = 1 and N = 3, which fail on the old logic and pass on the new. sar_flow still routes with positive slack (logic rows).
   * - R28
     - high
     - The noise testbench drove the follower gate from an ideal source, while FD floats from the end of reset through both samples. The follower's Cgs (4.2 fF against about 1.6 fF of other capacitance on FD) pulls FD along with COL, so current noise at COL meets gm (1 - a) + gmb, with a = Cgs / (Cgs + C_other) near 0.72, instead of gm + gmb. With FD floating the read noise was 89.95 uV at 27 C and about 100 uV at 85 C (1.18 and 1.31 e-) where 50.5 and 56.1 uV were printed, and the stretch row read_noise_stretch was missed at 85 C.
     - The noise testbench floats FD on a noiseless 1e11 Ohm fixture with the reset pfet off and drives it with a current, and its post takes the gain from FD to OUTR and the conversion gain (FD's capacitance seen by that current) from the same deck, printing the read noise in uV and e-. The follower is now of L 0.15 um (Cgs about 1 fF, a about 0.33), the array's photodiode junction in the testbenches is 0.72 fF so that FD stays at 2.08 fF, and the column sink is W 48 um on about 19 kOhm. The trim testbench's decision noise and the model's read noise come from the same post.
     - tests/noise.test runs an ideal follower through the noise post: a gate held by 1 nF gives 22.8 uV, a gate floating on C_other with Cgs to its source gives (Cgs + C_other) / C_other times that, in both orders of the two capacitances, and the conversion gain is q / C_other. Project row conversion_gain (77 uV/e- within 3%, tt) and the read-noise rows judged with FD floating: 58.37 uV at 27 C and 65.69 uV at 85 C (0.76 and 0.85 e-) with ota_5t's faster stage 2 of R29, conversion gain 76.98 uV/e-, supply current 127.2 uA at tt (CI run at 87e7833). photon_histogram rows at tt with the floating-FD noise: 0.26% and 0.40% in the same run.
   * - R29
     - medium
     - The held output was never judged for settling: in a read near full scale OUTS stood 1.72 and 1.93 mV from its settled line at the end of SHS at ss and at ff, both at 1.7 V and 85 C with high passives, while out1 was within 0.45 and 0.66 mV. ota_5t at 14 uA on 5 pF left about 7 time constants between TRIM and the end of SHS.
     - The output_settle testbench judges OUTS of a 900-electron read against the line that it follows while SHS keeps tracking. At 85 C stage 1's pole (about 0.18 us) and stage 2's (about 0.13 us) nearly coincide. ota_5t now has a 16 uA tail, an input pair of W 16 um and L 1.5 um and mirror pfets of W 16 um, which costs about 4 uV of read noise and 2 uA of supply current. The timing is unchanged.
     - project rows output_settling (ss_cold and ff, 1.7 V, 85 C with high passives) and output_settling_hot_slow (ss_cold at 85 C), 1 mV each. With the former pixel the new ota_5t gave 0.16, 0.96 and 0.78 mV; with the floating-FD pixel of R28 as well, 0.03, 0.38 and 0.21 mV (CI run at 87e7833), where the former ota_5t still gave 1.05 mV at ff (signoff sim, schematic with the drawn cells extracted). tests/measure.test (settled-error cases).
   * - R30
     - low
     - The supply step fell only 0.5 us after SHR. A step 0.1 us before the end of SHS gave 5.96 and 6.17 uV at the gate at tt and ss_cold, because XCSTEP carries about a fifth of a VDD step onto out2 and stage 2 has little time to take it back.
     - The channel testbench steps VDD at both moments, the late one in a read at code 31 after a reference read at the same code, which lengthens the run by two reads and leaves every earlier read where it was. supply_step_gate_uv is the larger, and both are printed.
     - project row supply_step (10 uV at most) at every corner, judged on the larger step: 4.64, 4.91, 4.09 and 6.76 uV at tt, ss_cold, ff_hot and ff, 1.7 V, 85 C with high passives, each from the late step (CI run at 87e7833); the figures of both moments by corner are in the datasheet.
   * - R31
     - medium
     - An RSTB edge faster than 2 ns, or a search started at the first read after power-up, failed calibration. The datasheet stated neither condition.
     - Timing and Calibration sequence state both.
     - channel testbench, 2 ns RSTB edges, CAL_START after three reads

Review of the revised calibration
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 25 33

   * - id
     - severity
     - failing case
     - fix
     - run or test, result
   * - C1
     - high
     - After a search with one read a decision the column keeps the comparator's residual offset, the quantisation and about 1.25 times one read's noise, near 1 mV sigma, five to ten times the chain's own spread.
     - cal_sar decides each step on the majority of N reads; the default N is 63, chosen from a budget of 0.4 mV sigma: LSB over root 12 (0.13 mV), the comparator's offset (under 0.08 mV), the normal-read shift and 1.25 times the read noise over root N (0.2 mV at N = 63). The bypass holds a loaded code.
     - project row calibrated_offset on the model, trim testbench, 20 samples at every corner: normal dark read after calibration at N = 63, at most 0.4 mV sigma; 0.20 to 0.27 mV in the CI run at 3c24bcf, against 0.52 to 1.16 mV at N = 1 and the column's own 0.06 to 0.22 mV before calibration, which lies under the floor, so in these samples calibration still widens the spread; the datasheet says so plainly. It first missed at ff_hot with 0.402 mV, because the reset pfet's leakage varied from column to column, see R22.
   * - C2
     - high
     - Chopping the comparator's inputs does not cancel its offset with yes/no decisions.
     - Offset storage in the comparator, see R17.
     - project row comparator_offset.
   * - C3
     - medium
     - 0.3 mV sigma is out of reach with a preamplifier gain near 10 and a trip search that resolves 0.4 mV.
     - Storage around both preamplifier stages and the latch; the trip search is clocked with the auto-zero and resolves 10 uV.
     - project row comparator_offset, 20 samples at every corner.
   * - C4
     - medium
     - cal_sar took CMP only at CALCLK, so with CALCLK spanning N reads it saw one decision in N, and an even N could tie.
     - A read-rate STROBE clocks a vote counter that restarts at every CALCLK edge; N = 2 VOTE_PAIRS + 1 is odd by construction. The d_cosim wrapper and the reset test take the new ports.
     - sar_bench (logic_bench, logic_reset) drives noisy votes in both modes and the bypass around the model; the planted fault vote_threshold (majority taken at ties) is caught by logic_bench. The channel testbench runs N = 1 (calibration_clocks).
   * - C5
     - medium
     - A range sized on sigma alone misses a mean common to every column, and a search that saturates at 0 or 31 goes uncounted.
     - Half range at least the mean's magnitude plus 4 sigma; saturation flagged.
     - trim testbench prints mean and sigma (datasheet); project row trim_code_inside.
