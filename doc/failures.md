# Design failures

Each entry is a failure met while the blocks were designed, with its cause and the fix that is now in the design.

## Column line too low at slow and cold

The first pixel follower was a standard-threshold nfet of W 1 um, L 0.5 um. An operating point with FD at 0.70 VDD put COL at 0.37 V at tt and 0.274 V at ss_cold (1.7 V, -20 C), so a full-scale read would leave the column sink about 0.21 V against the 0.2 V it needs. The follower's threshold and its Vgs at 8 uA were the cause. The follower is now an nfet_01v8_lvt of W 2 um, which gives 0.54 V at tt and 0.435 V at ss_cold. The wider gate also lowers its 1/f noise.

## Read noise of the column sink's bias

The first noise run (schematic, tt, 27 C) gave 237 uV at the follower gate against the 200 uV limit. Per-device parts showed 112 uV from the column sink and 121 uV from the bias cell. The sink mirrored its 2 uA reference 1:4, and the 2 pF gate filter put its pole near 3 MHz, inside the band that double sampling over 1.5 us passes, so the reference diode's noise and the bias cell's mirror noise reached COL. The sink's gate is now sampled during PHI1 onto its 2 pF capacitor and held through the read, so that noise is frozen and cancels between SHR and SHS. The same run then gave 183 uV, with the sink at 63 uV and the bias cell at 15 uV.
