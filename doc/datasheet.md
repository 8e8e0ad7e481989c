# tetra-readout datasheet

tetra-readout is a self-calibrating column readout channel for low-light image sensors on SKY130. It reads a 3T pixel through a noise-cancelling chain of a first stage with a capacitive gain of 16 and a unity-gain second stage, and holds the reset and signal levels on two sample-and-hold capacitors for the column ADC. A 5-bit capacitor trim DAC at the first stage's summing node, set at power-up by a successive-approximation search whose steps each take the majority of N comparator decisions, nulls each column's offset. A real-number SystemVerilog model of the channel stands in for it in chip simulations.

Each figure says what it was simulated on. Transistor figures come from ngspice with the first stage (stage1 with its C1 and C2 array, ota_fc and trim_dac) drawn in Magic and simulated from its extracted layout (capacitance only), and every other block from its schematic, with junction areas and estimated wire loads; signoff calls these "on the schematic". Model figures come from model/channel_model.sv in Icarus, whose parameters the model and histogram testbenches take from transistor block runs at the same corner. Calibration statistics come from the model's search (cal_sar and the model) fed with each transistor mismatch sample's offsets and trim step. Noise figures are estimates from .noise with correlated double sampling over 1.5 us and the sampled kT/C terms added, because ngspice has no periodic noise analysis.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.7 to 1.9 V, 1.8 V typical |
| temperature | -20 to 85 C |
| bias current IBIAS | 5 uA into the IBIAS port |
| read cycle | 5 us (200,000 rows per second) |
| full scale | 50 mV or more of column drop, about 0.75 V of OUTR minus OUTS |
| corners judged | tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low), and ff_hot_low_supply_passives_high (ff, 1.7 V, 85 C, resistors and capacitors high), a crossing where the first stage's folding sinks have the least headroom |

## Levels

| node | 1.7 V | 1.8 V | 1.9 V |
|---|---|---|---|
| VRST, 0.65 VDD | 1.105 | 1.170 | 1.235 |
| VREF1, 0.25 VDD | 0.425 | 0.450 | 0.475 |
| VCM2, 0.58 VDD | 0.986 | 1.044 | 1.102 |
| VRST2, 0.80 VDD | 1.360 | 1.440 | 1.520 |
| VTL, VDD/640 (mV) | 2.66 | 2.81 | 2.97 |
| VTH minus VTL, VDD/640 (mV) | 2.66 | 2.81 | 2.97 |

VRST at 0.65 VDD holds the reset pfet off by 0.35 VDD, less the lift of FD as RSTB rises, over a floating FD. VRST2 sets out2 in a dark read; out2 falls from it by the first stage's output step, so its 0.80 VDD keeps ota_5t and the buffer's sink in their ranges at full scale.

## Ports of the channel

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| IBIAS | input | 5 uA reference current |
| COL | inout | column line from the pixel array |
| VRST | output | pixel reset level, 0.65 VDD |
| PHI1, PHI2, PHI4, PHI4B, SHR, SHS, TRIM, AZ, LATCH | input | phases, active high |
| CODE0 to CODE4 | input | trim code from cal_sar |
| CMP | output | comparator decision, high when OUTR minus OUTS plus the comparator's own offset is positive |
| OUTR, OUTS | output | held reset and signal levels, to the column ADC |

The channel output is OUTR minus OUTS. It is zero with no light and rises with signal.

## Ports of cal_sar

| port | direction | function |
|---|---|---|
| CALCLK | input | one rising edge a search step, spanning N reads |
| STROBE | input | one rising edge a read, while CMP is valid; counts one decision |
| RST_N | input | asynchronous reset, active low |
| CAL_START | input | starts the search at the next CALCLK edge |
| CMP | input | comparator decision |
| VOTE_PAIRS[5:0] | input | N = 2 VOTE_PAIRS + 1 decisions a step; 31 (N = 63) is the default, 0 gives one decision a step |
| BYPASS | input | high at a CALCLK edge: CODE takes LOAD_CODE and DONE rises, whatever the search has reached |
| LOAD_CODE[4:0] | input | code that the bypass loads |
| CODE[4:0] | output | trim code to CODE0 to CODE4 of the channel |
| DONE | output | high once the code is final or loaded |

Every register is reset by RST_N. STROBE and CALCLK are separate clocks with no synchroniser between them, so the sequencer must keep 100 ns or more between a STROBE edge and a CALCLK edge; flow/cal_sar/constraint.sdc times the crossing at 10 ns.

## Timing

A read cycle is 5 us. All phases have 2 ns edges in the testbenches. RSTB must rise no faster than this. A faster edge releases FD further above VRST, and at fast, hot corners the reset pfet then leaks from the floating FD during the read, which fails the column offset after calibration.

| time (us) | edge |
|---|---|
| 0.00 | RSTB falls, PHI1 and PHI4 rise, PHI2, PHI4B and TRIM are low |
| 0.50 | RSTB rises (held low through calibration) |
| 1.10, 1.12 | PHI1 falls, PHI2 rises |
| 1.50, 1.52 | PHI4 falls, PHI4B rises |
| 1.60 to 2.00 | SHR and SHS high |
| 1.60 to 1.98 | AZ high in calibration |
| 2.10 | TRIM rises, photodiode charge arrives |
| 2.90 to 3.50 | SHS high |
| 3.60 | LATCH rises in calibration, CMP valid by 3.80 |
| 3.90 | STROBE rises, cal_sar counts CMP |
| 4.00 | CALCLK rises every N reads, cal_sar decides a step |

