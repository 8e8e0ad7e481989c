# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix that is now in the design.

## Column line too low at slow and cold

The first pixel follower was a standard-threshold nfet of W 1 um, L 0.5 um. An operating point with FD at 0.70 VDD put COL at 0.37 V at tt and 0.274 V at ss_cold (1.7 V, -20 C), so a full-scale read would leave the column sink about 0.21 V against the 0.2 V it needs. The follower's threshold and its Vgs at 8 uA were the cause. The follower is now an nfet_01v8_lvt of W 2 um, which gives 0.54 V at tt and 0.435 V at ss_cold. The wider gate also lowers its 1/f noise.

## Read noise of the column sink's bias

The first noise run (schematic, tt, 27 C) gave 237 uV at the follower gate against the 200 uV limit. Per-device parts showed 112 uV from the column sink and 121 uV from the bias cell. The sink mirrored its 2 uA reference 1:4, and the 2 pF gate filter put its pole near 3 MHz, inside the band that double sampling over 1.5 us passes, so the reference diode's noise and the bias cell's mirror noise reached COL. The sink's gate is now sampled during PHI1 onto its 2 pF capacitor and held through the read, so that noise is frozen and cancels between SHR and SHS. The same run then gave 183 uV, with the sink at 63 uV and the bias cell at 15 uV.

## Folding sinks of the first-stage OTA

With the column sink fixed, ota_fc still gave 162 uV of the 183 uV at the follower gate (schematic, tt, 27 C). Its folding sinks, W 64 um and L 4 um at 16 uA, sat in weak inversion with about twice the input device's gm, and the kit's nfet_01v8 makes about 2.1 times 4kT gm of channel noise. Sinks in strong inversion (W 16 um, L 8 um) lowered their gm but pushed the folding nodes to 0.35 V, which cost the OTA its gain at the bottom of out1's swing (55 dB at 0.45 V) and still left 50 uV per sink. The sinks now stay in weak inversion with a poly resistor of about 7.7 kOhm under each, which takes the headroom as a resistor's 4kT/R, and their reference devices carry matching resistors. The tail rose to 25 uA, and a 0.7 pF MIM load on the output narrows the noise bandwidth at the cost of some of the settling margin. The OTA's part fell to 53 uV and the read noise to 83 uV.

## Stage-1 gain just inside its limit

The first closed-loop gain at tt was 15.72 against a minimum of 15.68. The VREF1 sampling switch stepped REF1 by -0.69 mV as PHI1 fell, and stage 1 amplifies REF1 by about 20 once S1 opens, so out1 was still drifting when the reference sample was taken. A half-size dummy on REF1 now switches one gate delay after that switch opens, and both S1 and the VREF1 switch are twice their dummies' width, so overlap and channel charge match. The gain became 15.95.

## Mirrors in different model bins

Several mirrors first copied their reference with 15 to 27% error (the ota_fc tail at 14.6 uA instead of 20 uA, the bias outputs at 1.60 uA instead of 2 uA). The SKY130 models are binned by finger width, so devices of different finger widths do not share parameters. Every mirror now uses its reference's finger width and scales with the finger count or with repeated unit instances.

## Native follower above its input

At L 0.5 um the nfet_03v3_nvt is a depletion device, so the buffer's output sat 0.03 to 0.24 V above its input. The buffer follower now has L 0.9 um, the longest length that the kit models for it, with W 2 um for a 0.23 to 0.33 V shift.

## Latch decisions and the simulator's time step

The first comparator latch, a StrongARM with a bare tail switch, regenerated in well under a nanosecond, and with 1 ns time steps 24 to 41 of 75 decisions were wrong. Its tail now starts from a 2 uA mirror, so the input pair integrates for tens of nanoseconds, and a strong tail switch joins about 28 ns later so that the latch always finishes.

## References settling through the first calibration reads

In the first whole-channel run (schematic, tt) FD moved by 21 mV between SHR and SHS in the first calibration read and by 6.7 mV in later ones, and the search landed on code 7 with the output still at +14 mV. The reference divider, 900 kOhm at 2 uA with 27 pF of decoupling spread along it, settled with a time constant near 5 us after power-up, and the VRST2 precharge of each cycle reached VRST through the shared string. The divider is now three strings: VRST2 and VREF1 each have their own, and the string for VRST, VCM2, VTL and VTH carries 4 uA with smaller decoupling. Every reference is within 20 uV by 12.3 us after the supply ramp, and the channel testbench starts the search at 14 us.

