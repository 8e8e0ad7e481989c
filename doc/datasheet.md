# tetra-readout datasheet

tetra-readout is a self-calibrating column readout channel for low-light image sensors on SKY130. It reads a 3T pixel through a noise-cancelling chain of a first stage with a capacitive gain of 16 and a unity-gain second stage, and holds the reset and signal levels on two sample-and-hold capacitors for the column ADC. A 5-bit capacitor trim DAC at the first stage's summing node, set at power-up by a successive-approximation search, nulls each column's offset.

Every figure below comes from the transistor-level schematic, with junction areas and estimated wire loads, in ngspice. Nothing is drawn or extracted yet, and the real-number model does not exist yet. Noise figures are estimates from .noise with correlated double sampling over 1.5 us and the sampled kT/C terms added, because ngspice has no periodic noise analysis.

## Operating conditions

| parameter | value |
|---|---|
| supply VDD | 1.7 to 1.9 V, 1.8 V typical |
| temperature | -20 to 85 C |
| bias current IBIAS | 5 uA into the IBIAS port |
| read cycle | 5 us (200,000 rows per second) |
| corners judged | tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -20 C, resistors and capacitors high), ff_hot (ff, 1.9 V, 85 C, resistors and capacitors low) |

## Levels

| node | 1.7 V | 1.8 V | 1.9 V |
|---|---|---|---|
| VRST, 0.70 VDD | 1.190 | 1.260 | 1.330 |
| VREF1, 0.25 VDD | 0.425 | 0.450 | 0.475 |
| VCM2, 0.58 VDD | 0.986 | 1.044 | 1.102 |
| VRST2, 0.75 VDD | 1.275 | 1.350 | 1.425 |
| VTL, 0.30 VDD | 0.510 | 0.540 | 0.570 |
| VTH minus VTL, VDD/160 (mV) | 10.6 | 11.3 | 11.9 |

## Figures by corner

<!-- figures -->
<!-- end of figures -->

## Crossings of the ranges

Each block's shortest testbench was also run once outside CI, with `make crossings`, at three corners that combine the specification's ranges differently: ff transistors at 85 C on a 1.7 V supply with low resistors and capacitors, ss transistors at -20 C and 1.7 V with low resistors and capacitors, and ff transistors at 85 C and 1.9 V with high resistors and capacitors. The figures below are from the schematic, from the last such run.

| figure | ff, 85 C, 1.7 V | ss, -20 C, 1.7 V, passives low | ff, 85 C, 1.9 V, passives high |
|---|---|---|---|
| stage1_step gain | 16.047 | 16.050 | 16.063 |
| stage1_step settle_error_mv | 0.022 | 0.008 | 0.058 |
| ota1_loop margin, amplify and reset (deg) | 76.9, 65.7 | 73.7, 63.1 | 71.9, 69.7 |
| ota2_loop margin, hold and reset (deg) | 92.4, 90.5 | 92.6, 88.6 | 90.0, 91.4 |
| trim step and half range, nominal (mV) | 1.455, 22.6 | 1.499, 23.2 | 1.822, 28.2 |
| channel gain | 12.88 | 13.03 | 13.00 |
| channel cal_clocks | 6 | 6 | 6 |
| channel out1_dark_min_v | 0.406 | 0.408 | 0.452 |
| channel fd_drift_mv | 0.039 | 0.031 | 0.049 |
| channel supply_ua | 97.8 | 96.4 | 98.2 |

The first such run found stage 1's reset phase ringing (doc/failures.md), which is now fixed and held by the project row ota1_reset_phase_margin. The trim half range falls below the 24 mV design budget at 1.7 V, because the trim step scales with VDD/160. FD moves by up to 0.1 mV in the read before the first calibration clock at code 0, when all 31 trim units switch; that read's decision is not used, and fd_drift_mv leaves it out. The first two fd_drift_mv figures above were printed while that read was still counted, so they are upper bounds.

## Read noise

The noise testbench drives the follower gate directly, so the photodiode's reset kT/C is excluded. It refers the first stage's output noise to the follower gate by the chain's own mid-band gain (13.4 at tt), weights it by the double-sampling response over SHR to SHS, and adds the held kT/C of stage 2 and of the two sample-and-holds. The column sink's gate is sampled during PHI1 and held through the read, so the noise of its mirror and of the bias cell is frozen and cancels.

## Calibration

The search uses six calibration clocks. A calibration counts only when a read at the final code and a read at its neighbour code give opposite decisions. The trim testbench finds each mismatch sample's comparator trip point, takes the output at codes 15 and 16, and runs the search on those figures with seeded decision noise of 1.5 mV rms, which is the chain's noise budget at the output. The half range is 15.5 code steps and assumes a linear DAC.

In a normal read the pixel's FD floats from 0.50 us. In the whole-channel testbench at tt, FD rises by about 0.3 mV between SHR and SHS of the dark read, which gives about -3 mV of dark output after calibration; calibration runs with RSTB held low and does not see it. Leakage into the floating FD is the likely cause, but it has not been isolated. The figure is systematic and is removed with the dark level.

## Supply current

The supply current is the mean VDD current over one read cycle of the whole-channel testbench, including the pixel follower's 8 uA and the 5 uA IBIAS.
