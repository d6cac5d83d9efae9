# Amplifier

opamp is the rail-to-rail buffer of dac4, a two-stage amplifier on the 3.3 V devices. An NMOS pair and a PMOS pair take the input in parallel and fold their drain currents into a summing circuit of two cascoded branches. A floating class-AB pair between the summing branches drives the gates of the output devices, and two stacks of diodes set its translinear loop. Cascoded Miller capacitors from OUT to the summing circuit's cascode nodes compensate the loop. In dac4 it runs as a unity-gain follower behind the ladder.

`Opamp(size_opamp())` in spicetiles/blocks/opamp.py builds the block from the sizing object of Amplifier sizing. Its cell holds the primitives' own devices, and `make views` writes it to build/spice/opamp.spice, committed as cells/opamp.spice. Every element is a kit device with one instance a finger, and each finger carries the source and drain diffusion that the library draws for it. The cell has no layout yet, so `signoff run signoff/dac.toml` judges its rows on this schematic.

| Port | Description |
|---|---|
| VDD, VSS | 3.3 V and ground |
| INP, INN | non-inverting and inverting inputs |
| OUT | class-AB output |
| IBIAS | 5 uA reference current, sunk by the block |

## Circuit

| Group | Devices | Primitive | Role |
|---|---|---|---|
| Bias | MB1, MB2, MB3 | Mos | MB1 sinks IBIAS and is the unit of every NMOS sink. MB2 feeds MB3, the unit of every PMOS source. |
| NMOS input pair | MINP, MINN, tail MTN | DiffPair, two rows, and Mos | drains on STR and STL, the sources of the top cascodes |
| PMOS input pair | MIPP, MIPN, tail MTP | DiffPair, two rows, and Mos | drains on SBR and SBL, the sources of the bottom cascodes |
| Top summing branches | M5, M6 with cascodes M7, M8 | Mos | M8's drain is GP, the gate of MOP |
| Bottom summing mirror | M9, M10 with cascodes M11, M12 | CascodeMirror, two units a branch | input BL, M12's drain is GN, the gate of MON |
| Class-AB pair | MABN, MABP | Mos | between GP and GN, gates on VABN and VABP |
| Floating source | MFN, MFP | Mos | a replica of the class-AB pair in the left branch |
| Class-AB stacks | MSN1, MSN2 fed by MSNS, and MSP1, MSP2 fed by MSPS | Mos | VABN and VABP, two gate-source voltages from each rail |
| Cascode bias | MBCN fed by MBCNS, MBCP fed by MBCPS | Mos | VCN and VCP |
| Output | MON, MOP | Mos | |
| Compensation | CM1 from STR to OUT, CM2 from SBR to OUT | MimCapacitor, one unit each | top plate on the cascode node, bottom plate on OUT |

MABP, MFP and MSP2 have their bodies on their own sources, which puts each in its own n-well in the layout (R5). Every other body is on its rail. The pairs and the summing mirror bring their dummies, which are off, and the mirror brings the off device between its two branches that its layout draws. The block refuses a sizing whose two summing branches differ in size, and every primitive refuses a size it cannot draw when the block is built.

## Devices

Currents are of all fingers at tt with the follower at 1.65 V, from `python -m spicetiles.measure.saturation tt --currents` on commit 6abbb82. Each pair's current is one side's.

| Device | Type | W (um) | L (um) | Fingers | Current (uA) |
|---|---|---|---|---|---|
| MB1, MB2 | n | 7.36 | 4 | 2 | 5.0, 5.1 |
| MB3 | p | 18.8 | 4 | 4 | 5.1 |
| MTN | n | 29.44 | 4 | 8 | 19.8 |
| MTP | p | 75.2 | 4 | 16 | 19.8 |
| MINP, MINN | n | 70 | 2 | 14 | 9.9 |
| MIPP, MIPN | p | 170 | 2 | 34 | 9.9 |
| M5, M6 | p | 75.2 | 4 | 16 | 19.7 |
| M7, M8 | p | 28.26 | 1 | 6 | 9.8 |
| M9, M10 | n | 16.4 | 4 | 4 | 19.7 |
| M11, M12 | n | 12.08 | 1 | 4 | 9.8 |
| MABN | n | 5.54 | 1 | 2 | 4.4 |
| MABP | p | 15.24 | 1 | 4 | 5.4 |
| MFN | n | 5.54 | 1 | 2 | 0.1 |
| MFP | p | 15.24 | 1 | 4 | 9.6 |
| MON | n | 14.64 | 0.5 | 3 | 98.0 |
| MOP | p | 13.11 | 0.5 | 3 | 98.0 |
| MSNS, MBCNS | p | 75.2 | 4 | 16 | 20.2, 20.4 |
| MSN1 | n | 3.73 | 0.5 | 1 | 20.2 |
| MSN2 | n | 22.2 | 1 | 5 | 20.2 |
| MSPS, MBCPS | n | 29.44 | 4 | 8 | 20.0, 20.2 |
| MSP1 | p | 2.88 | 0.5 | 1 | 19.9 |
| MSP2 | p | 60.97 | 1 | 13 | 20.0 |
| MBCN | n | 3.29 | 4 | 1 | 20.4 |
| MBCP | p | 14.28 | 4 | 3 | 20.2 |
| CM1, CM2 | MIM | 20.9 by 20.9 | | 1 | 0.886 pF each |

