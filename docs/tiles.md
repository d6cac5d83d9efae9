# Tiles

signoff/tiles.toml signs off sample instances of the primitives, each with its GDS, SPICE and LEF from `make views`. Each cell passes the kit's DRC in KLayout and Magic, LVS by netgen against the committed schematic in cells/, extraction with resistance and capacitance (capacitance alone for cap_1p), and the LEF check. The committed views in cells/ and lef/ are held equal to the built ones.

| Cell | Primitive | Parameters |
|---|---|---|
| pair_n | DiffPair in a p-tap ring on VSS | nfet_g5v0d10v5, W 4 um, L 1 um, 4 fingers a side, 2 dummies at each end, one row |
| pair_p | DiffPair in an n-tap ring on VDD | pfet_g5v0d10v5, W 4 um, L 1 um, 4 fingers a side, 2 dummies at each end, two rows |
| mos_n_min | Mos in a p-tap ring on VSS | nfet_g5v0d10v5, W 0.42 um, L 0.5 um, 2 fingers, 1 dummy at each end |
| mos_p_min | Mos in an n-tap ring on VDD | pfet_g5v0d10v5, W 0.42 um, L 0.5 um, 2 fingers, 1 dummy at each end |
| mos_p_own_well | Mos in an n-tap ring on its source | the pfet of mos_p_min in its own n-well, body and ring on S |
| diff_by_well | BesideWell | an nfet of W 0.42 um, L 0.5 um, 2 fingers, body tap on the left only, beside the n-well of a pfet of the same size |
| tap_by_well | BesideWell | the same pair with the nfet's body taps at both ends |
| mirror_n | CascodeMirror in a p-tap ring on VSS | nfet, unit 4 um by 2 um, cascode 4 um by 1 um, ratios [1, 1, 2] |
| mirror_p | CascodeMirror in an n-tap ring on VDD | pfet, unit 4 um by 2 um, cascode 4 um by 1 um, ratios [1, 2, 2] |
| cap_1p | MimCapacitor | 1 pF as four units of 11.03 um by 11.03 um |
| r2r_units | ResistorArray in a p-tap ring on VSS | res_high_po, 1.41 um by 42 um, R as one unit between the two units of 2R, a dummy at each end |

Every tile with a MOS device sits in a guard ring, and the body port of a ringed device takes the ring's net. cap_1p has no MOS device and no ring, and keeps parasitics = "c" because Magic's resistance extraction can fail on a cell without one. r2r_units has no MOS device either and keeps parasitics = "c", and its ring ties the substrate under the resistors to VSS. The rings and the ring check are described in Guard rings.

The minimum-size devices carry no bench. They hold the tightest pitches of the MOS generator to DRC and LVS.

