# Tiles

signoff/tiles.toml signs off sample instances of the primitives, each with its GDS, SPICE and LEF from `make views`. Each cell passes the kit's DRC in KLayout and Magic, LVS by netgen against the committed schematic in cells/, extraction with resistance and capacitance, and the LEF check. The committed views in cells/ and lef/ are held equal to the built ones.

| Cell | Primitive | Parameters |
|---|---|---|
| pair_n | DiffPair | nfet_g5v0d10v5, W 4 um, L 1 um, 4 fingers a side, 2 dummies at each end, one row |
| pair_p | DiffPair | pfet_g5v0d10v5, W 4 um, L 1 um, 4 fingers a side, 2 dummies at each end, two rows |
| mos_n_min | Mos | nfet_g5v0d10v5, W 0.42 um, L 0.5 um, 2 fingers, 1 dummy at each end |
| mos_p_min | Mos | pfet_g5v0d10v5, W 0.42 um, L 0.5 um, 2 fingers, 1 dummy at each end |

The minimum-size devices carry no bench. They hold the tightest pitches of the MOS generator to DRC and LVS.

signoff's DRC leaves out two groups of rules on these cells, and says so in its notes. Density rules run only on cells marked as finished tiles, and antenna rules are not run at all. Neither is checked elsewhere in the project.

## Results

The figures below are from `signoff run signoff/tiles.toml` on a fresh clone of this change, which ended SIGNOFF PASS. The benches and their limits are described in docs/pair-mismatch.md.

| Figure | pair_n | pair_p | mos_n_min | mos_p_min |
|---|---|---|---|---|
| area | 141.97 um2 | 252.39 um2 | 15.94 um2 | 17.93 um2 |
| wiring capacitance | 22.56 fF | 59.83 fF | 2.96 fF | 4.96 fF |
| worst nominal imbalance over tt, ss and ff (limit 0.4 %) | 0.068 % | 0.00004 % | | |
| sigma of offset_mv over 40 samples at tt | 1.38 mV (limit 2.45 mV) | 2.35 mV (limit 3.58 mV) | | |

The nominal imbalance of pair_n comes from the extracted wiring, since its schematic reads below 1e-9 %. The likely cause is that its one row places the A fingers at both ends of the source bus and the B fingers in the middle. This was not traced further. pair_p has an A and a B finger in every column of its two rows and reads almost nothing.