## Comparator disturbing the held samples

The first trim runs (schematic, tt) showed OUTR move by +10 mV while OUTR was held and OUTS was sampled 75 mV higher, and the whole-channel reads showed OUTR depend on the signal. The comparator's native input pair, about 0.17 pF of gate on each input, shared one tail, so the tail followed OUTS and coupled through the other device's gate into the held OUTR. The column ADC reads OUTR and OUTS, so this was a gain and offset error of the product. Each input now drives a source follower with its own sink ahead of the preamplifier, so the inputs share no node. A held input now moves by 29 uV or less for a 0.8 V step on the other input, and by 1 uV or less across a LATCH event.

## Comparator output flipping at the latch reset

With simulator steps of 0.5 to 1 ns, the cross-coupled latch landed in its other state when LATCH fell, although it held at 0.1 ns steps. The latch outputs carried too little capacitance against the drive of the reset devices. A 12 fF MIM load on each latch output now makes the decision hold at every maximum step from 0.3 to 10 ns.

## Stage 1 ringing in its reset phase

The first run of the whole channel at ss transistors with low resistors and capacitors (1.7 V, -20 C) put out1 at 0.388 V in a dark read after calibration, below the 0.39 V limit of the project row dark_out1_low. The RSTB edge at 0.50 us steps COL by about 45 mV, and during PHI1 ota_fc runs at unity feedback through S1. X1 was still ringing 1.2 mV away from REF1 when PHI1 fell at 1.10 us, and stage 1 then amplified that by about 20. An AC loop in the reset phase gave 13 to 17 degrees of phase margin, because the unity-feedback crossover near 10 MHz sat on the OTA's second pole; the amplify phase, at a feedback factor of about 1/20, had 87 degrees. A 4 pF MIM capacitor behind about 8 kOhm of poly is now switched onto out1 during PHI1 only, which gives 64 to 68 degrees in the reset phase and leaves the amplify phase alone. ota1_loop now also measures the reset phase, held by the project row ota1_reset_phase_margin, and out1 in that dark read is 0.408 V.

## Calibration writing the comparator's offset into the column

In the CI run of the first channel (schematic, 20 samples at each corner), OUTR minus OUTS at mid code had a spread of 0.06 to 0.10 mV sigma, while after the search it had 1.8 to 2.0 mV sigma. The search nulls the comparator's decision, and the comparator's own offset was 1.35 to 1.44 mV sigma, so calibration wrote that offset into a column that was nearly free of one. The comparator now stores its own offset on the output capacitors of two preamplifier stages during AZ, while SHR and SHS both track the same buffer output, so the followers, both stages and the latch are all inside the storage. Its offset over 20 samples is 0.033 to 0.071 mV sigma (comparator testbench, schematic, tt, ss_cold and ff_hot).

## Comparator storage, first cuts

The first storing comparator kept its latch tail on IBN. As LATCH rose the tail device went into triode, and its gate charge kicked IBN by 23 mV, which moved both held inputs by 2.3 mV for about 100 ns through the follower sinks. The latch tail and its delay sink now take their gate from a diode of their own behind a pfet mirror. The latch then pulled its inputs down by about 0.3 V as it fired, and that step came back through both stages to the followers and moved a held input by 83 to 207 uV at ff_hot. Loads on the second stage cut this to 35 uV but slowed it so much that every ff_hot trip shifted by -55 uV. A cascode on the first pair, with its gate at the storage reset level, gives 9 uV at the latch with full settling. Separate tails for the two first-stage devices made the offset -1 to -4 mV, because the sample-and-holds' common-mode steps were no longer rejected, and were taken out. A pfet diode for the storage reset level sat at 0.4 V at ss_cold and was replaced by a poly divider at 0.75 VDD.

## Sample-and-hold release steps at the default tolerance

At reltol=1e-4 the held OUTS scattered by about 0.1 mV from run to run at ff_hot, because the release step of the sample-and-hold was resolved differently each time. The comparator's bisection then stopped at a 35 uV gap instead of 20 uV, and the trim testbench's reads, whose column offset has a spread near 0.1 mV, moved by as much. The comparator and trim testbenches now run at reltol=1e-5, and the channel and stage-1 testbenches, whose figures resolve 0.1 mV or more, at 1e-4. `make tolerance` halves each of them once in a test copy.