RSTB rises at 0.50 us, 0.60 us before PHI1 falls, so that the reset feedthrough on FD has settled through C1 before stage 1 is released. PHI1 also samples the gates of the column sink and of ota_fc's sinks, tail and cascodes, and PHI4 those of ota_5t's tail and the buffer's sink, which are then held through the read.

SHS tracks together with SHR from 1.60 to 2.00 us, so both held levels start each read from the reset level. The comparator is clocked only through calibration and its check. It auto-zeroes while both held levels track the same buffer output, so its stored charge holds only its own offset, and AZ must fall at least 15 ns before SHR and SHS. Outside calibration AZ is held high and LATCH low, so the comparator never moves a held level that the column ADC reads.

## Calibration sequence

CAL_START is raised with RSTB held low, so FD is tied to VRST. It is raised no earlier than the third read after the supply and IBIAS are up, with the comparator clocked as in calibration from the first read, because ota_fc's held bias gates and the comparator's stored levels settle over the first reads. A search started at the first read after power-up ended on a wrong code at N = 1. The first calibration clock loads code 10000, and each following clock keeps the trial bit when the majority of the decisions counted since the previous clock is high, because a higher code lowers OUTR minus OUTS. DONE rises at the sixth clock, after 5 N + 1 reads (1.6 ms at N = 63). A calibration counts only when, after DONE, a read at the final code and a read at its neighbour give opposite decisions. The testbench wrapper benches/cal_check.sv makes those two reads. The transistor channel testbench runs N = 1, and the model carries the calibration statistics for larger N.

The trim charge is (2 CODE - 31) Ct dV with dV = VDD/640, between two taps at the bottom of the bias string; the output step and range it gives are under Calibration below. The comparator's own offset is stored, so the search nulls the column's own OUTR minus OUTS, which is what the column ADC digitises. With one read a decision the residual stays near one read's noise (about 0.63 mV at the output), so the default is N = 63, which keeps the offset of a normal dark read after calibration within 0.4 mV sigma (project row calibrated_offset).

## Figures by corner

<!-- figures -->
Generated by scripts/results_table.tcl from the run in build/signoff/channel. Where a row has several values at a corner (samples, temperatures), the range is given.

| row | unit | tt | ss_cold | ff_hot | ff_hot_low_supply_passives_high | netlist |
|---|---|---|---|---|---|---|
| closed_loop_gain | V/V | 15.99 | 15.98 | 16 | 15.88 | schematic |
| settling | mV |  | 0.0245 |  |  | schematic |
| ota1_phase_margin | deg | 71.48 | 69.24 | 71.22 | 76.19 | schematic |
| read_noise | uV | 58.37 to 65.69 |  |  |  | schematic |
| read_noise_stretch | uV | 58.37 to 65.69 |  |  |  | schematic |
| ota2_phase_margin | deg | 80.22 | 77.64 | 81.07 | 82.18 | schematic |
| offset_after_cal | mV | 0.1538 | 0.1233 | 0.1729 |  | schematic |
| offset_after_cal_stretch | mV | 0.1538 | 0.1233 | 0.1729 |  | schematic |
| offset_before_cal | mV | 0.09584 | 0.08012 | 0.122 |  | schematic |
| trim_half_range | mV | 6.902 to 7.331 | 6.934 to 7.242 | 6.757 to 7.203 |  | schematic |
| calibration_clocks | clocks | 6 | 6 | 6 | 6 | schematic |
| function_typical | V/V | 12.87 |  |  |  | schematic |
| function | V/V | 12.87 | 12.89 | 12.8 | 12.62 | schematic |
| supply_current | uA | 127.2 |  |  |  | schematic |
| model_agreement | mV | 1.185 |  |  |  | schematic |
| photon_histogram_mean | % | 0.263 |  |  |  | schematic |
| photon_histogram_variance | % | 0.399 |  |  |  | schematic |
| logic_bench | count | 0 |  |  |  | configured |
| logic_reset | count | 0 |  |  |  | configured |
| logic_setup_slack | ns | 5.304 |  |  |  | configured |
| logic_hold_slack | ns | 0.1943 |  |  |  | configured |
| logic_route | count | 0 |  |  |  | configured |
| logic_derate | % | 5 |  |  |  | configured |
| analog_residual | mV | 0.1684 | 0.1265 | 0.1929 |  | schematic |
| calibrated_offset | mV | 0.1713 | 0.1299 | 0.2018 |  | schematic |
| settling_hot_slow | mV |  | 0.1238 |  |  | schematic |
| settling_hot_typical | mV | 0.0563 |  |  |  | schematic |
| ota1_reset_phase_margin | deg | 71.48 | 69.24 | 71.22 | 77.21 | schematic |
| dark_out1_low | V | 0.4412 | 0.4151 | 0.4673 | 0.4163 | schematic |
| calibration_fd_drift | mV | 0.0278 | 0.0078 | 0.048 | 0.0443 | schematic |
| column_offset_before | mV | 0.08663 | 0.07614 | 0.0912 |  | schematic |
| comparator_offset | mV | 0.05078 | 0.03618 | 0.08162 |  | schematic |
| held_level_move | mV | 0.0163 | 0.0088 | 0.0481 | 0.0252 | schematic |
| supply_step | uV | 4.638 | 4.912 | 4.087 | 6.755 | schematic |
| trim_code_inside | count | 0 | 0 | 0 | 0 | schematic |
| full_scale_reached | mV | 58.48 | 57.95 | 57.38 | 55.6 | schematic |
| full_scale_nonlinearity | % | 0.3654 | 0.4419 | 0.2307 | 0.3746 | schematic |
| dark_after_full_scale | mV | -0.0065 | -0.0524 | -0.0003 | -0.0775 | schematic |
| sink_headroom | V | 0.3036 | 0.1434 | 0.4886 | 0.3109 | schematic |
| out1_trim_ends_low | V | 0.4415 | 0.4154 | 0.4676 | 0.4166 | schematic |
| settling_hot_fast | mV |  |  |  | 0.2668 | schematic |
| output_settling | mV |  | 0.0315 |  | 0.3752 | schematic |
| output_settling_hot_slow | mV |  | 0.2127 |  |  | schematic |
| read_noise_target | uV | 58.37 |  |  |  | schematic |
| read_noise_target_hot | uV | 65.69 |  |  |  | schematic |
| conversion_gain | uV/e- | 76.97 |  |  |  | schematic |
| supply_current_budget | uA | 127.2 |  |  |  | schematic |
<!-- end of figures -->

