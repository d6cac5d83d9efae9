# Known misses

This page lists the failing test cases kept in the project and the mutants that no test or sign-off check catches.

## Open entries

The case is a strict expected failure, so it does not fail CI while it fails, and a pass fails the test run until the mark is removed.

| Case | What fails | Reason |
|---|---|---|
| tests/test_opamp_hand.py, `test_gain_at_each_point[3.0]` | the sizing's DC gain at tt and 3.0 V, 82.6 dB, is 7.6 dB under the schematic's 90.2 dB on commit 58b3858, outside the 3 dB window | The tables hold drain voltages of 0.25 and 0.5 V and none between, where M5 and M6 sit, and MOP leaves saturation with OUT at 3.0 V (Amplifier, Hand analysis against simulation, R26). |
| tests/test_opamp_hand.py, `test_least_gain` | the sizing's least DC gain at tt, 82.6 dB at 3.0 V, is 4.7 dB under the schematic's least, 87.3 dB at 0.3 V, on commit 58b3858 | The same low hand gain at 3.0 V. With 30 uA top sources the hand model's least point was 0.3 V and agreed within 1.7 dB. With 35 uA, since the damping repair of R33, its 3.0 V point is the lower one. The model's 0.3 V point agrees within 0.3 dB. |
| tests/test_ring.py, `test_overdamped_response_prints_the_bound` | an output that recovers from the pulse without overshoot fails the run with too few extremes, where the bench is to print the bound of 0.591 | spicetiles.measure.ring takes the ring's period from the spacing of OUT's extremes before it removes the recovery, and a response with fewer than two has no period. The fail is on the safe side, a damped design read as failing, and no run of the amplifier has met it. On commit 7bb84e3 the most damped point, ss_cold at 0.3 V, had one maximum above 1 % of the first and printed the bound. |

The schematic ratio error of mirror_n at the corners, the failing case kept before this one, passes since the SPICE writer writes one instance a finger (Tiles, One instance a finger).

## Mutation draw of the first build

24 mutants of the first build were drawn with seed 20261221. Each changed one line in its own copy of the project, the committed views were rebuilt from it, and the unit tests and `signoff run signoff/tiles.toml` were run. 15 were caught then. The nine survivors are listed below with what became of each. Each catch was shown by applying the mutant alone to a copy of this change and running the named test, which failed, and the clean copy, which passed.

