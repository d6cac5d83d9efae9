# Resistor arrays

ResistorArray draws a row of equal sky130_fd_pr__res_high_po units and joins them into named resistors. The ladder takes R as one unit and 2R as two units in series from one array, so every value carries the same head resistance per unit and the ratios hold at every corner. Each unit stands upright, a poly strip with its body under poly.res and a contact head at each end, and the units sit side by side with dummy units at both ends of the row.

| Parameter | Meaning |
|---|---|
| w | unit width in um, one of the kit's 0.35, 0.69, 1.41, 2.85 and 5.73 |
| l | body length in um, the length of poly.res, which the kit's model and Magic's extraction take as L |
| count | number of units, dummies left out |
| joins | the resistors, each a Join of a name, its unit numbers, series or parallel, and the nets of its two ends |
| order | the unit numbers from left to right, 0 to count - 1 by default |
| dummies | dummy units at each end, 1 by default |
| dummy_net | the net of both heads of every dummy, VSS by default |

A Join's ends default to NAME_A and NAME_B. Units in series are joined in the order listed, the first unit's top head on a and the last unit's free head on b, and the joins between them are nets NAME_1, NAME_2 and so on. Units in parallel share both ends. Two resistors may share an end net, as the arms and legs of a ladder do.

| Port | Description |
|---|---|
| each end net of the joins | a met2 track above or below the row |
| dummy_net | a met2 track below the row |
| B | the substrate under every unit, with no pin of its own; a guard ring or the block's p-tap gives it one |

The SPICE view has one instance a unit, dummies included, of the kit's subcircuit for the width, such as sky130_fd_pr__res_high_po_1p41, with L of the body and no W, since the subcircuit sets its own width. The instance of a unit in a join is named by the resistor and its place in the chain, XR2_0 and XR2_1, and the dummies are XDUMMY0 onwards.

Construction refuses a width that is not one of the kit's, a body under 0.51 um (Magic asks 0.35 um of the body it measures, 80 nm inside each end of poly.res, which is 10 nm more than the 0.5 um of the kit's Magic generator), an off-grid or non-numeric w or l, a kit other than sky130, a unit count under one, a negative dummy count, a resistor with no units, a unit named twice in one resistor or in two, a unit number outside the array, a unit in no resistor, two resistors of one name, a resistor with both ends on one net, an order that does not give each unit once, and a net that is the body B or a join inside a series resistor.

## Layout

| Feature | Value | Rule |
|---|---|---|
| unit pitch | w + 0.48 um | poly.9, poly resistor to poly |
| head, poly past poly.res at each end | 2.08 um | licon.1c + li.5, which Magic asks as 2.16 um from 80 nm inside poly.res |
| licon slots | 0.19 by 2.0 um, from the edge of poly.res, 0.51 um apart, two across a 1.41 um unit | licon.1b, licon.1c, licon.2c |
| rpm, psdm and npc over the row | 0.2, 0.11 and 0.095 um past the poly | rpm.3, rpm.4, rpm.5 |

Each head carries li over its slots, an mcon grid and a met1 pad. Each pad reaches the track of its net by a met1 stub and a via, with one met2 track a net on each side of the row. A net with heads on both sides, such as a ladder node between an arm and a leg, is joined by a met1 strap beyond the right-hand end of the row. A dummy's top pad is strapped over its own body to its bottom pad, so only the bottom heads of the dummies are routed.

r2r_units has no net on both sides of the row. In a scratch configuration that is not committed and that CI does not run, three further arrays in p-tap rings passed signoff's drc and lvs and make feol on the code of commit c0e80d3: the 4-bit ladder's array of 1.41 um by 42 um units, a 6-bit one of 10 um units, and four 0.35 um by 0.51 um units, two in parallel and two in series on a shared net, with two dummies at each end.

spicetiles/blocks/ladder.py gives the ladder's resistors and their order. For 4 bits the row is, from the left, a dummy, A1, LT, L0, L1, L2, L3, A2, L3, L2, L1, L0, LT, A0 and a dummy, where Lk is the 2R leg of bit k, LT the terminating 2R and Ak the arm from node k to node k + 1. A2, the arm into OUT, sits at the centre, and each leg's two units are mirrored about it, the MSB leg innermost, so a linear gradient along the row leaves every leg's value unchanged.

## Sample tile and bench