## Transfer and linearity

The channel testbench reads dark, 150, 350 and 900 electrons (a 77 uV per electron FD) after calibration. The function rows take the fitted slope of OUTR minus OUTS against the column drop between SHR and SHS. The full-scale read takes 55.6 to 58.5 mV of column drop (row full_scale_reached), and the end-point nonlinearity is the largest distance of the four reads from the line through the dark and full-scale reads, over the full-scale output (row full_scale_nonlinearity, 1% or less). With VRST2 at 0.75 VDD that figure was 1.28% at ff_hot, where out2 fell below ota_5t's output range at full scale; at 0.80 VDD it is 0.23 to 0.44% at every corner (CI run at 87e7833). The column sink keeps 0.1 V or more above its Vdsat at full scale (row sink_headroom), and a dark read straight after full scale stays within 0.4 mV of a later dark read (row dark_after_full_scale).

![transfer, model and transistors](transfer.png)

![model minus transistors](transfer_error.png)

## Stage 1

Stage 1's closed-loop gain is the slope between a 50 mV and a 25 mV column drop in one testbench, so the fixed step that charge injection leaves on out1 at the PHI2 edge is not counted as gain. One 0.8 V step alone reads about 0.5% higher.

Settling is judged against the value that out1 settles to, not against the end of a short run. stage1_step runs to 8 us, fits a line to out1 from 5 us on and requires every point there to lie within 5 uV of it, so that a run whose tail has not died out fails. The line carries the slow leakage drift of the held nodes (-30 uV/us at ss_cold, -76 to -83 uV/us at 85 C), which is not settling, and the error is out1 at 1.2 us after PHI2 against that line. Hot is the settling corner, because the input pair and the folding devices work in weak and moderate inversion, where gm falls as the temperature rises at a fixed bias. Besides the specification's row at ss_cold, the project rows settling_hot_slow (ss, 1.7 V, 85 C, high passives) and settling_hot_typical (tt, 1.7 V, 85 C) hold the same 1 mV limit.

ota_fc's sink, tail and cascode gates are sampled in PHI1 and held through the read. A resistive bias line there recovered from the folding nodes' swing with a time constant near 0.3 us, and the tail carried that onto the held REF1, which left a slow tail on out1 (doc/failures.md). The tail current is 46 uA into a 0.85 pF load.

| IBIAS | ss, 1.7 V, 85 C, high passives | tt, 1.7 V, 85 C | ff, 1.7 V, 85 C, high passives |
|---|---|---|---|
| 4.5 uA (`make bias-low`) | 0.27 mV | 0.13 mV | 0.46 mV |
| 5.0 uA (CI run) | 0.16 mV | 0.07 mV | 0.32 mV |
| 5.5 uA (`make bias-high`) | 0.09 mV | 0.04 mV | 0.24 mV |

The table gives stage1_step's settling error with the first stage extracted (signoff sim outside CI, on the design of commit 6262ebc).

![stage 1 step at ss_cold](stage1_step_ss_cold.png)

## Stage 2 and the held output

A full-scale read must settle through both stages by the end of SHS. The output_settle testbench holds the channel in reset from power-up to 5 us, makes a dark read at code 16 and then a read of 900 electrons, in which SHS keeps tracking from 2.90 us to the end of the run at 8 us into the read. OUTS at 3.50 us is judged against the line that it follows from 5.5 to 8 us, which every point there must fit within 5 uV, as in stage1_step. The project rows output_settling (ss_cold and ff, 1.7 V, 85 C with high passives) and output_settling_hot_slow (ss_cold at 85 C) hold it to 1 mV, and the testbench prints BUF, out2 and out1 against their own lines beside it.