## Benches

The benches are plain ngspice decks in benches/. Each names the cell opamp, feeds IBIAS from the same VDD source, and loads the kit's models once at tt when run alone. signoff replaces that line and sets vcm for each common-mode point.

| Bench | Method | Figures |
|---|---|---|
| loop | the follower with a Tian probe between OUT and INN, 2 pF on OUT, AC from 1 Hz to 1 GHz at 10 points a decade. One AC run injects 1 V in series, a second injects 1 A into OUT, and the control script combines v(OUT) of the first with the probe current of the second. | gain_db (at 1 Hz), pm_deg, ugf_mhz |
| loop_ladder | the loop bench behind the ladder's output, one res_high_po unit of 1.41 by 42 um in series with INP and a 0.75 pF MIM capacitor from INP to VSS, both kit devices that follow the corner | the same |
| iq | the follower with no load, operating point | iq_ua, all current from VDD |
| slew | the follower with 2 pF, INP stepped from 0.3 V to 3.0 V | slew_both_vus from 0.6 to 1.6 V, slew_nmos_vus from 2.4 to 2.8 V |

The ladder's output resistance is one unit at every code, and the unit, the INP capacitor and their sizes come from the ladder's sizing object (R12, R22). The INP capacitor belongs to the ladder. slew is not a bench of the sign-off, and the comparison with the hand analysis below runs it.

## Results on the schematic

The figures are from `signoff run signoff/dac.toml` on commit 481484f, which ended SIGNOFF OPEN. Every row below was met on the schematic. The rows themselves stay open in signoff/pending until the amplifier has a layout.

| Row | Limit | Least or greatest | Where |
|---|---|---|---|
| dc_gain | at least 60 dB | 75.4 dB | ff_hot, 0.3 V |
| dc_gain_mc | at least 60 dB | 86.1 dB | sample 29, 0.3 V |
| phase_margin | at least 55 deg | 59.3 deg | ff_hot, 1.65 V |
| phase_margin_mc | at least 55 deg | 62.9 deg | sample 22, 1.65 V |
| phase_margin_ladder, the project's own | at least 55 deg | 58.1 deg | ff_hot, 1.65 V |
| quiescent_current | at most 350 uA | 254.0 uA | ff_hot, 1.65 V |
| quiescent_current_mc | at most 350 uA | 260.9 uA | sample 24, 1.65 V |

| Figure | vcm (V) | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|---|
| DC gain (dB) | 0.3 | 86.7 | 90.7 | 78.5 | 90.9 | 80.2 | 90.1 | 75.4 |
| | 1.65 | 110.2 | 113.6 | 102.0 | 113.3 | 102.8 | 112.6 | 97.8 |
| | 3.0 | 95.2 | 100.8 | 85.5 | 101.5 | 86.8 | 100.0 | 83.4 |
| Phase margin (deg) | 0.3 | 76.0 | 77.3 | 73.9 | 78.9 | 75.8 | 75.4 | 71.3 |
| | 1.65 | 63.3 | 62.8 | 63.0 | 65.4 | 65.8 | 59.6 | 59.3 |
| | 3.0 | 68.8 | 67.7 | 69.0 | 69.5 | 70.9 | 65.2 | 66.5 |
| Unity gain (MHz) | 0.3 | 14.4 | 16.8 | 12.3 | 15.1 | 11.0 | 19.1 | 14.0 |
| | 1.65 | 29.3 | 35.5 | 23.6 | 32.6 | 21.5 | 39.8 | 26.6 |
| | 3.0 | 16.1 | 20.5 | 12.1 | 18.2 | 10.8 | 23.3 | 13.7 |
| Phase margin behind the ladder (deg) | 0.3 | 73.4 | 74.8 | 71.1 | 76.5 | 73.3 | 72.6 | 68.4 |
| | 1.65 | 63.1 | 63.3 | 62.1 | 65.9 | 65.0 | 59.8 | 58.1 |
| | 3.0 | 67.5 | 66.8 | 67.4 | 68.7 | 69.5 | 64.1 | 64.8 |
| Unity gain behind the ladder (MHz) | 0.3 | 13.5 | 15.6 | 11.7 | 14.1 | 10.3 | 17.9 | 13.2 |
| | 1.65 | 25.1 | 30.3 | 20.5 | 28.2 | 18.7 | 34.1 | 23.2 |
| | 3.0 | 15.4 | 19.4 | 11.7 | 17.3 | 10.4 | 22.0 | 13.2 |
| Current from VDD (uA) | 0.3 | 221.4 | 220.2 | 222.2 | 217.8 | 220.0 | 224.7 | 225.2 |
| | 1.65 | 247.9 | 245.8 | 250.7 | 244.9 | 249.1 | 249.4 | 254.0 |
| | 3.0 | 222.6 | 223.0 | 222.4 | 219.4 | 218.3 | 227.4 | 227.1 |