## Supply steps between SHR and SHS

The input pair of ota_fc first had its body on VDD, so about 0.1 pF of gate-to-body capacitance put about 0.17 of any VDD step onto the held REF1, which stage 1 amplifies by about 14, and the trim plates rested on a tap at 0.30 VDD. The pair now sits in its own well tied to its tail, and the trim DAC's taps moved to the bottom of the bias string (VDD/640 and VDD/320). A channel testbench with a 1 mV step between SHR and SHS of a dark read then still gave -4.9 mV at the output (signoff sim at tt, schematic), for two more reasons. FD took 0.37 of the step, through the follower's drain and the reset pfet's well, which is the pixel array's own supply and is now a separate source in the testbench with its own figure. ota_5t's positive input was the VDD-ratiometric VCM2, so X2 followed 0.58 of the step and out2 moved 1.04 mV. VCM2 is now sampled onto a 0.3 pF hold capacitor in stage 2 with PHI4 and held through the read. A step of the channel's supply now moves the output by 18 to 88 uV, 1.4 to 6.8 uV at the follower gate (channel testbench, tt to ff_hot, schematic with stage1, ota_fc and trim_dac extracted).

## Loop gains with the gate capacitance on the wrong side

ota1_loop and ota2_loop broke their loops at the OTA's inverting input with a voltage source alone, so the input pair's gate capacitance sat on the driven side and the summing node lost it, and ota1_loop held X2 with an ideal source. With Middlebrook's double injection at the same point and stage 2 built as in the channel, ota2's margin in the hold phase at tt fell from 90.2 degrees (the earlier CI run) to 68.5 degrees, because its input gate is a large part of the 0.4 pF at X2, and ota1's amplify-phase margin from 73.3 to 70.3 degrees (both signoff sim at tt, schematic). Both are above 60 degrees at every corner and crossing.

## Open-loop gain at the bottom of out1

The plan asks ota_fc for 72 dB over out1 from 0.23 VDD (0.39 V at 1.7 V) to 0.8 V above its reset level, which keeps the finite-gain error of stage 1 at 0.5%. On the schematic it gave 67.4 dB at tt and 60.6 dB at ff_hot at 0.39 V before the pair's body was tied to its tail. Three attempts followed, each on the schematic at the three corners. With the body tie the gain at 0.23 VDD is 71.4 dB at tt, 71.5 dB at ss_cold and 70.0 dB at ff_hot, and 69.1 to 70.5 dB on the extracted layout. A shorter triode reference in the nfet cascode bias (L 2.0 um instead of 2.3 um) lowers the folding nodes by about 30 mV and gained 0.7 to 1.2 dB, to 71.2 dB at ff_hot, but cost 2 degrees of phase margin and 1 uV of read noise, and was not kept. An input pair of L 1.5 um reached 73.0 to 74.0 dB, but its gate capacitance on X1 raised the read noise at 85 C from 98 to 118 uV, and was not kept. The gain stays 1.5 to 3 dB short of the plan's budget and is listed as open. Stage 1's closed-loop gain is 16.02 to 16.07 on the extracted layout, within 0.5% of 16.

## First layouts

The drawn cells failed their first checks in a few ways worth keeping. The kit's via procedures refused every via while the script ran in `units microns`, which makes their size checks read microns as internal units, so the scripts run in internal units. Port labels on a rail covered by a via array moved onto the via layer, so each rail keeps a via-free stretch for its label. In ota_fc the MIRROR bus stopped short of two units, and a resistor track overlapped the other side's sink bus, both found by LVS. Guard rings with full-length contact rows collided at their corners (mcon spacing), and the middle nfet row was more than 15 um from a substrate tap (LU.2). In stage1 a ground shield in metal3 ran between the MIM units, where metal3 that is not a plate must stay 1.34 um clear, and the ground tie of the 4 pF capacitor tripped Magic's capm.11 and then KLayout's capm.2b_a before it was moved 2.3 um away. In trim_dac one inverter input per bit was open, because a link stopped at its first gate, and joined dummy plates made metal3 wider than 3 um, which needs 0.4 um of spacing.