At 85 C the two stages settle at nearly the same rate, stage 1 with a time constant near 0.18 us and stage 2 near 0.13 us with a 14 uA tail, and two poles that close multiply the error of the second stage. ota_5t therefore runs a 16 uA tail into an input pair of W 16 um and L 1.5 um, which gives more gm per current than the former W 8 um and L 2 um, with mirror pfets of W 16 um that keep XMO saturated with out2 at its dark level at 1.7 V. The read timing is unchanged. The pixel of the read-noise design below settles COL faster as well, because its floating gate follows COL less.

| output_settle_error_mv | tt | ss_cold | ss_cold at 85 C | ff, 1.7 V, 85 C, high passives |
|---|---|---|---|---|
| former pixel, ota_5t at 14 uA, W 8 L 2 pair | 0.405 | 0.416 | 1.717 | 1.935 |
| former pixel, ota_5t at 16 uA, W 16 L 1.5 pair | 0.171 | 0.162 | 0.779 | 0.955 |
| pixel of L 0.15 um, ota_5t at 14 uA | | | 0.751 | 1.052 |
| pixel of L 0.15 um, ota_5t at 16 uA | | 0.032 | 0.213 | 0.375 |

The figures come from signoff sim on the schematic with stage1, ota_fc and trim_dac extracted; the CI run's figures of the last line are under Figures by corner. Halving reltol moved the figure at ff by 0.2 uV. The faster stage 2 widens the band of the read, which raised the read noise by 4.1 uV at 27 C and 4.5 uV at 85 C (noise testbench at tt, FD floating, former pixel), mostly in the parts of the pixel, the column sink and ota_fc, whose noise stage 2 band-limits, and through a gain from FD to OUTR 1.1% lower, because ota_5t's loop gain fell with the shorter pair. ota_5t's own part fell slightly. The phase margin of stage 2 stays above 77 degrees at every corner (ota2_phase_margin).

## Read noise

The read noise is taken at the held output that the column ADC reads, with FD floating as it does from the end of reset through both samples. The noise testbench holds FD at its reset level through a noiseless 1e11 Ohm fixture, keeps the reset pfet off, so the photodiode's reset kT/C is excluded, and drives FD with an ac current. It runs .noise at OUTR with the channel in its amplify phase and SHR closed, so that every block and bias line in front of OUTR is counted. The spectrum is weighted by the double-sampling response over SHR to SHS (1.5 us) and referred to FD by the mid-band gain from FD to OUTR of the same deck (about 10.9 at tt). The kT/C of the SHR and SHS capacitors (0.5 pF each) is added on top. The tracking noise at OUTR already holds part of that kT/C through the sample-and-hold's own resistors, so the total errs high by up to about 1 uV. Stage 2's reset kT/C is held at PHI4, before both samples, and cancels, so it is not added. The conversion gain is q over FD's capacitance as the current into FD sees it at 100 kHz, with the follower's Cgs bootstrapped, and the read noise is also printed in electrons. The trim testbench sizes its decision noise and the model its read noise from the same post.

A driven gate hides the follower's bootstrap. The follower's Cgs pulls the floating FD along with COL, so a noise current at COL (the follower's own and the column sink's) meets gm (1 - a) + gmb, with a = Cgs / (Cgs + C_other), instead of gm + gmb. The former follower (W 2 um, L 0.5 um) had 4.2 fF of Cgs against about 1.6 fF of other capacitance on FD, and gave 89.95 uV at 27 C and about 100 uV at 85 C with FD floating where the driven testbench gave 50.5 and 56.1 uV. The follower is now of L 0.15 um, whose Cgs of about 1 fF is near half of FD's other capacitance (a about 0.33), and the column sink is W 48 um on about 19 kOhm of degeneration, which still leaves 0.14 V of headroom at full scale at ss_cold (sink_headroom).

Two things keep the rest of the chain quiet. Stage 2 carries a 5 pF load on out2, which sets the noise band of the whole read near 1 MHz, wide enough for the signal to settle between TRIM and the end of SHS, and each hold capacitor tracks behind 41 kOhm of poly, so the buffer's noise reaches the samples through a narrow band. Every bias gate that feeds a gm in the signal path is sampled and held through the read: the column sink's and ota_fc's gates in PHI1, ota_5t's tail and the buffer's sink in PHI4. Their noise and that of the bias cell behind them are then frozen before SHR and cancel, and the noise testbench holds each of these gates through a noiseless 1 GOhm fixture.

The figures assume this pixel, which belongs to the array and stays a schematic:

| pixel | value |
|---|---|
| follower | nfet_01v8_lvt, W 2 um, L 0.15 um, about 7.7 uA from the column sink, Cgs about 1 fF |
| select | nfet_01v8, W 1 um, L 0.15 um |
| reset | pfet_01v8_lvt, W 0.42 um, L 0.5 um, to VRST = 0.65 VDD |
| photodiode junction on FD | 0.72 fF (testbench element) |
| FD, as a current into it sees it | 2.08 fF |
| conversion gain | 77.0 uV/e- at tt (project row conversion_gain, 77 uV/e- within 3%) |

The follower is a minimum-length device. The kit's models carry its thermal and 1/f noise, but not random telegraph noise, which a minimum-length gate shows more often than a longer one, so a pixel array built on it should be checked for telegraph noise on silicon.