Over the 40 mismatch samples at tt, the same run gave these spreads.

| Figure | vcm (V) | Least | Mean | Sigma | Greatest |
|---|---|---|---|---|---|
| DC gain (dB) | 0.3 | 86.10 | 86.65 | 0.28 | 87.22 |
| | 1.65 | 109.43 | 110.18 | 0.34 | 110.70 |
| | 3.0 | 92.22 | 94.99 | 1.19 | 97.01 |
| Phase margin (deg) | 0.3 | 75.77 | 76.01 | 0.12 | 76.24 |
| | 1.65 | 62.89 | 63.34 | 0.22 | 63.75 |
| | 3.0 | 68.06 | 68.83 | 0.38 | 69.52 |
| Current from VDD (uA) | 0.3 | 210.6 | 221.6 | 5.5 | 230.8 |
| | 1.65 | 237.0 | 248.4 | 5.6 | 260.9 |
| | 3.0 | 212.7 | 223.4 | 5.5 | 237.7 |

The kit draws each instance's mismatch in netlist order, so these spreads moved when commit 6abbb82 reordered the devices of cells/opamp.spice, while every figure without mismatch stayed the same to 0.1.

The phase margin is least at mid-supply, where both pairs conduct and the unity-gain frequency doubles, and at the fast corners. The DC gain is least at the common-mode extremes, where one pair is off and an output device nears its rail.

## Junctions

Every finger of the schematic carries its AD, AS, PD and PS, in um2 and um because the kit's models set scale to 1u. The SPICE writer takes them from the row that the library draws. An inner source or drain column is split evenly between the two fingers beside it, and a column at a row's end goes whole to its finger, as Magic's extraction splits them. Each perimeter includes the gate edge, as the kit's models take it (permod = 1). The amplifier's single devices carry the junctions of the row that Mos draws for them, with no dummies. tests/test_junctions.py holds the sums on each drain and source net of pair_n and mirror_n to `signoff extract` within 2 percent, and netgen leaves the four parameters out of LVS.

The junctions moved the rows' least figures as below. Both runs are `signoff run signoff/dac.toml`, on commit 23b055e before and on commit 481484f after. The phase margins fell by up to 0.8 deg, and DC gain and supply current did not move.

| Row | Limit | Before | After |
|---|---|---|---|
| dc_gain | at least 60 dB | 75.4 dB | 75.4 dB |
| dc_gain_mc | at least 60 dB | 86.1 dB | 86.1 dB |
| phase_margin | at least 55 deg | 60.0 deg | 59.3 deg |
| phase_margin_mc | at least 55 deg | 63.6 deg | 62.9 deg |
| phase_margin_ladder | at least 55 deg | 58.5 deg | 58.1 deg |
| quiescent_current | at most 350 uA | 254.0 uA | 254.0 uA |
| quiescent_current_mc | at most 350 uA | 260.9 uA | 260.9 uA |

## Class-AB bias