The two BesideWell tiles place an NMOS device to the left of a PMOS device's n-well at the smallest spacing that the rules allow. The pfet has an n-tap ring on VDD in its well, and a p-tap ring on VSS surrounds both. In diff_by_well the nfet's n+ diffusion faces the well at 430 nm (hvdifftap.24), and in tap_by_well its p-tap faces the well at 430 nm (hvdifftap.20), which also puts the two taps 760 nm apart. Magic asks only 340 nm and 130 nm for these two spacings. With the MV rules set to Magic's values in the table, diff_by_well was drawn at 340 nm, passed signoff's drc and failed `make feol` on hvdifftap.18 and hvdifftap.24. tap_by_well did not move, because the 760 nm between the taps (Magic's diff/tap.20 with diff/tap.17 and .19) gives the same 430 nm. Neither tile has dummies, so the vias at the ends of their buses rely on their own met2 pads for the m2.5 enclosure.

signoff's DRC leaves out two groups of rules on these cells, and says so in its notes. Density rules run only on cells marked as finished tiles, and antenna rules are not run at all. Neither is checked elsewhere in the project. Its decks also leave out implant and thick-oxide enclosures and the MV well spacings without a note. `make feol` checks these on every tile with the kit's sky130A.lydrc deck, front-end rules on, and every tile is clean there.

## Results

The figures below are from `signoff run signoff/tiles.toml` on the change that added mirror_n, mirror_p and cap_1p, which ended SIGNOFF PASS with both ring faults caught. The r2r_units row is from the same command on commit c0e80d3. The benches, their limits and their hand calculations are described in Differential pair benches, Cascoded mirrors, MIM capacitors and Resistor arrays.

| Cell | Area | Wiring capacitance | Bench rows, worst case against the limit |
|---|---|---|---|
| pair_n | 185.10 um2 | 23.64 fF | imbalance 0.0067 % (0.4 %), offset sigma 1.53 mV (2.45 mV) |
| pair_p | 278.11 um2 | 72.76 fF | imbalance 0.00004 % (0.4 %), offset sigma 3.09 mV (3.58 mV) |
| mos_n_min | 34.83 um2 | 3.04 fF | |
| mos_p_min | 38.90 um2 | 8.88 fF | |
| mos_p_own_well | 38.90 um2 | 8.47 fF | |
| diff_by_well | 81.12 um2 | 9.94 fF | |
| tap_by_well | 86.65 um2 | 10.09 fF | |
| mirror_n | 671.49 um2 | 76.10 fF | ratio error 0.094 % (0.2 %), sigma of OUT1 1.81 % (3.23 %), sigma of OUT2 1.89 % (2.79 %) |
| mirror_p | 560.79 um2 | 136.49 fF | ratio error 0.087 % (0.17 %), sigma of OUT1 1.55 % (2.45 %), sigma of OUT2 1.93 % (2.45 %) |
| cap_1p | 560.49 um2 | 60.23 fF | capacitance 0.921 to 1.180 pF (0.85 to 1.25 pF) |
| r2r_units | 567.75 um2 | 6.25 fF | ratio error 0.0 % (0.035 %), ratio sigma 0.423 % (0.49 %) |

The change that added the guard rings moved the sigma of offset_mv from 1.37 mV to 1.53 mV for pair_n and from 2.35 mV to 3.09 mV for pair_p, against printed hand values of 1.75 mV and 2.56 mV. The extracted netlists before and after the rings hold the same devices with the same sizes, numbered in another order, in both pairs. Each mismatch sample therefore puts its draws on other devices, and a sample sigma over 40 samples spreads by about 13 percent. The mirrors and the capacitor left the pair figures unchanged.

## One instance a finger

The SPICE writer writes each MOS device as one instance a finger, named by the device and the finger (XMM0_0 to XMM0_3), each with the finger's W and nf = 1. The kit shifts an instance's threshold at a corner by an amount that depends on its width, so an instance of the whole branch width simulates another corner from the layout, where extraction gives each finger a device of its own. netgen merges the parallel fingers, so LVS and the layouts are unchanged.

Each finger also carries the source and drain diffusion that its row draws, split between fingers as the extraction splits it (Amplifier, Junctions). netgen leaves AD, AS, PD and PS out of its comparison, and `signoff run signoff/tiles.toml` passed on commit 481484f, LVS and every spec row included.

The schematic of mirror_n before and after the change, and its extracted netlist, read these ratio errors on OUT2. The figures come from the mirror_n bench, run by a script outside the repository on the committed schematics of commits 3c8c1bd and be6d7c3 and on the netlist of `signoff extract signoff/tiles.toml mirror_n` at be6d7c3. tests/test_mirror_mismatch.py holds the schematic and the extracted figures of both outputs within 0.1 percentage point at ss_hot and ff_cold.

| Corner | Schematic, one instance a branch | Schematic, one instance a finger | Extracted |
|---|---|---|---|
| tt | 0.044 % | 0.044 % | 0.086 % |
| ss_hot | 0.500 % | 0.062 % | 0.094 % |
| ff_cold | -0.648 % | 0.035 % | 0.088 % |

signoff's benches simulate the extracted netlists, which come from the unchanged layouts, so no sign-off figure moved. `signoff run signoff/tiles.toml` on 3c8c1bd and on be6d7c3 printed the same sigma rows to the last digit.

| Row | Limit | Sigma on 3c8c1bd and on be6d7c3 |
|---|---|---|
| pair_n offset sigma | 2.45 mV | 1.533 mV |
| pair_p offset sigma | 3.58 mV | 3.093 mV |
| mirror_n sigma of OUT1 | 3.23 % | 1.806 % |
| mirror_n sigma of OUT2 | 2.79 % | 1.891 % |
| mirror_p sigma of OUT1 | 2.45 % | 1.549 % |
| mirror_p sigma of OUT2 | 2.45 % | 1.928 % |

None is within 10 percent of its limit. The closest is pair_p, 14 percent under, against a printed hand value of 2.56 mV (Differential pair benches).

## Finger width

The Mos device refuses a finger of 5.7 um or wider, with a message that names licon.12 and asks for more, narrower fingers, so every finger it accepts is 5.695 um or narrower. The kit's sky130A.lydrc writes licon.12 as a width check on any diffusion beside a gate. It flags diffusion that is 5.7 um or more across in both directions, whatever its contacts, while the library contacts each source and drain along its whole width. The deck is the project's front-end check, and a device that the library draws must pass it, so the device keeps to the deck rather than the check to a measurement of its own. The deck passes some wider fingers. With the refusal lifted in a scratch run outside the repository, a Mos of two 10 um fingers at L = 0.5 um was clean, because its diffusion strip is under 5.7 um long. The device refuses it all the same, so that the limit is one number. tests/test_feol.py draws a PMOS pair of 10 fingers a side at W = 5.695 um and L = 3 um, which is clean, and the same pair with its diffusion 5 nm taller, which fails on licon.12.

## Nominal imbalance of pair_n

The schematic of pair_n reads below 1e-9 %, so its nominal imbalance comes from the extracted wiring. The one row AABBBBAA ends on two source columns that each sit between an A finger and a dummy. They carry half the current of the three inner source columns, and both belong to side A. Each source column has about 18 Ohm of its own in its diffusion contacts and mcons, against about 1 Ohm shared through the met2 bus. The sources of side A therefore sit lower than those of side B, and side A draws more current. The position of the S pin plays almost no part. The source resistance seen by each finger differs by only 0.6 Ohm along the bus, and with the opposite sign.

A network solve of the resistors of the extracted netlist at tt, run by a script outside the repository, puts the sources of side A 29.4 uV below those of side B. With gmb/gm of 0.29 from the operating point, this is 37.8 uV at the input, or 0.0545 % with the bench's gm/Id of 14.4, against 0.0544 % printed. Merging the S net of the extracted netlist into one node removes the offset, while merging D1 and D2, the gates or the body leaves it unchanged.

A source column beside one active finger now takes its contacts at twice the pitch, 6 cuts and 5 mcons in place of 11 and 10, so that each finger sees the same contact drop. The two-row pattern of pair_p has no such column and is unchanged.

The figures before are from `signoff run signoff/tiles.toml` on the parent of this change, and those after from the same command on this change.

| Figure | Before | After |
|---|---|---|
| pair_n imbalance at tt | 0.0544 % | 0.0051 % |
| pair_n imbalance at ss_hot | 0.0420 % | 0.0040 % |
| pair_n imbalance at ff_cold | 0.0682 % | 0.0063 % |
| pair_n offset sigma over 40 samples | 1.378 mV | 1.374 mV |

The remaining 0.005 % is there because 11 cuts cannot be halved exactly. Five cuts would overshoot to about -7 uV.