<!-- noise -->
Generated by scripts/results_table.tcl from the noise testbench of the run in build/signoff/channel, at tt, in uV rms at the follower gate, with FD floating. A block's part is its devices' noise at OUTR, double-sampled and referred by the gain from FD to OUTR.

| part | 27 C | 85 C |
|---|---|---|
| pixel | 36.42 | 41.41 |
| ota_fc | 36.11 | 39.92 |
| column_source | 17.90 | 21.09 |
| ota_5t | 11.47 | 12.54 |
| sample_hold | 10.03 | 11.04 |
| buffer | 7.09 | 8.19 |
| comparator | 5.25 | 6.20 |
| stage2 | 1.65 | 1.70 |
| bias | 1.35 | 1.43 |
| trim_dac | 1.18 | 1.33 |
| stage1 | 0.02 | 0.02 |
| all blocks, tracking at OUTR | 57.16 | 64.38 |
| SHR and SHS kT/C, added | 11.82 | 13.09 |
| read noise | 58.37 | 65.69 |
| read noise (e-) | 0.758 | 0.853 |
| gain from FD to OUTR | 10.889 | 10.744 |
| conversion gain (uV/e-) | 76.975 | 77.055 |
<!-- end of noise -->

The design's target is 60 uV at 27 C and 70 uV at 85 C at tt (0.78 and 0.91 e- at 77 uV/e-), judged with FD floating by the project rows read_noise_target and read_noise_target_hot. The reference paper gives 48.5 uV at the same conversion gain.

![noise parts](noise_parts.png)

![noise spectrum](noise_spectrum.png)

The first stage's gain sets how much of the noise behind it is divided away. `make noise-gain` runs test copies with C1 of 2, 4 and 8 units beside the design's 16, all four from their schematics at tt and 27 C with FD floating, and the plot sets them beside the figures of "A Low-Noise Signal Readout Circuit Using Double-Stage Noise Cancelling Architecture for CMOS Image Sensors", Section IV: 250 uV with a single stage and 34.2 uV at a gain of 16.

| gain of stage 1 | 2 | 4 | 8 | 16 |
|---|---|---|---|---|
| read noise (uV) | 212.4 | 122.5 | 80.3 | 59.0 |

