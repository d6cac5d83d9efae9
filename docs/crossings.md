# Corner crossings

The specification's corners pair the slow process with high R and C and the fast process with low R and C. Its ranges also allow the other pairings, and signoff/crossings.toml holds the four that they allow, all at 3.3 V. It runs the amplifier's two shortest benches, loop and iq, with the rows dc_gain, phase_margin and quiescent_current and their limits, on the schematic. signoff needs a typical corner in every configuration, so tt stands beside the crossings. The file is run outside CI with `signoff run signoff/crossings.toml`.

| Corner | Process | Temperature | R and C |
|---|---|---|---|
| ss_cold_low_rc | ss | -40 C | low |
| ff_hot_high_rc | ff | 125 C | high |
| ss_hot_low_rc | ss | 125 C | low |
| ff_cold_high_rc | ff | -40 C | high |

## Amplifier

The run was made on commit 903e1f0 and ended SIGNOFF OPEN. The three rows are open only because the amplifier has no layout yet, and their schematic items passed at every corner and common-mode point. The amplifier holds no resistor, so the R and C pairing reaches it through the MIM Miller capacitors alone.

| Corner | Least DC gain (dB) | Least phase margin (deg) | Greatest supply current (uA) |
|---|---|---|---|
| tt | 86.2 at 0.3 V | 69.0 at 1.65 V | 277.3 at 1.65 V |
| ss_cold_low_rc | 90.7 at 0.3 V | 65.1 at 1.65 V | 275.0 at 1.65 V |
| ff_hot_high_rc | 72.0 at 0.3 V | 69.7 at 1.65 V | 283.5 at 1.65 V |
| ss_hot_low_rc | 78.7 at 0.3 V | 64.5 at 1.65 V | 278.8 at 1.65 V |
| ff_cold_high_rc | 89.8 at 0.3 V | 71.6 at 1.65 V | 278.9 at 1.65 V |

The least phase margin of the crossings, 64.5 deg at ss_hot_low_rc, lies above the least of the specification's corners, 64.0 deg at ff_hot, where the Miller capacitors are also at their low end. The high capacitors of ff_hot_high_rc add 5.7 deg at ff_hot. No crossing stops the amplifier or misses a row, so none is kept as a corner of the sign-off.

## DAC

dac4 and its stair bench are not built yet, and their crossings stand in signoff/pending.
