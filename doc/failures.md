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