![read noise against the first stage's gain](noise_gain.png)

## Calibration

The search uses six calibration clocks. A calibration counts only when a read at the final code and a read at its neighbour code give opposite decisions. The trim step is VDD/640 on each unit, which gives an output step of 0.38 to 0.47 mV over the corners and samples of the CI run and 0.39 to 0.49 mV at the crossings, and the half range is 15.5 steps (5.8 to 7.3 mV).

The comparator stores its own offset. During AZ (1.60 to 1.98 us of a calibration read) SHR and SHS both track the buffer output, so the followers, both preamplifier stages and the latch see one level, and each stage's offset is stored on its output capacitors. Afterwards the comparator sees the later change of OUTR minus OUTS, which is what the column ADC digitises. Outside calibration AZ is held high and LATCH low.

The trim testbench takes, for each of 20 mismatch samples at each corner, the output at codes 15 and 16 in calibration reads, and a normal dark read at code 16. It runs the comparator testbench on the same sample for the comparator's trip point (a bisection to 10 uV with the comparator auto-zeroed and latched as in calibration), and the read-noise testbench, with FD floating, to size the noise of one read at OUTR minus OUTS (0.63 mV at tt). cal_sar and the model's column then calibrate with those figures, once for each N of 1, 3, 15 and 63. The figure that the column ADC sees is OUTR minus OUTS of a normal dark read after calibration: the search's residual in the calibration read plus the normal read's shift against it. The project row calibrated_offset holds its sigma at N = 63 to 0.4 mV at every corner.

Calibration cannot improve on the chain's own spread before it. Its floor is set by the quantisation (LSB over root 12, about 0.13 mV), the comparator's residual offset and the decision noise over root N, and the column's own spread at mid code (first line below) already lies at or under that floor at every corner, so in these samples the sigma after calibration is larger than before it at every N. The search also nulls the calibration read, not the normal read, so the normal read's shift stays in full: at ff_hot a normal dark read sits at -0.42 mV on average at mid code before calibration and at -1.03 mV after it. That shift is the same in every column and goes with the dark level. The search pays only for a column whose own offset is larger than that floor, which these samples do not contain; where it does not pay, BYPASS holds a loaded code instead.

<!-- calibration -->
Generated by scripts/results_table.tcl from the samples of the run in build/signoff/channel. Each cell is the mean and the sigma over the 20 mismatch samples at that corner, in mV.

| figure | printed as | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| column's own OUTR minus OUTS before the search | trim.column_offset_before_mv | 0.503 / 0.087 | 0.135 / 0.076 | 0.889 / 0.091 |
| comparator's own offset (comparator testbench) | comparator.offset_mv | -0.006 / 0.051 | -0.006 / 0.036 | -0.010 / 0.082 |
| comparator-referred offset before the search | trim.offset_before_mv | 0.497 / 0.096 | 0.129 / 0.080 | 0.879 / 0.122 |
| comparator-referred offset after the search, N = 63 | trim.offset_after_mv | 0.246 / 0.154 | 0.312 / 0.123 | 0.245 / 0.173 |
| OUTR minus OUTS in the calibration read after the search, N = 63 | trim.residual_mv | 0.252 / 0.168 | 0.318 / 0.127 | 0.255 / 0.193 |
| normal dark read against the calibration read at one code | trim.normal_read_shift_mv | -0.474 / 0.029 | -0.115 / 0.025 | -1.254 / 0.031 |
| normal dark read after calibration, N = 1 | trim.adc_offset_n1_mv | -0.059 / 0.529 | 0.159 / 0.435 | -0.955 / 0.733 |
| normal dark read after calibration, N = 3 | trim.adc_offset_n3_mv | -0.289 / 0.363 | 0.021 / 0.380 | -0.818 / 0.422 |
| normal dark read after calibration, N = 15 | trim.adc_offset_n15_mv | -0.268 / 0.224 | 0.065 / 0.269 | -1.111 / 0.271 |
| normal dark read after calibration, N = 63 | trim.adc_offset_n63_mv | -0.221 / 0.171 | 0.203 / 0.130 | -0.999 / 0.202 |
<!-- end of calibration -->

![offset after calibration against N](calibration_n.png)

## Dark level

The dark output of a normal read after calibration is the search's residual plus the normal read's shift against the calibration read, which the search never sees. In the CI run at 87e7833 the channel testbench gave -0.18, +0.29 and -1.00 mV at tt, ss_cold and ff_hot (-0.73 mV at ff, 85 C and 1.7 V with high passives), and the calibration table above gives the shift's mean and sigma over the samples: about -0.45, -0.11 and -1.26 mV with a small sigma, the same in every column. At ff_hot it comes from the kit's junction leakage into the floating FD, about 0.05 pA, and from a drift of VRST by 25 to 50 uV between SHR and SHS of the calibration reads, which FD follows while RSTB is low.

An early channel testbench put the dark output at -2.5 to -3.8 mV, and +5.5 mV at ff, 85 C and 1.7 V. Most of it was ngspice's gmin (1e-12 S) across the reset pfet's drain junction, which charged the 2 fF floating FD by 0.5 pA; the channel, trim and model testbenches set gmin to 1e-15. The rest was the reset pfet's own leakage at 85 C, which varied with its threshold from column to column while its gate was only 0.3 VDD above VRST. The pfet is now L 0.5 um and VRST 0.65 VDD (doc/failures.md).

## Real-number model

model/channel_model.sv takes one read at each rising edge of READ:

    out1 step  = G1 (1 - e_settle) (column step + dark step) + out1 offset
    OUTR - OUTS = T_buffer(T_stage2(out1 step)) - T_buffer(T_stage2(out1 offset)) + column offset - trim step (CODE - 15.5) + n_read
    CMP = (OUTR - OUTS + comparator offset + n_decision > 0)

G1 and e_settle are stage 1's two-step gain and its settling error at SHS from a stage-1 testbench with the trim DAC and stage 2 as load; T_stage2 and T_buffer are tables of stage 2's and the buffer's transfers from a sweep of out1 over -0.1 to 1.0 V; the trim step and column offset come from zero-step runs at codes 15 and 16; the dark step is the follower gain times FD's drift in a normal read of the pixel with its column source; n_read is Gaussian with the read noise from .noise referred to the output. No parameter comes from a whole-channel run. The model testbench then compares the model with the transistor channel over an eight-step ramp at code 16 from dark to about 0.75 V (model_agreement, 3 mV at most at tt), and prints the transistor ramp's own nonlinearity beside it. The planted fault trim_bits_reversed wires the code lines to the trim DAC in reverse order inside the channel, which no block run sees, and fails the row.

The histogram testbench reads 100,000 times a 77 uV per electron pixel with Poisson arrivals of mean 2 electrons through the model, converts each output to electrons with the model's own gain, and subtracts the model's dark level. Its mean and variance are compared with the Poisson-plus-Gaussian prediction (mean 2, variance 2 plus the read noise in electrons squared), rows photon_histogram_mean and photon_histogram_variance. Without the dark subtraction the mean is off by about 3.6%.

![histogram against its prediction](histogram.png)

## Logic

cal_sar is synthesised and routed on sky130hd by benches/sar_flow.tcl through OpenROAD-flow-scripts (flow/cal_sar), with CALCLK and STROBE both timed at 50 ns and the crossing between them at 10 ns, far tighter than the 5 us read. The script times the routed design at the kit's slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners one at a time with a 5% derate, and the logic rows hold setup and hold slack at zero or more and the router's violations at zero. benches/sar_bench.sv checks cal_sar around the model in Icarus: offsets across the trim range in both signs, at the ends, on and between code boundaries, with one decision a step and with a majority of 15 under read noise, and the bypass; its reset test counts any unknown CODE or DONE after reset. The planted fault vote_threshold takes the majority at ties and fails logic_bench. A step advances cal_sar's vote tag only when it has counted a STROBE, so a step with no strobe always decides low, however many such steps follow one another; sar_bench runs two and three of them in a row at N = 1 and N = 3.

## Crossings of the ranges

Each block's shortest testbench was also run once outside CI, with `make crossings` (each bench at each corner with `signoff sim mk/crossings.toml BENCH --corner CORNER --samples 0`), at corners that combine the specification's ranges differently from the locked ones. The figures below are from the run on the design of the CI run named in the README, with stage1, ota_fc and trim_dac extracted and the other blocks from their schematics; trim figures are the nominal sample's.

| figure | ff, 85 C, 1.7 V | ss, -20 C, 1.7 V, passives low | ff, 85 C, 1.9 V, passives high | ss, 85 C, 1.7 V, passives high | tt, 85 C, 1.7 V |
|---|---|---|---|---|---|
| stage1_step gain | 15.942 | 16.018 | 15.936 | 15.949 | 15.944 |
| stage1_step settle_error_mv | 0.0244 | 0.002 | 0.2286 | 0.1238 | 0.0563 |
| ota1_loop margin, amplify (deg) | 75.36 | 74.34 | 74.75 | 77.29 | 76.1 |
| ota1_loop margin, reset (deg) | 71.93 | 68.18 | 76.39 | 73.16 | 72.86 |
| ota2_loop margin, hold (deg) | 97.25 | 97.2 | 98.26 | 98.39 | 97.84 |
| ota2_loop margin, reset (deg) | 80.37 | 75.5 | 82.83 | 79.85 | 80.35 |
| output_settle output_settle_error_mv | 0.031 | 0.0024 | 0.3861 | 0.2127 | 0.0784 |
| trim step_mv | 0.4027 | 0.4235 | 0.5052 | 0.4442 | 0.4239 |
| trim half_range_mv | 6.2416 | 6.5637 | 7.83 | 6.8846 | 6.5704 |
| trim column_offset_before_mv | 0.8303 | 0.1529 | 0.6432 | 0.2004 | 0.5466 |
| trim normal_read_shift_mv | -1.0504 | -0.1219 | -1.0843 | -0.6886 | -0.8946 |
| trim decision_noise_mv | 0.7506 | 0.6081 | 0.6627 | 0.6515 | 0.697 |
| channel gain | 12.594 | 12.839 | 12.829 | 12.654 | 12.6 |
| channel cal_clocks | 6 | 6 | 6 | 6 | 6 |
| channel read3_col_drop_mv | 55.539 | 57.919 | 57.444 | 57.295 | 57.133 |
| channel full_scale_nonlinearity_pct | 0.4858 | 0.48 | 0.1663 | 0.6918 | 0.6881 |
| channel sink_headroom_v | 0.3557 | 0.1823 | 0.4432 | 0.175 | 0.257 |
| channel out1_dark_min_v | 0.4196 | 0.4179 | 0.4639 | 0.4165 | 0.4179 |
| channel held_move_mv | 0.0341 | 0.013 | 0.0418 | 0.01 | 0.0171 |
| channel supply_step_after_shr_gate_uv | 2.979 | 3.962 | 1.842 | 1.085 | 1.949 |
| channel supply_step_before_shs_gate_uv | 4.746 | 2.519 | 6.296 | 6.582 | 5.866 |
| channel dark_output_mv | -0.793 | 0.23 | -0.964 | -0.491 | -0.527 |
| channel dark_after_full_scale_mv | -0.0002 | 0.0003 | -0.0689 | -0.0871 | -0.0135 |

No row is missed at these corners. An earlier run of these crossings found stage 1 settling to 1.06 mV at ff, 85 C and 1.7 V with high passives, where the first stage's folding sinks had left saturation (doc/failures.md); that crossing is now a corner of the channel's own configuration (ff_hot_low_supply_passives_high), judged in every CI run with the project row settling_hot_fast. Earlier runs also found stage 1's reset phase ringing and +8 mV of dark level from the reset pfet's leakage at ff, 85 C and 1.7 V; both are fixed, and held by the project rows ota1_reset_phase_margin and calibrated_offset. The trim step reaches 0.505 mV at ff, 85 C and 1.9 V with high passives, 1% over the 0.5 mV that the calibration budget assumes; no row holds the step itself, and calibrated_offset is judged on the calibration that results.

## Other runs outside CI

| target | test copy | design | result |
|---|---|---|---|
| `make bias-low`, `make bias-high` | IBIAS at 4.5 and 5.5 uA in stage1_step | commit 6262ebc; stage 1 has not changed since | see Stage 1 |
| `make noise-gain` | C1 of 2, 4 and 8 units, all gains from their schematics, FD floating | the CI run's | see Read noise |
| `make short-sinks` | column and folding sinks of L 1 um | the CI run's | read noise 60.1 and 67.6 uV at 27 and 85 C with FD floating, against 59.0 uV at 27 C with the design's sinks, also from schematics (`make noise-gain`, gain 16); read_noise and read_noise_target_hot met, read_noise_target (60 uV) missed by 0.1 uV |
| `make model-gain-error` | the model's first-stage gain 1% high | commit 6262ebc | ramp_error_mv 8.68 mV, so model_agreement (3 mV) catches it |

`make threshold-shift` (a +1 mV threshold on one comparator input device, where cal_clocks stayed at 6 at tt, ss_cold and ff_hot) was last run on the design of commit 3c24bcf and not again after the noise redesign.

## Simulator tolerance

The channel, trim, comparator and model testbenches run at reltol=1e-5 and stage1_step at 1e-4. `make tolerance` runs a test copy with every one of those tolerances halved (tests/cases/half_reltol.patch) at ff_hot, and its figures were compared sample by sample with the CI run at 6262ebc at the same corner (schematic with stage1, ota_fc and trim_dac extracted). On the design of 178e13b, stage1_step of the same test copy was also run at the corners of the settling rows, where settle_error_mv moved by 0.2 uV or less.

| testbench | figure | largest change |
|---|---|---|
| stage1_step | settle_error_mv, gain | 0 uV, 0.004 V/V |
| comparator, 20 samples | offset_mv | 5.2 uV |
| trim, 20 samples | column_offset_before_mv, offset_before_mv, normal_read_shift_mv | 11 uV |
| trim, 20 samples | step_mv, half_range_mv | 7 uV, 0.12 mV |
| trim, 20 samples | residual_mv, offset_after_mv, adc_offset_n63_mv | 15 uV |
| trim, 20 samples | adc_offset_rms_n1_mv to adc_offset_rms_n63_mv | 44 uV |
| channel | dark, offset and supply figures | 1 uV or less, supply_step_gate_uv 0.007 uV |
| channel | read3_output_mv (full scale, 0.75 V) | 137 uV |

No code or count changed. The model testbench's row is judged at tt only, so it has no CI figure at ff_hot to compare with. `make tolerance` was not run again on the floating-FD design; its new output_settle testbench moved by 0.2 uV with reltol halved in a signoff sim run at ff, 1.7 V, 85 C with high passives on the former pixel.

## Supply rejection

A 1 mV step of the channel's VDD between SHR and SHS of a dark read moves OUTR minus OUTS by an amount that the channel testbench refers to the follower gate by the channel gain. The testbench steps VDD at two moments, 0.5 us after SHR in the calibrated read at 85 us and 0.1 us before the end of SHS in a read at code 31 that follows a reference read at the same code, and the project row supply_step (10 uV at most) takes the larger. ota_fc's input pair sits in its own well tied to its tail, the trim plates rest on taps at VDD/640 and VDD/320, and ota_5t's reference VCM2 is sampled at the end of PHI4 and held through the read, so no reference that the first two stages hold between SHR and SHS follows the supply. The late step is the larger, because XCSTEP carries about a fifth of a VDD step onto out2 and stage 2 has only 0.1 us to take it back.

| supply step at the gate (uV) | tt | ss_cold | ff_hot | ff, 1.7 V, 85 C, high passives |
|---|---|---|---|---|
| 0.5 us after SHR | 2.75 | 1.98 | 3.96 | 0.91 |
| 0.1 us before the end of SHS | 4.64 | 4.91 | 4.09 | 6.76 |

The figures come from the channel testbench of the CI run named in the README. With the former ota_5t (14 uA) and the former pixel the late step gave 5.96 uV at tt and 6.17 uV at ss_cold (signoff sim).

The pixel array's supply is not part of the channel. FD takes about 0.3 of a step of the pixel's supply, through the follower's drain and the reset pfet's well, and the channel testbench prints pixel_supply_step_gate_uv for a 1 mV step between SHR and SHS. The pixel supply must therefore be held quiet between SHR and SHS to a small part of the read noise.

## Layout

The first stage is drawn in Magic by layout/stage1.tcl, layout/ota_fc.tcl and layout/trim_dac.tcl from the kit's device generators, and `make layout` writes their GDS into build/layout. Each cell has its own analog configuration, which requires zero DRC errors in KLayout's deck and Magic's full rules, an LVS match in netgen and one row on the cell alone, and the channel's testbenches simulate all three from their capacitance-only extraction.

| cell | area (um2) | arrangement | own row |
|---|---|---|---|
| stage1 | 9,103 | C1 and C2 in one 9 by 5 array of 6.9 um MIM units, C2 at the centre of a 3 by 7 core, a ring of 28 shorted dummies, X1 on metal4 over the top plates leaving between grounded dummies | c_ratio, C1 over C2 as drawn |
| ota_fc | 5,983 (47.75 by 125.3 um) | input pair in a cross-quad in its own well tied to TAIL, folding sinks with their bias references at the row ends, nfet cascodes crossed over two facing rows, pfet cascodes and mirror in ABBA order with lvt dummies, the tail and output capacitors over the device rows, the PHI1 hold switches and inverters in a bias block below, guard rings; held gates and IBN on the left edge, folding nodes and OUT on the right | gain_low, open-loop gain at 0.23 VDD |
| trim_dac | 4,874 | 31 units of 2 um MIM in a 5 by 7 block with bit 0 at the centre and the other bits placed symmetrically, inside a ring of dummies | dnl_lsb, worst step of the 32 codes |

![stage1 layout](stage1_layout.png)

![ota_fc layout](ota_fc_layout.png)

![trim_dac layout](trim_dac_layout.png)

The pictures are written by `make layout-plots` (scripts/layout_png.py, with the klayout Python module) from the GDS that `make layout` draws.

## Supply current

The supply current is the mean VDD current over one read cycle of the whole-channel testbench, including the pixel follower's 8 uA and the 5 uA IBIAS. The noise redesign raised it from 98 to 125 uA at tt (CI run at 6262ebc), mostly in ota_fc's tail (25 to 46 uA), within the project row supply_current_budget of 130 uA. ota_5t's tail went from 14 to 16 uA for the settling of the held output, which brings it to 127.2 uA (CI run at 87e7833).