| Mutant | Outcome | Evidence |
|---|---|---|
| rules.toml, difftap.1_c (tap width) 150 to 120 nm | caught | tests/test_rules_kit.py, `difftap.1_c:klayout` and `difftap.1_c:magic:diff/tap.1`, which hold the table to 150 nm in sky130A_mr.drc and in Magic's tech file |
| rules.toml, diff/tap.9 340 to 270 nm | caught | tests/test_rules_kit.py, `diff/tap.9:magic` (340 nm in Magic's tech file). The generator now spaces MV n+ diffusion from an n-well by hvdifftap.24, 430 nm, so this rule no longer sets any drawn distance. |
| rules.toml, licon.7 120 to 95 nm | caught | tests/test_rules_kit.py, `licon.7:magic` (120 nm in Magic's tech file) |
| rules.toml, ct.1_b (mcon length) 170 to 135 nm | caught | tests/test_rules_kit.py, `ct.1_b:klayout` (170 nm in sky130A_mr.drc) |
| rules.toml, m3.1 (met3 width) 300 to 240 nm | caught | tests/test_rules_kit.py, `m3.1:klayout` and `m3.1:magic:met3.1` (300 nm in both decks) |
| contacts.py, via1(), met2 pad's left edge at `cx + half - end` | caught | tests/test_drawn.py, `test_via1_alone_is_enclosed_on_both_metals` and `test_via1_at_the_row_ends_is_enclosed`. The tiles diff_by_well and tap_by_well have no dummies, so their end vias sit 70 nm from the bus ends, and signoff's drc now fails them on m2.5 and Magic's met2.5 under this mutant. |
| mos.py, Row.bus_y(), `first = landing - m1.2` | equivalent | Every bus, strap and tap top moves 280 nm towards the row, so the tiles get smaller (mos_n_min from 15.94 to 14.44 um2). The closest met1 approach, a drain landing beside a gate pad, is 145 nm against the 140 nm of m1.2, the same as where gate risers already pass drain landings in the unchanged layout. signoff's drc and lvs pass on the tiles and on 14 more Mos and DiffPair sizes. The generator keeps the larger clearance. |
| mos.py, tie_body(), `row.width // 3` in place of `// 2` | equivalent | Only the dummies' body bars reach this test. The left bar always starts below a third of the row width (closest case 506 nm below, at L = 0.5 um with three gates) and the right bar always past half, so both thresholds pick the same tap. 955,248 parameter sets (L from 0.5 to 100 um in 5 nm steps, 1 to 8 fingers, 1 to 3 dummies) gave no differing decision, and the tile GDS files were byte-identical. A Mos with taps at one end only has no dummies, so the option added since does not reach this test either. |
| diffpair.py, _join(), met3 strap's lower end `min(ys) - width // 3` | equivalent | The strap's end moves up 55 nm, inside the 330 nm met3 landing of the via2 at the lowest bus, so the merged met3 is unchanged. A klayout Region XOR of every layer of the tiles and of 14 more sizes showed no difference. |

## Mutation draws of the guard ring, mirror and capacitor work

Two more draws were made after the guard rings, mirrors and capacitor were added. Each mutant changed one line in its own copy, the committed views were rebuilt from it, and the unit tests, the ring check, `make feol`'s check and `signoff run signoff/tiles.toml` were run. The second draw, 24 mutants with seed 20261222, left three survivors. The third, 40 mutants with seed 20261223, left eleven, one of them the strap end already shown equivalent in the first draw.

Each catch below was shown by applying the mutant alone to a copy of the project and running the named test, which failed, and the clean copy, which passed. Each Region XOR compared every layer of 64 cells written from a clean copy and from the mutant copy. The cells are the ten tiles, 14 more DiffPair sizes (n and p, one and two rows, 2 to 8 fingers, 0 to 3 dummies, W from 0.42 to 5.5 um, L from 0.5 to 10 um) and 13 more CascodeMirror sizes (n and p, ratios from (1, 1) to (1, 2, 3, 4), 0 to 3 dummies), each drawn bare and inside its guard ring. The XOR runs used scripts outside the repository, and neither DRC nor LVS was run on the mutant copies of the equivalent mutants.

Survivors of the second draw.

| Mutant | Outcome | Evidence |
|---|---|---|
| mos.py, dummy_devices(), `if count >= 1:` in place of `if count > 1:` | caught | tests/test_mos.py, `test_dummy_devices_match_the_drawn_dummy_gates`, which holds the MDL and MDR devices of n and p Mos cells with one and two fingers and one to three dummies an end to the dummy gates extracted from the cell's GDS, by gate net, diffusion nets and summed fingers. With one dummy an end the mutant lists a second dummy of zero fingers, which Mos.device refuses (`MosError: device MDL1: fingers = 0`), so the cell is not built. The four one-dummy cases fail. Six earlier cases of tests/test_guardring.py, which build Mos cells with one dummy an end, fail as well. |
| rules.toml, sky130_fd_pr__pfet_g5v0d10v5:wmax 100000 to 80000 nm | caught | tests/test_rules_kit.py, `test_device_range_matches_the_model_bins[sky130_fd_pr__pfet_g5v0d10v5:wmax]`. The test holds all eight bin rules of the two devices to the least lmin and wmin and the greatest lmax and wmax of the 88 bins in each of the tt, ff, ss, sf and fs .pm3.spice files in libs.ref/sky130_fd_pr/spice, where the greatest wmax is 100 um, and to the bins of the combined library's models_fet.spice. The table holds the range that both cover. The combined bins end at L = 20.2 um, against 100 um in the corner files, and ngspice finds no model for an nfet or pfet at L = 20.25 um, so lmax of both devices came down from 100 um to 20.2 um. |
| diffpair.py, row_nets(), `len(pattern) >= 1` in place of `> 1` | equivalent | The two conditions differ only for a pattern of one letter. row_nets() is called only from DiffPair._rows() and DiffPair.cell(), with the rows of patterns(), which hold 2 × fingers / rows letters. A sweep of 8,120 parameter sets (n and p, 0 to 3 rows, −2 to 200 fingers, 0 to 4 dummies) accepted 2,000 pairs, whose shortest row has two letters (two fingers in two rows). The Region XOR showed no difference and the 64 GDS files were byte-identical. |

Survivors of the third draw.

| Mutant | Outcome | Evidence |
|---|---|---|
| mos.py, dummy_devices(), `count + 1` in place of `count - 1` | caught | tests/test_mos.py, `test_dummy_devices_match_the_drawn_dummy_gates`. With two or three dummies an end the outer dummy device carries two fingers more than the drawn gates tied to the body on both sides, and the eight such cases fail. |
| mos.py, dummy_devices(), `if count >= 1:` in place of `if count > 1:` | caught | The same mutant as in the second draw, caught by the same case. |
| diffpair.py, _join(), met3 strap's lower end `min(ys) - width // 3` | equivalent | The same mutant as in the first draw, shown equivalent there. |
| rings.py, project(), `box.right >= hole.right` in place of `>` | caught | tests/test_rings.py, `test_contact_ending_on_the_hole_edge_covers_only_its_own_side[right-on-1165]`. A licon in the bottom band that ends on the hole's right edge leaves a licon gap of 1165 nm round the corner. The mutant also projects it onto the right side and measures 830 nm. |
| rings.py, project(), `box.top >= hole.top` in place of `>` | caught | tests/test_rings.py, `test_contact_ending_on_the_hole_edge_covers_only_its_own_side[top-on-1165]`. A licon in the right band that ends on the hole's top edge leaves a licon gap of 1165 nm. The mutant measures 830 nm. |
| mirror.py, join(), met3 strap's lower end `min(ys) - width // 3` | equivalent | The strap's end moves up 55 nm, to 110 nm below the lowest via2. The via2's met3 landing reaches 165 nm below it across the strap's full width, so the merged met3 is unchanged. The Region XOR showed no difference in mirror_n, mirror_p and the 13 more CascodeMirror sizes, bare and guarded, nor in the other cells. |
| diffpair.py, _rows(), `tap.width() - r["diff/tap.15b"]` | equivalent | The rows start at 40 nm in place of 780 nm. The taps are placed from the rows' start and the met3 joins from the taps, and cell() moves the lower left corner to the origin, so every shape lands where it did. The 64 GDS files were byte-identical, and centroid_error() gave the same value for 192 pairs (n and p, one and two rows, 2 to 8 fingers, 0 to 3 dummies, three sizes). |
| diffpair.py, _rows(), `len(rows) <= self.rows` in place of `<` | equivalent | The extra pass after the last row only computes a y that no row reads, since the loop ends there, and bus_y() changes nothing. The 64 GDS files were byte-identical, and centroid_error() gave the same value for the 192 pairs. |
| diffpair.py, _rows(), `last = len(TOP) + 1` | caught | tests/test_diffpair.py, `test_second_row_continues_the_bus_pitch_of_the_first`, which holds the facing buses of the two rows to the 460 nm pitch of the buses in one stack. The mutant sets the second row 2300 nm below the first. |
| diffpair.py, _join(), via2 reach `r["via2.1a_a"] // 2 - r["via2.5"]` | equivalent | The met2 from each bus then ends 15 nm past the via2's centre in place of 185 nm. The via2's own met2 landing spans 185 nm either side of the centre at the bus's full 280 nm height, so the merged met2 is unchanged. The Region XOR showed no difference in pair_p and the eight more two-row pairs, bare and guarded, nor in the other cells. |
| guardring.py, tie(), right-hand met2 join to `cx - reach` | caught | tests/test_guardring.py, `test_met2_tie_keeps_the_pin_width_to_m2_5_past_its_via`, which holds each met2 tie at the pin's width from the pin to m2.5 past the far side of its via1. Under the mutant the right-hand tie stops 160 nm short of the via's centre, and only the via's 260 nm landing continues under the 280 nm pin. The cases mos_p_own_well, mirror_n and mirror_p fail. The Region XOR found the two 10 by 320 nm slivers of each right-hand tie missing in 16 cells. |

## Mutation draw of the sizing and amplifier schematic work

The review of the sizing, the amplifier's schematic and the one-instance-a-finger work drew 16 mutants with seed 20261225. Each changed one line in its own copy, the views were rebuilt from it, and the unit tests, the ring check, `make feol`'s check and `signoff run` on tiles and on dac were run. 15 were caught. The catch of the survivor below was shown on commit 481484f by applying the mutant and running the named test, which failed, and running it again without the mutant, which passed.

| Mutant | Outcome | Evidence |
|---|---|---|
| blocks/opamp.py, summing(), unit count `math.ceil(... / (2 * FINGER_MAX) + 1e-9)` in place of `- 1e-9` | caught | tests/test_opamp_block.py, `test_summing_units_grow_only_past_a_whole_multiple_of_two_fingers[20.0-2]`. With M9 and M10 20 um wide, exactly two units of two 5 um fingers, the mutant draws three units. The cases at 19.96 um (two units) and 20.04 um (three units) hold either side of the boundary. |

## Mutation draw of the settling, junction and large-signal work

The fifth draw left one survivor. Its catch was shown on commit 6414905 by applying the mutant to spicetiles/devices/contacts.py and running the named test, which failed, and running it again without the mutant, which passed.

| Mutant | Outcome | Evidence |
|---|---|---|
| contacts.py, via2(), met3 pad's left edge at `cx + half - m3` | caught | tests/test_drawn.py, `test_via2_alone_is_enclosed_on_both_metals`, which draws one via2 alone and holds its met3 pad to m3.4 on every side. In the cells of today the mutant is equivalent, because every via2 lands on a met3 strap of the via's width plus m3.4 each side, centred on the via. A klayout Region XOR of the merged met3 of the ten tiles written from a clean copy and from the mutant copy found no difference in pair_p, mirror_n and mirror_p, the tiles with via2, nor in the others. The amplifier has no layout yet. A via2 of the router's via stacks, with no strap, would lose its met3 enclosure on the left. |

## Sixth mutation draw

The sixth draw took 12 mutants with seed 20261227. Each changed one line in its own copy, the views were rebuilt from it, and the unit tests, the ring check, `make feol`'s check and `signoff run` of signoff/tiles.toml and signoff/dac.toml were run on it. 11 were caught. The catch of the survivor below was shown on commit 80abbd1 by applying the mutant to spicetiles/sizing/tables.py and running the two named tests, where both cases of the first failed, and running them again without the mutant, when all four cases passed.

| Mutant | Outcome | Evidence |
|---|---|---|
| tables.py, efficiency(), `falling[-1] < gm_id` in place of `falling[-1] <= gm_id` | caught | tests/test_sizing_tables.py, `test_efficiency_at_the_least_tabulated_gm_id_is_the_last_row`, which asks an nfet at tt and a pfet at ss_hot for the gm/Id of the last row of their curve, at 3.3 V on the gate, and holds the point to that row. The mutant refuses both. `test_efficiency_just_under_the_least_tabulated_gm_id_is_refused` holds the refusal one float step under that gm/Id and passes with and without the mutant. |
