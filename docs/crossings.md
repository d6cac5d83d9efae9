# Corner crossings

The specification's corners pair the slow process with high R and C and the fast process with low R and C. Its ranges also allow the other pairings, and signoff/crossings.toml holds the four that they allow, all at 3.3 V. It runs the amplifier's two shortest benches, loop and iq, with the rows dc_gain, phase_margin and quiescent_current and their limits, the startup and ring benches with the project's rows startup_ripple, startup_error and ring_damping, and dac4's stair bench with the rows inl and dnl, on the schematic. signoff needs a typical corner in every configuration, so tt stands beside the crossings. The file repeats those rows, because including the locked limits would bring their seven corners and every row with them. tests/test_crossings.py holds the min, max, figure, unit and common-mode points of each repeated row to the locked limits, and those of the project's rows to signoff/dac.toml. The file is run outside CI with `signoff run signoff/crossings.toml`.

| Corner | Process | Temperature | R and C |
|---|---|---|---|
| ss_cold_low_rc | ss | -40 C | low |
| ff_hot_high_rc | ff | 125 C | high |
| ss_hot_low_rc | ss | 125 C | low |
| ff_cold_high_rc | ff | -40 C | high |

## Amplifier

The run was made on commit db910f3, with the ring and start-up rows at 2.5 V as well (R46), and took 74 s on 4 cores. It ended SIGNOFF OPEN. The six rows are open only because the amplifier has no layout yet, and their schematic items passed at every corner and common-mode point. The R and C pairing reaches the amplifier through the MIM Miller capacitors and the damping network's res_high_po unit and MIM capacitor.

| Corner | Least DC gain (dB) | Least phase margin (deg) | Greatest supply current (uA) | Greatest start-up ripple (mV) | Greatest start-up error (mV) | Least ring damping |
|---|---|---|---|---|---|---|
| tt | 87.3 at 0.3 V | 68.6 at 1.65 V | 278.3 at 1.65 V | 0.0040 at 1.3 V | 0.026 at 2.5 V | 0.222 at 2.5 V |
| ss_cold_low_rc | 91.6 at 0.3 V | 64.8 at 1.65 V | 276.4 at 1.65 V | 0.0033 at 2.0 V | 0.017 at 2.5 V | 0.218 at 2.5 V |
| ff_hot_high_rc | 74.7 at 0.3 V | 69.2 at 1.65 V | 283.1 at 1.65 V | 0.0087 at 2.5 V | 0.069 at 2.5 V | 0.242 at 2.5 V |
| ss_hot_low_rc | 80.5 at 0.3 V | 64.1 at 1.65 V | 279.9 at 1.65 V | 0.0039 at 2.0 V | 0.041 at 2.5 V | 0.222 at 2.5 V |
| ff_cold_high_rc | 91.0 at 0.3 V | 71.0 at 1.65 V | 271.0 at 1.65 V | 0.0040 at 2.0 V | 0.024 at 2.5 V | 0.218 at 2.5 V |

The least phase margin of the crossings, 64.1 deg at ss_hot_low_rc, lies above the least of the specification's corners, 63.5 deg at ff_hot, where the Miller capacitors are also at their low end. No crossing starts a limit cycle. At every crossing the ring is least damped at 2.5 V, where the PMOS pair turns off, and the least, 0.218 at ff_cold_high_rc, is close to the 0.216 of ff_cold at 2.5 V (Amplifier, Inner loop and start-up). No crossing stops the amplifier or misses a row, so none is kept as a corner of the sign-off.

The run on commit 58b3858, before the 2.5 V points, read the same gain, phase margin and supply current, and its least ring damping was 0.282 at ff_cold_high_rc and 2.0 V. The run before the repair of R33, on commit 903e1f0, held only the loop and iq rows. Its least phase margin was 64.5 deg at ss_hot_low_rc and its greatest supply current 283.5 uA at ff_hot_high_rc.

## DAC

The stair bench of dac4 ran at the crossings on commit e05c29c, in the same `signoff run signoff/crossings.toml` as the amplifier's benches, which took 37 s on 8 cores and ended SIGNOFF OPEN. inl and dnl are open only because dac4 has no layout yet, and their schematic items passed at every corner.

| Corner | INL (LSB) | DNL (LSB) |
|---|---|---|
| tt | 0.121 | 0.114 |
| ss_cold_low_rc | 0.100 | 0.093 |
| ff_hot_high_rc | 0.157 | 0.150 |
| ss_hot_low_rc | 0.174 | 0.162 |
| ff_cold_high_rc | 0.092 | 0.088 |

INL is the same at each crossing as at the specification's corner of the same process and temperature, because it is set by the follower's output at code 0, where it sinks 165 uA (DAC, Results on the schematic). The R and C pairing moves only the ladder's part of DNL, by 0.003 LSB at most. No crossing misses a row, so none is kept as a corner of the sign-off.