## Extracted OTA gain below the schematic's

The extracted ota_fc gives 0.4 to 2.5 dB less open-loop gain than its schematic. Its devices are drawn as unit fingers of other widths than the schematic's instances (the input pair as sixteen 5 um devices, the sinks as 8 um ones), and the kit's models are binned by finger width, so the two netlists use different parameter sets. The extracted netlist is the one that is signed off.

## Dark level from the simulator's gmin

In a normal dark read FD rose 0.33 mV and COL 0.27 mV between SHR and SHS at tt, which put the dark output at -2.5 to -3.8 mV and at +5.5 mV at ff, 85 C and 1.7 V, while FD held steady in the calibration reads. An operating point of the pixel with FD forced to VRST put 0.54 pA into FD through the reset pfet's drain junction. The same current flowed with the junction's area and perimeter set to zero, it scaled as 1 pA per volt of reverse bias (0.51 pA at 1.7 V, 0.57 pA at 1.9 V) and it vanished with the well tied to VRST, so it was ngspice's gmin of 1e-12 S across the junction and not the kit's junction model, which adds 0.01 pA at tt and about 0.05 pA at 85 C. The channel and trim testbenches now set gmin to 1e-15. The dark column drop is then 1 uV and the dark output -0.18 mV at tt and +0.19 mV at ss_cold (channel testbench, signoff sim, schematic with the first stage extracted).

## Reset pfet leakage at 85 C

With gmin lowered, the crossing of ff transistors at 85 C and 1.7 V still gave a normal dark read 7.95 mV above the calibration read at the same code (trim testbench, nominal sample). RSTB's high level is VDD, only 0.3 VDD above VRST, and the lvt reset pfet of L 0.35 um leaked 0.2 pA out of the floating FD through its channel there. At L 0.5 um that crossing gave -0.22 mV, but the CI run at commit 5e9dc1e then missed the project row calibrated_offset at ff_hot with 0.402 mV sigma (limit 0.4): the normal reads there sat 0.8 to 1.26 mV below the calibration reads, and one sample 0.45 mV above, because the pfet's leakage with its gate only 0.43 V above FD varies with its threshold from column to column. L 1 um was tried next and was worse: its larger channel charge lifted FD 340 mV above VRST at release, against 136 mV at L 0.5 um, until the pfet conducted and FD fell 1.2 mV a read at ff_hot (pixel testbench). VRST moved instead from 0.70 to 0.65 VDD with L 0.5 um, which holds the pfet off by 0.35 VDD: the shift at ff_hot is then -1.25 to -1.47 mV, the kit's junction leakage into FD and the calibration reads' VRST drift, the same in every column, and calibrated_offset is 0.19 mV sigma there (trim testbench, signoff sim, 20 samples). COL at full scale at ss_cold falls to 0.37 V and the sink keeps 0.29 V above its Vdsat (channel testbench).

## Noise fixtures against junction leakage

The read-noise testbench set the DC levels of X1, X2, REF1 and REF2 through 1 TOhm resistors. Run on mismatch samples at ff_hot inside the trim testbench, the switches' junction leakage through them pulled REF1 to 70 mV in some samples, and the chain gain fell from 13 to 2.8, which sized the decision noise between 0.71 and 1.18 mV. The fixtures are now 1 GOhm, whose corners lie below 10 kHz where the double sampling passes nothing. The chain gain is then 13.52 to 13.59 over 20 samples at ff_hot, and the read noise at tt moved from 89.3 and 99.2 uV to 88.3 and 96.7 uV at 27 and 85 C, together with the VRST change above.

## Settling judged against an unsettled end

stage1_step took its settled value at the last point of a 2.4 us run, 80 ns after the sample point at 2.32 us, and printed 0.13 mV at ss_cold. In runs to 10 us out1 kept moving long after 2.32 us: it passed its final level near 3.5 us and then fell along a straight line at -30 uV/us at ss_cold and -86 uV/us at tt, 1.7 V and 85 C, the leakage of a held node, which still moved it at 10 us. Against the line that out1 follows once settled, fitted from 5 to 8 us and within 5 uV of every point there, the error was 0.51 mV at ss_cold, 1.45 mV at ss with 1.7 V, 85 C and high passives, and 1.07 mV at tt with 1.7 V and 85 C (signoff sim, first stage extracted). A line through the end of a 5 us run did not fit within 11 uV, because the slow tail had not died out by 3.5 us.

