# tetra-readout

tetra-readout is one column of a low-light CMOS image sensor readout on SKY130 at 1.8 V (1.7 to 1.9 V, -20 to 85 C). A 3T pixel source follower drives the column line into a first switched-capacitor stage of gain 16. A unity-gain second stage holds the first stage's output just after its reset, and reset and signal sample-and-holds behind a source-follower buffer take the difference, so the noise of everything behind the first stage is divided by the first stage's gain. A preamplified latch comparator compares the two held samples. At power-up, with the pixel held in reset, a successive-approximation search written in SystemVerilog sets a 5-bit capacitor trim DAC on the first stage's summing node, so that each column nulls its own offset. Its main figure is the read noise referred to the pixel's source-follower gate.

The technique follows "A Low-Noise Signal Readout Circuit Using Double-Stage Noise Cancelling Architecture for CMOS Image Sensors", Sections II and III.

```
photodiode (testbench)
    |
  pixel --COL--+-- C1 = 16 Cu --+-- X1 ------+--[ota_fc]-- OUT1 -- C3 --+-- X2 --[ota_5t]-- OUT2 --[buffer]--+-- SHR --> OUTR
    |          |                |  C2 = Cu   |    ^ VREF1 (held)         |  C4 = C3, precharged   |          +-- SHS --> OUTS
  column_source                 |  S1 (PHI1) |                           |  S4 (PHI4, PHI4B)      |                   |
                           trim_dac <-- CODE[4:0] <-- cal_sar (SystemVerilog, d_cosim) <-- CMP <-- comparator <-- OUTR, OUTS
bias: IBIAS (testbench) --> bias --> every block, VRST VREF1 VCM2 VRST2 VTL VTH
```

## Results

<!-- results -->
<!-- end of results -->

## Blocks

| block | file | function |
|---|---|---|
| pixel | cells/pixel.sp | 3T pixel, pfet_01v8_lvt reset to VRST on RSTB (active low), nfet_01v8_lvt follower |
| column_source | cells/column_source.sp | 8 uA column sink, L 4 um, gate sampled in PHI1 and held through the read |
| ota_fc | cells/ota_fc.sp | folded-cascode OTA with a pfet_01v8_lvt input pair |
| stage1 | cells/stage1.sp | C1 = 16 Cu, C2 = Cu, reset switch S1 with its dummy, VREF1 sample and hold |
| trim_dac | cells/trim_dac.sp | 1, 2, 4, 8, 16 Ct on X1, plates stepped between VTL and VTH at TRIM |
| ota_5t | cells/ota_5t.sp | five-transistor OTA of the second stage |
| stage2 | cells/stage2.sp | C3 = C4, S4 and the precharge and hold switches (LVT transmission gates) |
| buffer | cells/buffer.sp | native source follower with an nfet sink |
| sample_hold | cells/sample_hold.sp | SHR and SHS LVT transmission gates onto 0.5 pF MIM capacitors |
| comparator | cells/comparator.sp | preamplifier, regenerative latch on LATCH, SR output CMP |
| bias | cells/bias.sp | mirrors from IBIAS and a VDD-ratiometric poly divider for the references |
| channel | cells/channel.sp | the column: every block but the pixel |
| cal_sar | rtl/cal_sar.sv | successive-approximation search over CODE[4:0], DONE at the sixth clock |

## Ports of the channel

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| IBIAS | input | 5 uA reference current |
| COL | inout | column line from the pixel array |
| VRST | output | pixel reset level, 0.70 VDD |
| PHI1, PHI2, PHI4, PHI4B, SHR, SHS, TRIM, LATCH | input | phases, active high |
| CODE0 to CODE4 | input | trim code from cal_sar |
| CMP | output | comparator decision, high when OUTR minus OUTS plus the comparator's own offset is positive |
| OUTR, OUTS | output | held reset and signal levels, to the column ADC |

The channel output is OUTR minus OUTS. It is zero with no light and rises with signal.

## Timing

A read cycle is 5 us. All phases have 2 ns edges in the testbenches.

| time (us) | edge |
|---|---|
| 0.00 | RSTB falls, PHI1 and PHI4 rise, PHI2, PHI4B and TRIM are low |
| 0.50 | RSTB rises (held low through calibration) |
| 1.10, 1.12 | PHI1 falls, PHI2 rises |
| 1.50, 1.52 | PHI4 falls, PHI4B rises |
| 1.60 to 2.00 | SHR high |
| 2.10 | TRIM rises, photodiode charge arrives |
| 2.90 to 3.50 | SHS high |
| 3.60 | LATCH rises, CMP valid by 3.80 |
| 4.00 | CALCLK rises, cal_sar takes CMP |

RSTB rises at 0.50 us, 0.60 us before PHI1 falls, so that the reset feedthrough on FD has settled through C1 before stage 1 is released.

## Calibration

CAL_START is raised with RSTB held low, so FD is tied to VRST. The first calibration clock loads code 10000, and each following clock keeps the trial bit when CMP is high, because a higher code lowers OUTR minus OUTS. DONE rises at the sixth clock. The trim charge is (2 CODE - 31) Ct dV with dV = VDD/160. A calibration counts only when, after DONE, a read at the final code and a read at its neighbour give opposite decisions. The testbench wrapper benches/cal_check.sv makes those two reads.

The search nulls the comparator-referred offset. The analog residual of OUTR minus OUTS, which is what the column ADC sees, is held by its own row (analog_residual) to 5 mV sigma at every corner.

## Use

The project needs these tools on the path: `signoff` (the project's sign-off command), ngspice 45 with d_cosim and the ivlng library, Icarus Verilog 13 (`iverilog`, `vvp`), tclsh 8.6 and make. The kit is SKY130 under `PDK_ROOT`.

| command | what it does |
|---|---|
| `make channel` | builds the logic and runs the whole channel at the typical corner, printing its figures |
| `make check` | what CI runs: the Tcl tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make test` | the Tcl tests of the measurements alone |

Only a last line of SIGNOFF PASS from `signoff run` is a sign-off. SIGNOFF OPEN means that every failing item is on the list in signoff/pending, which CI prints. The rows, their limits and the corners are in signoff/channel.limits.toml, and signoff/channel.toml adds the testbenches, the planted faults and the project's own rows.

## Documents

| document | content |
|---|---|
| doc/datasheet.md | figures by corner, with the run that made each |
| doc/design_review.rst | findings of the design review, their fixes and the runs that cover them |
| doc/failures.md | design failures met on the way, with cause and fix |