The translinear loops through MABN and MABP set the quiescent current of MON and MOP. The floating source MFN and MFP carries the left summing branch from TL to BL. It was planned as a replica of the class-AB pair with about 5 uA in each device, but BL sits above GN, so MFN is nearly off and MFP carries almost the whole branch. `python -m spicetiles.measure.classab` runs the follower at 1.65 V with no load at every corner and over 40 mismatch samples at tt, seeds 1 to 40, and sums the drain current of every finger. The tables are its output on commit 28b685a.

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|
| MON and MOP (uA) | 98.04 | 96.59 | 100.04 | 94.45 | 97.71 | 99.89 | 102.99 |
| MFN (uA) | 0.12 | 0.07 | 0.21 | 0.16 | 0.34 | 0.03 | 0.12 |
| MFP (uA) | 9.64 | 9.57 | 9.64 | 9.47 | 9.50 | 9.62 | 9.75 |
| MFN share of the branch (%) | 1.26 | 0.75 | 2.15 | 1.64 | 3.46 | 0.29 | 1.21 |

| Figure over the samples | Least | Seed | Mean | Greatest | Seed |
|---|---:|---:|---:|---:|---:|
| MON and MOP (uA) | 87.87 | 7 | 98.55 | 106.33 | 33 |
| MFN (uA) | 0.08 | 7 | 0.13 | 0.20 | 28 |
| MFP (uA) | 8.92 | 16 | 9.66 | 10.43 | 7 |
| MFN share of the branch (%) | 0.77 | 7 | 1.30 | 2.08 | 28 |

With no load MON and MOP carry one current, and MFN and MFP together carry M7's. The lopsided split is acceptable at every corner because the floating source sets no current of the output stage. It only has to pass the left branch with M7 and M11 saturated, which the saturation check shows at all seven corners, while the output quiescent current stays within 6 percent of its tt value over the corners and within 11 percent over the samples. The gain and phase-margin rows above are met with this split.

## Compensation

The sizing first set CM1 and CM2 for 14 MHz with the NMOS pair alone at ss_hot, 0.759 pF each, with a 0.5 pF INP capacitor. On this schematic the loop bench read 54.5 deg and loop_ladder 52.8 deg at ff_hot and 1.65 V, a corner that the sizing's tables do not hold and where the hand model reads about 8 deg high. The sizing now sets 12 MHz (0.886 pF) and chooses the INP capacitor for 64 deg on its own model (0.75 pF). These variants were compared with `signoff sim signoff/dac.toml BENCH --samples 0 --schematic`, on netlists written for each target by a script outside the repository, with the cascode bias of commit b9dad69.

| Unity gain at ss_hot (MHz) | INP capacitor (pF) | Least phase margin, loop (deg) | Least phase margin, loop_ladder (deg) |
|---|---|---|---|
| 14 | 0.5 | 54.5 | 52.8 |
| 12.5 | 0.5 | 58.0 | 55.3 |
| 12 | 0.5 | 59.2 | 56.2 |
| 12 | 0.75 | 59.2 | 57.8 |
| 11.5 | 0.5 | 60.5 | 57.1 |

The cost is slew rate. The hand settling time at ss_hot rises from 153 ns to 178 ns against the 200 ns row, which the step bench of dac4 will measure.

## Output devices

MON and MOP are sized for the 4-bit end codes at ss_hot (R6). Sized for the 6-bit end codes as well (R19), at the same 0.5 um length, they would be 48.8 um and 35 um wide. The sizing's model accepts that variant with 33 mV of headroom on M12. Its schematic, written from `size_opamp("sky130", ("4-bit", "6-bit"))` on commit daa2a56 by a script outside the repository and run with `signoff sim signoff/dac.toml BENCH --samples 0 --schematic` and the saturation check, left M12 74.5 mV short of saturation at ff_hot and 3.0 V and 19.9 mV short at tt_hot. Its least DC gain was 65.3 dB and its least phase margin 58.4 deg, both at ff_hot. The 6-bit rows are stretch rows, so the block keeps the 4-bit sizing.

## Loop probe

The Tian probe is held to a plain open-loop AC run of the same amplifier at tt and 1.65 V by tests/test_loop_probe.py. The open-loop deck, tests/cases/open_loop.sp, closes the loop for the operating point through 1 GH from OUT to INN and drives INN through 1 F. The gain must agree within 1 dB and the phase margin within 3 deg. On commit 481484f both read 110.20 dB, and the phase margins were 63.33 deg by the probe and 63.78 deg open loop. A copy of the bench with the voltage injection reversed reads -6.0 dB of loop gain, and one with the current injected into INN reads +6.0 dB. Neither loop gain crosses unity, so neither prints a phase margin, and the test reads each missing figure as not a number, which disagrees. Before the junctions, on commit 6abbb82, the second copy crossed unity and read a margin of -6.7 deg.

## Hand analysis against simulation