The slow tail came from ota_fc's bias. The folding sinks' gate line IBN carried several pF of sink gate behind the degenerated diode's 80 kOhm or so, a time constant of 0.3 to 0.4 us. While out1 slewed, the folding nodes swung and kicked IBN through the sinks' gate-to-drain capacitance, and IBN stood 3 mV high at 1.2 us. The change of tail current moved TAIL, which the input pair's gate capacitance couples onto the held REF1 (0.52 pF) far more than onto X1. At ss with 1.7 V and 85 C about 1.1 of the 1.45 mV was this component. The sink, tail and cascode gates are now sampled during PHI1 and held through the read, so a kick only shares charge and returns with the node that caused it. The same path had carried the bias cell's noise from IB_OTA1 onto REF1. The input pair's gm also falls by about a quarter from -20 to 85 C in moderate inversion, so the tail rose from 25 to 46 uA with a load of 1.3 pF instead of 0.7 pF, which keeps the time constant and lowers the noise.

An earlier gap between the schematic (0.62 mV at ss, 1.7 V, 85 C) and the extracted layout (1.45 mV) was partly the input pair's finger width: the schematic had 10 um fingers where the layout has 5 um ones, and the kit's models are binned by finger width. The schematic now uses the drawn fingers.

## First cuts of the faster first stage

A 48 uA tail with sinks of W 208 um, L 4 um and 2 uA cascodes gave 59 to 61 degrees of phase margin in the amplify phase and 43 to 45 degrees in the reset phase, and 58.1 degrees in the reset phase at ss with low passives after a first repair, because the folding nodes' and the mirror's poles sat too low. Sinks of L 2 um, 5 uA cascodes and mirror pfets of W 6 um, L 1 um bring the reset phase to 63.7 degrees or more at every corner and crossing. Degeneration under the pfet mirror limited the rising slew and was dropped. An input pair of L 0.5 um lowered ota_fc's noise to 39.5 uV but its open-loop gain at 0.23 VDD to 62.6 to 65.3 dB, and L 0.6 um was kept.

The held gates float in the amplify-phase operating point of ota1_loop, where junction gmin pulled them to 0.03 V and the loop gain fell below one. The loop testbench, like the noise testbench, now sets their DC level through 1 GOhm fixtures.

The degenerated column sink drops about 0.13 V on its 16 kOhm, so the channel testbench's sink_headroom, taken as COL minus Vdsat, read high; it now subtracts the source's level, so it stays the device's Vds minus Vdsat.

## Read noise taken at out1

The noise testbench took .noise at out1 and added a kT/C term for stage 2's hold at PHI4 and one for SHR and SHS. It printed 88.3 and 96.7 uV at 27 and 85 C, while .noise at OUTR with SHR tracking, double-sampled over SHR to SHS and referred by the gain from the follower gate to OUTR (10.98), gave 101.1 and 111.3 uV, because ota_5t (38.5 uV), the buffer (28.6 uV) and the bias lines that feed them all lay behind out1. Stage 2's hold at PHI4 comes before both samples, so its term cancels and is no longer added. The trim testbench's decision noise and the model's read noise take the same figure, so both had been low: 0.97 mV at the output instead of 1.11 mV.

## cal_sar's step tag

cal_sar tagged each step with a one-bit toggle and restarted its vote count at the first STROBE of a new tag. After two CALCLK edges with no STROBE the tag came back to the value of the last counted step, so that old count decided the step: with N = 1 the fourth edge gave 10110 where 10010 is right. The tag now moves on at a CALCLK edge only after a step that counted a vote, so at the start of every step it differs from the count's tag, and a step with no strobe always decides low.

## Band-limiting stage 2

