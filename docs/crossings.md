# Corner crossings

The specification's corners pair the slow process with high R and C and the fast process with low R and C. Its ranges also allow the other pairings, and signoff/crossings.toml holds the four that they allow, all at 3.3 V. It runs the amplifier's two shortest benches, loop and iq, with the rows dc_gain, phase_margin and quiescent_current and their limits, and the startup and ring benches with the project's rows startup_ripple, startup_error and ring_damping, on the schematic. signoff needs a typical corner in every configuration, so tt stands beside the crossings. The file repeats those rows, because including the locked limits would bring their seven corners and every row with them. tests/test_crossings.py holds the min, max, figure, unit and common-mode points of each repeated row to the locked limits, and those of the project's rows to signoff/dac.toml. The file is run outside CI with `signoff run signoff/crossings.toml`.

| Corner | Process | Temperature | R and C |
|---|---|---|---|
| ss_cold_low_rc | ss | -40 C | low |
| ff_hot_high_rc | ff | 125 C | high |
| ss_hot_low_rc | ss | 125 C | low |
| ff_cold_high_rc | ff | -40 C | high |

## Amplifier

The run was made on commit 58b3858, after the repair of R33, and took 49 s on 8 cores. It ended SIGNOFF OPEN. The six rows are open only because the amplifier has no layout yet, and their schematic items passed at every corner and common-mode point. The R and C pairing reaches the amplifier through the MIM Miller capacitors and the damping network's res_high_po unit and MIM capacitor.

| Corner | Least DC gain (dB) | Least phase margin (deg) | Greatest supply current (uA) | Greatest start-up ripple (mV) | Greatest start-up error (mV) | Least ring damping |
|---|---|---|---|---|---|---|
| tt | 87.3 at 0.3 V | 68.6 at 1.65 V | 278.3 at 1.65 V | 0.0040 at 1.3 V | 0.016 at 2.0 V | 0.315 at 2.0 V |
| ss_cold_low_rc | 91.6 at 0.3 V | 64.8 at 1.65 V | 276.4 at 1.65 V | 0.0033 at 2.0 V | 0.009 at 2.0 V | 0.287 at 1.3 V |
| ff_hot_high_rc | 74.7 at 0.3 V | 69.2 at 1.65 V | 283.1 at 1.65 V | 0.0039 at 2.0 V | 0.057 at 2.0 V | 0.341 at 2.0 V |
| ss_hot_low_rc | 80.5 at 0.3 V | 64.1 at 1.65 V | 279.9 at 1.65 V | 0.0039 at 2.0 V | 0.036 at 2.0 V | 0.286 at 1.3 V |
| ff_cold_high_rc | 91.0 at 0.3 V | 71.0 at 1.65 V | 271.0 at 1.65 V | 0.0040 at 2.0 V | 0.013 at 2.0 V | 0.282 at 2.0 V |

The least phase margin of the crossings, 64.1 deg at ss_hot_low_rc, lies above the least of the specification's corners, 63.5 deg at ff_hot, where the Miller capacitors are also at their low end. No crossing starts a limit cycle, and the least ring damping of the crossings, 0.282 at ff_cold_high_rc, is close to the 0.283 of ff_cold. No crossing stops the amplifier or misses a row, so none is kept as a corner of the sign-off.

The run before the repair, on commit 903e1f0, held only the loop and iq rows. Its least phase margin was 64.5 deg at ss_hot_low_rc and its greatest supply current 283.5 uA at ff_hot_high_rc.

## DAC

dac4 and its stair bench are not built yet, and their crossings stand in signoff/pending.