tests/test_opamp_hand.py holds the sizing script's figures at tt to the loop and slew benches on the schematic. `python tests/test_opamp_hand.py` printed this table on commit 6abbb82.

| Figure at tt | Sizing script | Schematic | Difference | Held within |
|---|---|---|---|---|
| DC gain at 0.3 V (dB) | 88.5 | 86.7 | -1.82 dB | 3 dB |
| DC gain at 1.65 V (dB) | 109.0 | 110.2 | +1.19 dB | 3 dB |
| DC gain at 3.0 V (dB) | 86.0 | 95.2 | +9.17 dB | 3 dB, a listed miss |
| DC gain, least of the three points (dB) | 86.0 | 86.7 | +0.63 dB | 3 dB |
| Unity gain, PMOS pair alone at 0.3 V (MHz) | 13.4 | 14.4 | +8 % | 30 % |
| Unity gain, both pairs at 1.65 V (MHz) | 28.3 | 29.1 | +3 % | 30 % |
| Unity gain, NMOS pair alone at 3.0 V (MHz) | 14.3 | 16.1 | +13 % | 30 % |
| Slew rate, both pairs, 0.6 to 1.6 V (V/us) | 22.6 | 24.7 | +10 % | 30 % |
| Slew rate, NMOS pair alone, 2.4 to 2.8 V (V/us) | 11.3 | 11.8 | +5 % | 30 % |

The sizing script prints the least gain of the three points, and that figure agrees within 0.7 dB. At 3.0 V the hand gain is 9.2 dB low. The tables hold drain voltages of 0.25 and 0.5 V and none between, and M5 and M6 sit between them there, where the interpolated gds was 1.7 times the simulated one on commit b9dad69. MOP also leaves saturation with OUT at 3.0 V, and the model read its gds 1.5 times high. Rows at 0.35 and 1.0 V, tried in the tables, brought 3.0 V within 1.1 dB but put 0.3 V and the least gain 3.9 dB high, so the tables were left as they are. The case is kept as a strict expected failure and listed in Known misses. The slew windows lie either side of the sizing's takeover voltage at tt, 1.92 V, and the test checks that too.

## Operating point

`python -m spicetiles.measure.saturation` runs an operating point of the follower with no load at ss_cold and ss_hot (or the corners given) at the three common-mode points. It prints each device's saturation margin, |vds| - |vdsat| of finger 0, beside the sizing script's headroom figure of the same device, and exits non-zero when a device that must stay in saturation is short. A pair that is off at a common mode and its tail are not judged there. The output devices are judged at 1.65 V alone, because each leaves saturation as OUT nears its own rail, and the gain rows measure what that costs. The class-AB stacks' headroom is the margin of the source or sink that feeds each stack, MSNS and MSPS.

On commit 6abbb82 every judged margin was positive at all seven corners. At ss_cold and ss_hot every simulated figure lies within 90 mV of the hand figure, and all but MABN and MABP and M8 at 3.0 V within 26 mV. The least margins, in mV, were these.

| Device or stack | ss_cold, sizing | ss_cold, schematic | ss_hot, sizing | ss_hot, schematic |
|---|---|---|---|---|
| NMOS tail, MTN | 358 | 364 | 412 | 419 |
| PMOS tail, MTP | 151 | 162 | 297 | 302 |
| NMOS stack and MSNS | 731 | 734 | 956 | 952 |
| PMOS stack and MSPS | 467 | 473 | 824 | 836 |
| M5 and M6 | 77 | 88 | 121 | 123 |
| M7 | 891 | 890 | 482 | 475 |
| M8 | 906 | 907 | 505 | 504 |
| M9 and M10 | 70 | 83 | 120 | 131 |
| M11 | 618 | 616 | 222 | 215 |
| M12 | 565 | 566 | 155 | 158 |
| MABN and MABP | 581 | 670 | 792 | 882 |
| MFN and MFP | 585 | 575 | 761 | 758 |

The cascode bias diodes hold the mirror devices 0.10 V above their saturation voltage at tt. With 0.15 V, on commit b9dad69, M12 was 26 mV short of saturation at ff_hot with the follower at 3.0 V and 30 mV above it at tt_hot, because GN, the gate of MON, falls with temperature while M12's source follows VCN. The sizing's tables hold no hot corner but ss_hot, so the hand headroom did not see it. With 0.10 V the least margins over the seven corners are 40 mV for M12 at ff_hot and 3.0 V, 83 mV for M10 and 88 mV for M5 at ss_cold and 0.3 V. tests/test_saturation.py runs the check at every corner.