A plain capacitor on out2 band-limits the read, but at PHI4B the precharged plate of C4 joins out2 and lifts it by VRST2 minus VCM2, about 0.22 VDD, which ota_5t could not settle on the larger load before SHR ended: the dark output was 2.4 mV with 3 pF and 16 mV with 5 pF (transient at tt). A 1.05 pF capacitor on out2, driven from VSS to VDD by PHI4B, now brings that charge, 0.211 of the load for the parasitics and ota_5t's gain, so ota_5t settles only the few millivolts left. An lvt input pair in ota_5t with the regular pfet mirror put the mirror node at 0.50 V and pushed one input device toward triode, which left 3.5 mV at SHR at ss_cold; the mirror is now an lvt pfet of L 3 um. An lvt input pair lowered ota_5t's part of the read noise from 12.0 to 9.0 uV, but its lower Vgs lifted the tail to 0.51 V at ff_hot, so the output device left saturation at full scale and full_scale_nonlinearity read 1.18%; the pair is the regular nfet again.

One resistor shared by both hold switches left OUTR 2.5 mV short at 2.0 us while SHR and SHS tracked together, so the held level moved by up to 3.3 mV from read to read and the dark read after full scale was 2.4 mV off. Each switch now has its own 41 kOhm.

The slower hold of stage 2 reaches out1 through C3: with ota_fc's 1.3 pF load the settling error at ss, 1.7 V and 85 C rose from 0.50 to 0.69 mV (schematic), a tail with stage 2's time constant. Since stage 2 now sets the noise band of the read, ota_fc's load went down to 1 pF, which cost 1.6 uV of read noise and brought the error to 0.21 mV on the schematic and 0.38 mV extracted, with the reset-phase margin at 64.9 degrees or more at every corner and crossing.

## ota_fc at 48 um

The first drawing of the held-bias ota_fc in a 48 um column gave 0.94 mV of settling at ss, 1.7 V and 85 C against 0.50 mV on its schematic (both with the 1.3 pF load). Runs with edited copies of the extracted netlist found the cause on OUT: of its 89 fF of extracted wiring, about 55 fF is a capacitance that Magic reports between the two plates of the 25 um MIM capacitor besides the device itself, and a lone generated capacitor of that size shows the same. Coupling onto the held gates and the summing node accounted for only 0.04 mV. The smaller 1 pF load above also took this back. The guard rings' metal1 stopped short of their corners and left an open VDD strap in LVS, tap rows first collided with the ring contacts, bare metal3 landings in via stacks were under minimum area, and the pfet cascode dummies were first standard pfets; each was mended before DRC and LVS passed.

## Folding sinks out of saturation at ff with high passives

The crossings run found stage 1 settling to 0.94 mV at ff, 85 C and 1.9 V with high resistors and capacitors, and 1.06 mV at 1.7 V, where the 1 mV limit is missed (extracted, with the 1.3 pF load and IBIAS at 5 uA). ota_fc's open-loop gain there was 60 and 56 dB. The folding nodes sit at a level that the triode device XNST sets in the cascode bias, and which does not follow the sinks' poly degeneration: with high resistors the degeneration drop rose to 0.15 V and left the sinks 68 mV of Vds at 85 C, so they left saturation. XNST went from L 1.5 to 1.8 um, which lifts the folding nodes by about 13 mV: 0.71 mV at 1.7 V (extracted), with the reset-phase margin 65 degrees at ss_cold. Less degeneration (0.09 V instead of 0.13 V) did better on settling (0.56 mV) and lifted the open-loop gain at 0.23 VDD to 68.5 to 70.5 dB, but cost the reset phase 5.6 degrees at ss_cold (60.8 degrees), and 0.11 V still cost 4.5 degrees, so neither was kept. This crossing is now a corner of the channel's own configuration, with the project row settling_hot_fast. With IBIAS 10% low it still gave 0.996 mV there (`make bias-low`), so ota_fc's load went from 1 to 0.85 pF, which brings the nominal figure to 0.32 mV for 1 uV more read noise, with the reset-phase margin at 64 degrees or more.

## Read noise toward 60 uV

The noise target is 60 uV at 27 C and 70 uV at 85 C at tt. Taken at OUTR, the design began at 101.1 and 111.3 uV. Two attempts on their own did not reach it (noise testbench, signoff sim at tt, schematic). Holding ota_fc's bias gates, raising its tail to 46 uA with a 1.3 pF load and degenerating the column sink gave 76.4 and 84.8 uV: ota_fc 41.4, column sink 19.2 and bias 13.2 uV at 27 C, with the stage-2 and buffer parts unchanged. Band-limiting stage 2 with 5 pF on out2, holding the gates of ota_5t's tail and the buffer's sink and putting 41 kOhm ahead of each hold capacitor gave 72.6 and 80.5 uV, because ota_fc, the column sink, the pixel and the bias cell still passed their noise up to stage 1's own band. Together the two gave 48.2 and 53.7 uV, because stage 2's 1 MHz band now also filters everything in front of it; with ota_fc's load cut to 0.85 pF for settling at 85 C the CI run at 6262ebc gives 50.5 and 56.1 uV.

