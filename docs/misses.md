# Known misses

This page lists the failing test cases kept in the project and the mutants that no test or sign-off check catches. It is empty of open entries when every mutant has been caught or shown equivalent.

## Open entries

None. The schematic ratio error of mirror_n at the corners, the one failing case kept before, passes since the SPICE writer writes one instance a finger (Tiles, One instance a finger).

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