r2r_units is the centre of the ladder's row, the 2R in two units with the R between them and a dummy at each end, in a p-tap ring on VSS. The unit is taken from size_ladder, 1.41 um by 42 um. The cell is 11.38 um by 49.89 um and keeps parasitics = "c" in signoff/tiles.toml, as a cell without a MOS device does.

benches/r2r_units.sp puts 1 V across R and across 2R, each with its far end and the substrate at 0 V, and prints r_kohm and r2_kohm from the drive currents, ratio_error_pct, which is 100 (2R / 2 R - 1), and error_pct, its magnitude.

## Hand calculation and limits

The kit's model at tt gives a unit of width w and length l, both in um, a body of 325 (l + 0.247) / (w - 0.001) Ohm with a temperature coefficient of 0.514e-3 /K from 30 C, and one head of 345.83 / (w + 0.155) Ohm. Its mismatch draws the body with a relative sigma of 2.06 % um / sqrt(w l) and the head with 6.3 % um^0.5 / sqrt(w). The plan's 3.55 % um is the kit's older body coefficient, which its model file still names in a comment.

| Quantity | 1.41 um by 42 um at tt |
|---|---|
| body | 9,729.7 Ohm |
| head | 221.0 Ohm |
| unit | 9,950.7 Ohm, as in the sizing's table |
| sigma of the body alone | 0.268 % |
| sigma of the head alone | 5.31 % of the head, 0.118 % of the unit |
| sigma of one unit | 0.287 % |
| sigma of the ratio error, sqrt(1/4 + 1/4 + 1) units | 0.352 % |

2R over R is (a + b) / 2c for three units, so its error has sqrt(1.5) times the sigma of one unit. Every unit is the same at a corner and the model is linear, so the nominal ratio error is zero. As for the mirrors, the nominal limit is one tenth of the hand sigma and the sigma limit 1.4 times it.

| Row | Conditions | Limit |
|---|---|---|
| r2r_units_ratio_error | error_pct without mismatch at tt, ss_hot and ff_cold | at most 0.035 % |
| r2r_units_ratio_sigma | ratio_error_pct over 40 samples at tt, statistic "sigma" | at most 0.49 % |

## Results

The figures are from `signoff run signoff/tiles.toml` on commit c0e80d3, which ended SIGNOFF PASS with r2r_units through drc, lvs, pex, lef, spec and rebuilt.

| Figure | Value | Limit |
|---|---|---|
| error_pct at tt, ss_hot and ff_cold | 0.0 % | 0.035 % |
| sigma of ratio_error_pct over 40 samples | 0.423 % | 0.49 % |
| area | 567.75 um2 | |
| wiring capacitance | 6.25 fF | |

The 40 samples of the extracted cell read 0.423 %, 1.20 times the hand value. In a scratch run of the bench through run_bench of tests/test_pair_mismatch.py at tt on the same commit, seeds 1 to 40 read 0.323 % on the schematic, and seeds 1 to 160 read 0.349 % on the schematic and 0.370 % on the extracted cell. The extracted netlist lists the units in another order, so each sample draws other values for each unit.

| Test | What it holds |
|---|---|
| tests/test_resistor.py | every refusal, one step inside and past each width and length limit, the SPICE view's units, models and lengths against the drawn poly.res, the nets of every head read back from the GDS, a net on both sides of the row as one net, and the MSB leg's two units centred in the drawn ladder row |
| tests/test_resistor_values.py | the extracted unit at tt within 10 % of the hand value and within half a head of it, 9.9508 kOhm against 9.9507 kOhm; a unit 0.42 um longer read with its sign in both R and 2R; the sigma of ratio_error_pct over seeds 1 to 160 on the schematic within 30 % of the hand value |

## Checks

make feol runs the kit's sky130A.lydrc with its front-end rules on. Its licon.7, the tap enclosure of a licon, is coded for every licon wider than 0.17 um, so each 0.19 um slot of a resistor head failed it, as the kit's own res_high_po would. The deck copy takes the licons on poly under rpm out of that one rule (R41). tests/test_feol.py shows a lone tap licon 5 nm short of the enclosure still failing licon.7, and the slots grown by 5 nm failing licon.1b/c.

The ring check joined poly through a resistor's body, so the two ends of every unit read as one net, and their pin labels as a short. It now takes poly under poly.res as no conductor (R42).