## Follower gate capacitance with FD floating

With FD floating in the noise testbench, as it does through a read, the read noise rose to 89.95 uV at 27 C and about 100 uV at 85 C at tt, the pixel's part to 71.0 uV and the column sink's to 39.3 uV (signoff sim, schematic). The follower of W 2 um and L 0.5 um had 4.2 fF of Cgs against about 1.6 fF of other capacitance on FD, so FD followed COL by about 0.72 of Cgs's share, and a noise current at COL met only gm(1 - a) + gmb instead of gm + gmb. The follower is now of L 0.15 um, whose Cgs of about 1 fF is half of the rest of FD (a about 0.33), and the testbenches' photodiode junction went from 0.1 to 0.72 fF to keep FD at 2.08 fF. The read noise is then 55.7 and 62.7 uV at 27 and 85 C, with the pixel at 34.5 uV, the column sink at 16.9 uV and ota_fc at 34.1 uV at 27 C, and 77.0 uV per electron. The follower's 1/f part fell from 29.8 to about 11 uV, because FD's smaller total capacitance outweighs the smaller gate.

Other followers were compared with the former sink on copies of the noise testbench's deck, each with its photodiode set for 77 uV per electron: W 1 um at L 0.15 um gave 53.2 uV at 27 C but put COL 47 mV lower at ss_cold, where the sink has the least headroom, and W 1.5 um at L 0.2 um and W 2 um at L 0.25 um gave 56.6 and 61.6 uV. A column sink of W 48 um on about 25 kOhm gave 55.1 and 61.9 uV, but left the sink 92 mV above its Vdsat at full scale at ss_cold (channel testbench), below the 0.1 V it needs. At ss_cold the short follower lifts COL by only 4 mV, against 54 mV at tt. The sink keeps W 48 um, whose Vdsat near 80 mV pays for part of its degeneration, on about 19 kOhm, which leaves 0.143 V at ss_cold.

## Output settling at 85 C

With the former pixel follower (L 0.5 um), a full-scale read left OUTS 1.72 mV from its settled line at the end of SHS at ss, 1.7 V, 85 C with high passives, and 1.93 mV at ff, 1.7 V, 85 C with high passives (output_settle testbench, 14 uA in ota_5t). At 85 C stage 1 settles with a time constant near 0.18 us and stage 2 with one near 0.13 us. When two poles of a cascade lie that close, the second stage's error is several times the first's (out1 stood 0.45 mV from its line at ss). A probe run with ota_fc's load cut to 0.3 pF gave about 0.4 mV, so the slow pole is stage 1's, and no ota_5t can take OUTS much below out1's own error (0.50 mV at ff).

An 18 uA tail with mirror pfets of W 10 um gave 1.06 and 1.28 mV and cost 2.5 uV of read noise at 27 C. A smaller load (XCL of 3 pF) gave 0.97 and 1.18 mV, with the same cost in band and more of ota_5t's own noise. Wider mirror pfets alone (W 16 um) barely moved the error (1.66 mV at ss, 85 C), and with the final pair they are worth 0.03 mV at ff.

A pair of W 12 um and L 1.5 um on 16 uA gave 1.03 mV at ff, 1.7 V, 85 C with high passives, where W 16 um and L 1.5 um give 0.96 mV. A W 12 um pair on 18 uA gave 0.90 mV for another 1.1 uV of read noise and 2 uA, and it was not taken. With the pixel follower of L 0.15 um, whose floating gate follows COL less, the W 16 um pair on 16 uA gives 0.21 mV at ss and 0.38 mV at ff, both at 1.7 V and 85 C, where the former ota_5t still gives 0.75 and 1.05 mV.

A first cut of the testbench made three reads from power-up. The column sink and FD had not left the supply ramp by the third read, whose dark out1 sat 0.67 V above its level, so the testbench now holds the channel in reset until 5 us.
