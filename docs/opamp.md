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
| Damping network | RD from GN to DN, CD from DN to SBR | res_high_po unit, and MimCapacitor of one unit | a series RC across the cascode M12, top plate on DN |

MABP, MFP and MSP2 have their bodies on their own sources, which puts each in its own n-well in the layout (R5). Every other body is on its rail. The summing mirror has four units a branch, and each of M9 to M12 is drawn as eight fingers. The sizing object lists the same fingers. RD has no layout primitive yet, and the schematic writes it as one kit instance with its body on VSS. The pairs and the summing mirror bring their dummies, which are off, and the mirror brings the off device between its two branches that its layout draws. The block refuses a sizing whose two summing branches differ in size, and every primitive refuses a size it cannot draw when the block is built.

## Devices

Currents are of all fingers at tt with the follower at 1.65 V, from `python -m spicetiles.measure.saturation tt --currents` on commit 58b3858. Each pair's current is one side's.

| Device | Type | W (um) | L (um) | Fingers | Current (uA) |
|---|---|---|---|---|---|
| MB1, MB2 | n | 7.36 | 4 | 2 | 5.0, 5.1 |
| MB3 | p | 18.8 | 4 | 4 | 5.1 |
| MTN | n | 58.88 | 4 | 16 | 39.3 |
| MTP | p | 112.8 | 4 | 24 | 29.6 |
| MINP, MINN | n | 30 | 4 | 6 | 19.7 |
| MIPP, MIPN | p | 170 | 2 | 34 | 14.8 |
| M5, M6 | p | 131.6 | 4 | 28 | 34.4 |
| M7, M8 | p | 42.39 | 1 | 9 | 14.7 |
| M9, M10 | n | 24.64 | 4 | 8 | 29.6 |
| M11, M12 | n | 30.16 | 1 | 8 | 14.7 |
| MABN | n | 8.3 | 1 | 2 | 7.4 |
| MABP | p | 22.85 | 1 | 5 | 7.4 |
| MFN | n | 8.3 | 1 | 2 | 0.1 |
| MFP | p | 22.85 | 1 | 5 | 14.6 |
| MON | n | 14.7 | 0.5 | 3 | 89.0 |
| MOP | p | 13.08 | 0.5 | 3 | 89.0 |
| MSNS, MBCNS | p | 75.2 | 4 | 16 | 20.2, 20.4 |
| MSN1 | n | 4.22 | 0.5 | 1 | 20.2 |
| MSN2 | n | 22.15 | 1 | 5 | 20.2 |
| MSPS, MBCPS | n | 29.44 | 4 | 8 | 20.0, 20.2 |
| MSP1 | p | 3.21 | 0.5 | 1 | 19.9 |
| MSP2 | p | 60.97 | 1 | 13 | 20.0 |
| MBCN | n | 3.62 | 4 | 1 | 20.4 |
| MBCP | p | 14.73 | 4 | 3 | 20.2 |
| CM1, CM2 | MIM | 24.75 by 24.75 | | 1 | 1.24 pF each |
| RD | res_high_po | 1.41 | 30 | 1 | 7.19 kOhm at tt |
| CD | MIM | 6.92 by 6.92 | | 1 | 100 fF |

## Benches

The benches are plain ngspice decks in benches/. Each names the cell opamp, feeds IBIAS from the same VDD source, and loads the kit's models once at tt when run alone. signoff replaces that line and sets vcm for each common-mode point.

| Bench | Method | Figures |
|---|---|---|
| loop | the follower with a Tian probe between OUT and INN, 2 pF on OUT, AC from 1 Hz to 1 GHz at 10 points a decade. One AC run injects 1 V in series, a second injects 1 A into OUT, and the control script combines v(OUT) of the first with the probe current of the second. | gain_db (at 1 Hz), pm_deg, ugf_mhz |
| loop_ladder | the loop bench behind the ladder's output, one res_high_po unit of 1.41 by 42 um in series with INP and a 1.0 pF MIM capacitor from INP to VSS, both kit devices that follow the corner | the same |
| iq | the follower with no load, operating point | iq_ua, all current from VDD |
| step_ladder | the follower behind the same unit and INP capacitor, with 10 kOhm parallel 2 pF to 1.65 V on OUT. The ladder's output steps from 0 V to VDD x 15/16 and back, two 400 ns halves with 0.1 ns edges. The final values come from operating points at the two levels. | settle_ns and settle_fall_ns, the time from each edge to the first sample after the last one outside 0.5 LSB (VDD / 32) of the final value, or the whole half when the output ends the half outside |
| slew | the follower with 2 pF, INP stepped from 0.3 V to 3.0 V | slew_both_vus from 0.6 to 1.6 V, slew_nmos_vus from 2.4 to 2.8 V |
| thd | the follower with 10 kOhm parallel 2 pF to 1.65 V, driven by a 1 kHz sine of 2.8 Vpp about 1.65 V that starts at its mean from the operating point. After a 0.1 ms lead-in, ngspice's fourier command takes harmonics 0 to 9 of OUT over the one period that follows, with a time step of 3.2 us. | thd_db, from harmonics 2 to 9, left out when the fundamental at OUT is more than 10 % from the input's |
| offset | the follower at vcm, 1.65 V unless set, no load, operating point | vos_mv, OUT minus INP, signed |
| swing | open loop, INN at 1.65 V and INP 0.5 V below and above it, 10 kOhm to 1.65 V | vol_mv, OUT with INP low; voh_drop_mv, VDD minus OUT with INP high |
| follow | the follower with 10 kOhm to 1.65 V, INP ramped from 0 V to VDD in 13 ms in a transient with steps of 10 us at most, 2.5 mV of INP | err_mv, the largest \|OUT - INP\| from 0.15 V to VDD - 0.15 V; end_mv, the larger \|OUT - INP\| at 0 V and at VDD x 15/16 |
| startup | the follower at vcm with 10 kOhm parallel 2 pF to 1.65 V, three transients of 3.5 us with steps of 5 ns at most. The first steps the supply from 0 V to VDD in 1 ns with every node at 0 V, the second dips it to 2.0 V for 100 ns from the operating point, and the third drives 3 mA for 3 ns into OUT from the operating point. spicetiles.measure.startup reads OUT and INP from 2.5 to 3.5 us after each event. | ripple_mv, OUT's peak to peak, and error_mv, the mean \|OUT - INP\| weighted by time, each the largest of the three events |
| ring | the follower at vcm with 10 kOhm parallel 2 pF to 1.65 V, 20 uA for 3 ns into OUT from the operating point, a transient that ends 60 ns after the pulse, with steps of 0.05 ns at most | damping, the damping ratio of the ring after the pulse, fitted by spicetiles.measure.ring |

The ladder's output resistance is one unit at every code, and the unit, the INP capacitor and their sizes come from the ladder's sizing object (R12, R22). The INP capacitor belongs to the ladder. settle_ns is defined as the dac4 step bench defines it (DAC), and the row settling_follower, the project's own, holds it at 200 ns or less at every corner. slew is not a bench of the sign-off, and the comparison with the hand analysis below runs it. The rows follow_error, at most 10 mV, and follow_end, at most 51.6 mV or a quarter LSB, are the project's own. At ss_cold the ramp is the check that the two pairs leave no common-mode gap (R4). follow reads end_mv at VDD x 15/16 by linear interpolation between the two time points beside it, and prints nothing when the ramp stops short of VDD - 0.15 V.

The follow bench was a DC sweep of INP in 10 mV steps until commit 3a3d12c. Under `ngbehavior=hsa`, which signoff sets in the .spiceinit of every run, each point of that sweep restarted from gmin stepping, and a run took 253 s at tt on one core (R34). The ramp computes one operating point, at INP = 0 V, and follows from there. It took 33 ms until commit f823bf8 and takes 13 ms since, in the same 10 us steps (R44). Its lag behind INP is the ramp rate over the loop's unity-gain angular frequency, under 5 uV. tests/test_follow.py runs the ramp as signoff does and the DC sweep of tests/cases/follow_dc.sp without `ngbehavior=hsa`, and holds err_mv within 0.02 mV and end_mv within 0.1 mV of each other at tt, ss_cold and ff_hot. The table gives the ramps from `signoff sim signoff/dac.toml follow --schematic --samples 0 --corner C`, the 33 ms ramp on commit ea2307f and the 13 ms ramp on commit db910f3, and the sweep from the deck that the test writes on commit ea2307f. The amplifier's netlist is the same on both commits.

| Corner | err_mv, 33 ms | err_mv, 13 ms | err_mv, sweep | end_mv, 33 ms | end_mv, 13 ms | end_mv, sweep |
|---|---|---|---|---|---|---|
| tt | 0.0934 | 0.0997 | 0.0917 | 24.973 | 24.973 | 24.973 |
| ss_cold | 0.0611 | 0.0695 | 0.0573 | 20.560 | 20.560 | 20.563 |
| ff_hot | 0.2997 | 0.2991 | 0.3031 | 32.413 | 32.413 | 32.412 |

The largest differences from the sweep fall near 2.5 V, where the PMOS pair turns off. In scratch runs under the same setting at tt, a ramp of 1,000 V/s in steps of 10 us, 10 mV of INP, read 0.1857 mV, and the differences came down as the steps grew shorter, so the coarser ramps' gap is the time step's and not the loop's. The 13 ms ramp keeps the gap within 0.013 mV at the three corners.

The rows startup_ripple and startup_error, the project's own, hold the follower after a supply step, a supply dip and a kick into OUT to 1 mV of ripple and 10 mV of mean error at 1.3, 1.65, 2.0 and 2.5 V (R33, R46). The window begins at twice the latest onset of the limit cycle on the schematic of commit 6e7729c, 1.26 us after the supply step at ss_cold, so a cycle that starts late still fills it. Each figure comes from the files that the deck writes with wrdata, and a run whose file is missing, garbled or ends before the window prints no figure and fails. tests/test_startup.py holds both figures to canned waveforms just over and just under each limit, and runs the bench through ngspice with a behavioural source in place of the amplifier. It also runs the bench on tests/cases/opamp_limit_cycle.spice, the amplifier of commit 6e7729c before the damping network, at tt and 1.65 V, and expects a ripple over the row's 1 mV.

The row ring_damping, the project's own, holds the damping ratio of the follower's ring at 0.15 or more at six common modes, 2.5 V among them, where the PMOS pair turns off and the ring is least damped (R36, R37, R46). spicetiles.measure.ring takes the part of OUT after the pulse, since the peaks during the pulse are the forced response. It subtracts OUT's running mean over one period of the ring, which removes the slow recovery of the main loop and leaves the ring's decay and frequency as they are. It then fits the logarithm of the ring's maxima down to 1 % of the first against time, and takes the ring's frequency from their spacing. When no second maximum is above 1 % of the first, it prints 0.591, the damping ratio of a ring that falls to 1 % in one period, as a bound. On the schematic of commit 6e7729c, `signoff sim signoff/dac.toml ring --schematic --samples 0 --corner tt --at vcm=1.65` read 0.0345, from 22 maxima at 187.7 MHz, with the 200 ns run of that commit. tests/test_ring.py holds the fit to rings of known damping ratio on a slow recovery within 3 %, and runs the bench through ngspice with an inductor and a resistor in place of the amplifier.

The ring bench's transient ran to 200 ns until commit f823bf8 and ends 60 ns after the pulse since (R44). tests/test_ring.py holds the two to 3 % of each other at tt, ss_cold and ff_hot, at 1.65 and 2.5 V, and runs the short bench on tests/cases/opamp_limit_cycle.spice at tt and 1.65 V, where it expects 0.030 to 0.040. On commit db910f3 the two runs read the same damping to four digits at all six points, 0.2213 at ss_cold and 2.5 V the least, and 0.0342 for the short run against 0.0345 for the long one on the limit-cycle netlist, from a script that calls the test's runner.

## Results on the schematic

The figures after the repair of R33 are from `signoff run signoff/dac.toml` on commit 58b3858, and those before it from the same run on commit 903e1f0, whose amplifier is the schematic of commit 6e7729c. Both ended SIGNOFF OPEN. The start-up and ring rows before the repair come from `signoff sim` of their benches on commit 6e7729c (Inner loop and start-up). Every row after the repair is met on the schematic. The rows themselves stay open in signoff/pending until the amplifier has a layout, and the stretch rows gate nothing. Between the two runs the ladder's INP capacitor in loop_ladder and step_ladder went from 0.75 to 1.0 pF, as the sizing now gives it.

| Row | Limit | Before | After | Where, after |
|---|---|---|---|---|
| dc_gain | at least 60 dB | 72.0 dB | 74.7 dB | ff_hot, 0.3 V |
| dc_gain_mc | at least 60 dB | 85.8 dB | 86.7 dB | sample 13, 0.3 V |
| phase_margin | at least 55 deg | 64.0 deg | 63.5 deg | ff_hot, 1.65 V |
| phase_margin_mc | at least 55 deg | 68.4 deg | 68.4 deg | sample 31, 1.65 V |
| phase_margin_ladder, the project's own | at least 55 deg | 62.4 deg | 62.8 deg | ff_hot, 1.65 V |
| quiescent_current | at most 350 uA | 283.5 uA | 283.1 uA | ff_hot, 1.65 V |
| quiescent_current_mc | at most 350 uA | 289.3 uA | 290.3 uA | sample 7, 1.65 V |
| settling_follower, the project's own | at most 200 ns | 143.4 ns | 145.4 ns | ss_cold |
| settling_follower_fall, a stretch row of the project's own | at most 200 ns | 169.8 ns | 172.8 ns | ss_cold |
| thd | at most -60 dB | -88.8 dB | -89.1 dB | ss_hot |
| thd_mc | at most -60 dB | -62.4 dB | -62.2 dB | sample 13 |
| follow_error, the project's own | at most 10 mV | 0.24 mV | 0.30 mV | ff_hot |
| follow_end, the project's own | at most 51.6 mV | 35.6 mV | 35.8 mV | ss_hot, at 0 V |
| startup_ripple, the project's own | at most 1 mV | 1829 mV | 0.0074 mV | ff_cold, 1.3 V |
| startup_error, the project's own | at most 10 mV | 481 mV | 0.057 mV | ff_hot, 2.0 V |
| ring_damping, the project's own | at least 0.15 | -0.018 | 0.283 | ff_cold, 2.0 V |
| swing_low, a stretch row | at most 150 mV | 33.5 mV | 33.7 mV | ss_hot |
| swing_high, a stretch row | at most 150 mV | 109.4 mV | 110.8 mV | ss_hot |
| offset, a stretch row | 3-sigma at most 5 mV | 3.49 mV | 3.11 mV | 40 samples |

`signoff run signoff/dac.toml` on commit db910f3, with the shortened benches of R44 and the 2.5 V points of R46, ended SIGNOFF OPEN with every item on the schematic met. It read every row of the table as after the repair, except two rows that now reach 2.5 V. The least ring damping is 0.216, at ff_cold and 2.5 V, and the greatest start-up error 0.069 mV, at ff_hot and 2.5 V. Inner loop and start-up gives both rows at every corner and point.

The phase margin is least at mid-supply, where both pairs conduct and the unity-gain frequency doubles, and at the fast corners. The DC gain is least at the common-mode extremes, where one pair is off and an output device nears its rail.

The follower's error at 0 V is its low output level while it sinks 165 uA from the load, and it sets follow_end at every corner. At VDD x 15/16 the error is under 0.2 mV. These two rows come from the follow bench's DC sweep. With the ramp of Benches, `signoff run signoff/dac.toml` on commit ea2307f read 0.2997 mV at ff_hot and 35.82 mV at ss_hot, and every other row as in the table.

## Distortion and offset

The follower's distortion comes from the step in input offset between the two pairs, because loop gain does not act on an offset (R1). In `signoff run signoff/dac.toml` on commit db910f3, THD without mismatch is -89.1 dB or lower at every corner, and over the 40 samples at tt it ranges from -87.8 to -62.2 dB, sample 13 the worst. The bench's time step is 3.2 us since commit f823bf8 and was 1 us before it (R44). tests/test_thd.py holds the two within 0.05 dB at tt, without mismatch and on sample 13. On commit db910f3 they read -92.149 and -92.137 dB without mismatch, and -62.213 and -62.212 dB on sample 13. On the netlist of commit 903e1f0, steps from 3.2 us down to 0.025 us gave the same figures within 0.01 dB. tests/test_thd.py also holds the bench's control script to the closed form for a sine with known second and third harmonics within 0.5 dB.

The offset of the NMOS pair alone, with the follower at 3.0 V, minus that of the PMOS pair alone, at 0.3 V, was taken over the 40 samples at tt by `python tests/test_offset_difference.py` on commit 903e1f0. Its sigma is 1.647 mV against the sizing's 1.496 mV, 10 % over, and tests/test_offset_difference.py holds the two within 30 % (R13). The largest difference is 3.86 mV, at sample 11.

| Sample | Offset at 0.3 V (mV) | at 1.65 V (mV) | at 3.0 V (mV) | THD (dB) |
|---|---|---|---|---|
| 1 | 2.86 | 1.97 | 4.59 | -62.4 |
| 11 | -2.86 | -0.26 | 1.00 | -68.0 |

The sample with the worst THD is not the one with the largest difference between the two ends. In sample 1 the offset falls by 0.9 mV from the PMOS pair's region to mid-supply and then rises by 2.6 mV up to 3.0 V, 2.0 mV of it between 2.1 and 2.4 V, as the PMOS pair hands over to the NMOS pair. In sample 11 it moves by 3.9 mV in one direction, spread over 1.8 V. The sizing's figure is the difference between the two ends and does not see the shape between them, so it predicts the spread of THD only roughly. The offsets of this table come from the offset bench run at each level on the same netlist.

## Settling and slew

The amplifier was resized for R29 and R30. The NMOS tail went from 20 to 40 uA, the PMOS tail and the top sources M5 and M6 from 20 to 30 uA, and the NMOS input devices from 70 by 2 um to 30 by 4 um, so that their gm stays near the PMOS pair's while their area still meets the offset target. The faster slew pays for Miller capacitors of 1.24 pF instead of 0.886 pF, and those buy phase margin. Amplifier sizing gives the method. The tables compare `signoff run signoff/dac.toml` on commit c58c4af, before, with the same run on commit 318b8b2, after. step_ladder did not exist on c58c4af, so its columns before come from `signoff sim signoff/dac.toml step_ladder --schematic` with the bench of 318b8b2 on the netlist of c58c4af.

| Corner | Rise before (ns) | Rise after (ns) | Fall before (ns) | Fall after (ns) |
|---|---|---|---|---|
| tt | 173.4 | 124.9 | 161.4 | 142.9 |
| tt_cold | 177.4 | 125.9 | 166.4 | 148.4 |
| tt_hot | 167.9 | 124.9 | 153.4 | 134.9 |
| ss_cold | 198.9 | 143.4 | 189.8 | 169.8 |
| ss_hot | 189.4 | 142.4 | 175.3 | 154.3 |
| ff_cold | 154.4 | 108.4 | 143.6 | 129.1 |
| ff_hot | 146.4 | 107.4 | 133.1 | 116.6 |

| Row | Before | After |
|---|---|---|
| phase_margin, least | 59.3 deg, ff_hot, 1.65 V | 64.0 deg, ff_hot, 1.65 V |
| phase_margin_ladder, least | 58.1 deg, ff_hot, 1.65 V | 62.4 deg, ff_hot, 1.65 V |
| phase_margin_mc, least | 62.9 deg | 68.4 deg |
| dc_gain, least | 75.4 dB | 72.0 dB |
| quiescent_current, greatest | 254.0 uA | 283.5 uA |
| quiescent_current_mc, greatest | 260.9 uA | 289.3 uA |

The falling edge is slower than the rising one because the PMOS pair, with its 30 uA tail, slews alone below about 1.4 V. The sizing's offset-difference sigma moved from 1.499 mV to 1.496 mV. tests/test_step_ladder.py holds the bench's settle_ns at ss_cold to the band crossing found in Python from the waveform the bench writes, within 2 ns. On commit 318b8b2 both read 143.41 ns for the rise and 169.79 ns for the fall. The same test holds the sizing's rising settling within 20 % of the bench at ss_cold and ss_hot (139.2 and 140.5 ns against 143.4 and 142.4 ns) and its slew rate of the NMOS pair alone within 30 % of the bench's slope from 2.3 to 2.7 V (16.1 V/us against 14.9 V/us at ss_cold and 16.8 V/us at ss_hot). The window lies above the sizing's takeover at both corners and below the point where linear settling begins, and the test checks both.

## Phase margin and coupling

`python -m spicetiles.measure.coupling` runs loop_ladder at ff_hot and 1.65 V, the least point, on cells/opamp.spice with one 10 fF capacitor added at a time to a node of the summing circuit or to DN, the middle node of the damping network. The layout can budget its wiring by this table. It is the module's output on commit 1876739.

| Capacitor of 10 fF | Phase margin (deg) | Cost (deg) |
|---|---|---|
| none | 62.79 | |
| STL to ground | 62.72 | 0.07 |
| STR to ground | 62.83 | -0.04 |
| SBL to ground | 62.80 | -0.01 |
| SBR to ground | 62.73 | 0.06 |
| TL to ground | 62.68 | 0.11 |
| BL to ground | 62.61 | 0.18 |
| GP to ground | 62.72 | 0.07 |
| GN to ground | 62.53 | 0.26 |
| DN to ground | 62.53 | 0.26 |
| BL to GN | 61.92 | 0.87 |
| BL to DN | 61.92 | 0.88 |
| TL to GP | 62.31 | 0.48 |
| STL to STR | 62.65 | 0.14 |

A capacitor from BL to GN, from BL to DN or from TL to GP costs three to five times what the same capacitor to ground costs on the costlier of its two nets, so the layout keeps a supply track between each of these pairs. STL to STR costs twice what STL to ground does. STR and SBR carry the Miller capacitors, so small capacitance on them does not move the margin.

DN costs what GN costs, 0.26 deg to ground and 0.88 deg from BL against 0.87 deg, so the layout treats it as a second GN. On commit 1876739 a scratch copy of loop_ladder at the same point, which prints the magnitude of v(DN) / v(GN) in its voltage-injection run, read 1.00 to 1.01 from 10 to 50 MHz and 0.90 at 100 MHz, with the loop's unity gain at 20.5 MHz.

Against the table of commit 318b8b2, whose schematic had no damping network, the margin without coupling rose from 62.41 to 62.79 deg. Every cost that was 0.1 deg or more fell. BL to GN went from 1.06 to 0.87 deg, TL to GP from 0.57 to 0.48 deg, STL to STR from 0.24 to 0.14 deg and GN to ground from 0.30 to 0.26 deg, while GP to ground rose from 0.01 to 0.07 deg. No cost moved by 0.2 deg or more. Between the two runs commit 7bb84e3 added the damping network, raised the top sources to 35 uA and resized the summing mirror, the class-AB devices and the output devices, and commit 58b3858 set the output's quiescent current to 90 uA. These runs do not separate the effects of those changes.

tests/test_coupling.py holds the costs of BL to GN, GN to ground, BL to DN and DN to ground by the loop bench's Tian probe to those of the loop broken with an inductor, tests/cases/open_loop.sp, within 0.3 deg. On commit 1876739 a script that calls `spicetiles.measure.coupling.measure` with the test's placements and benches read 0.95 and 0.91 deg for BL to GN, 0.96 and 0.92 deg for BL to DN, 0.30 and 0.27 deg for GN to ground and 0.31 and 0.28 deg for DN to ground, by the probe and by the broken loop. On commit 318b8b2 BL to GN read 1.20 and 1.15 deg, and GN to ground 0.35 and 0.32 deg.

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

The translinear loops through MABN and MABP set the quiescent current of MON and MOP. The floating source MFN and MFP carries the left summing branch from TL to BL. It was planned as a replica of the class-AB pair with half the branch in each device, but BL sits above GN, so MFN is nearly off and MFP carries almost the whole branch. `python -m spicetiles.measure.classab` runs the follower at 1.65 V with no load at every corner and over 40 mismatch samples at tt, seeds 1 to 40, and sums the drain current of every finger. The tables are its output on commit 1876739, with MON and MOP in one row.

| Figure | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---:|---:|---:|---:|---:|---:|---:|
| MON and MOP (uA) | 89.04 | 88.00 | 90.69 | 86.08 | 88.44 | 82.45 | 92.41 |
| MFN (uA) | 0.15 | 0.09 | 0.24 | 0.19 | 0.36 | 0.04 | 0.14 |
| MFP (uA) | 14.58 | 14.41 | 14.65 | 14.32 | 14.52 | 14.47 | 14.76 |
| MFN share of the branch (%) | 0.99 | 0.64 | 1.58 | 1.31 | 2.44 | 0.26 | 0.93 |

| Figure over the samples | Least | Seed | Mean | Greatest | Seed |
|---|---:|---:|---:|---:|---:|
| MON and MOP (uA) | 80.17 | 11 | 89.40 | 104.43 | 13 |
| MFN (uA) | 0.09 | 39 | 0.14 | 0.20 | 19 |
| MFP (uA) | 13.26 | 1 | 14.58 | 15.85 | 7 |
| MFN share of the branch (%) | 0.63 | 39 | 0.98 | 1.44 | 13 |

With no load MON and MOP carry one current, and MFN and MFP together carry M7's. The lopsided split is acceptable at every corner because the floating source sets no current of the output stage. It only has to pass the left branch with M7 and M11 saturated, which the saturation check shows at all seven corners. The output quiescent current stays within 8 percent of its tt value over the corners, least at ff_cold, and lies between 10 percent below and 18 percent above it over the samples. The gain and phase-margin rows above are met with this split.

Between these tables and those of commit 318b8b2 the sizing lowered the output's quiescent current from 100 to 90 uA and raised the top sources from 30 to 35 uA (The mend). MON and MOP now carry 8.3 to 10.2 uA less at six corners and 17.6 uA less at ff_cold, which went from 2 percent above tt to 7 percent below it. MFP carries 4.7 to 4.9 uA more at every corner. MFN's share rose at every corner and is greatest at ss_hot, 2.44 percent against 1.98 percent before. Over the samples MON and MOP spread from 80.17 to 104.43 uA about a mean of 89.40 uA, where they spread from 88.13 to 103.30 uA about 96.74 uA before. These runs do not show why ff_cold and the greatest sample moved more than the rest.

## Compensation

The sizing first set CM1 and CM2 for 14 MHz with the NMOS pair alone at ss_hot, 0.759 pF each, with a 0.5 pF INP capacitor. On this schematic the loop bench read 54.5 deg and loop_ladder 52.8 deg at ff_hot and 1.65 V, a corner that the sizing's tables do not hold and where the hand model reads about 8 deg high. The sizing then set 12 MHz (0.886 pF) and chose the INP capacitor for 64 deg on its own model (0.75 pF). These variants were compared with `signoff sim signoff/dac.toml BENCH --samples 0 --schematic`, on netlists written for each target by a script outside the repository, with the cascode bias of commit b9dad69.

| Unity gain at ss_hot (MHz) | INP capacitor (pF) | Least phase margin, loop (deg) | Least phase margin, loop_ladder (deg) |
|---|---|---|---|
| 14 | 0.5 | 54.5 | 52.8 |
| 12.5 | 0.5 | 58.0 | 55.3 |
| 12 | 0.5 | 59.2 | 56.2 |
| 12 | 0.75 | 59.2 | 57.8 |
| 11.5 | 0.5 | 60.5 | 57.1 |

The cost was slew rate, and step_ladder later read 198.9 ns at ss_cold against the 200 ns row (R29). With the larger tails of Settling and slew, the sizing sets 9 MHz (1.24 pF). The INP capacitor stayed 0.75 pF until the damping network and the 35 uA top sources of Inner loop and start-up, after which the sizing's model asks for 1.0 pF to hold 68 deg behind the ladder. The layout is to spend about 5 of the 62 deg that the schematic now keeps behind the ladder (R30).

## Inner loop and start-up

Cascoded Miller compensation closes an inner loop on each side of the output stage. On the NMOS side it runs from OUT through CM2 to SBR, through the cascode M12 to GN, and through MON back to OUT. Above gm(M12) / (CM2 + C(SBR)), about 20 MHz, SBR follows OUT through the capacitive divider, so the loop integrates twice, on GN's capacitance and on OUT's load. Its only damping is the resistive part of SBR, 1/gm(M12), which falls as the ring's frequency rises above that corner. The PMOS side through CM1, STR, M8, GP and MOP has the same form. The damping grows with the cascode's gm and falls with the output device's gm and with the Miller capacitor.

### The limit cycle of commit 6e7729c

On the schematic of commit 6e7729c the inner loops had almost no damping, and a supply step, a supply dip or a kick into OUT left the follower in a limit cycle near 120 MHz. The startup bench, `signoff sim signoff/dac.toml startup --schematic --samples 0`, read a ripple of 768 to 1829 mV at 20 of its 21 points, and the ring bench 0.0345 at tt and 1.65 V. The two benches' tables on that schematic are below, each figure the ripple in mV or the damping ratio.

| Corner | startup, 1.3 V | 1.65 V | 2.0 V | ring, 0.3 V | 1.3 V | 1.65 V | 2.0 V | 3.0 V |
|---|---|---|---|---|---|---|---|---|
| tt | 1595.9 | 1610.9 | 1309.2 | 0.064 | -0.014 | 0.034 | 0.075 | 0.378 |
| tt_cold | 1741.7 | 1752.7 | 1430.9 | 0.053 | -0.018 | 0.032 | 0.073 | 0.307 |
| tt_hot | 1168 | 1073.2 | 775.92 | 0.099 | 0.033 | 0.080 | 0.114 | 0.470 |
| ss_cold | 1706.1 | 1811.9 | 1339.7 | 0.046 | -0.018 | 0.028 | 0.067 | 0.302 |
| ss_hot | 1221.3 | 1182.7 | 953.21 | 0.086 | 0.011 | 0.052 | 0.089 | 0.461 |
| ff_cold | 1829.2 | 1774.3 | 1396.1 | 0.062 | -0.018 | 0.035 | 0.079 | 0.311 |
| ff_hot | 976.82 | 768.53 | 0.0058 | 0.119 | 0.073 | 0.124 | 0.151 | 0.484 |

The loop that rings is the NMOS side's, and these runs on that schematic show it. They are scratch decks outside the repository, with the corner lines and the .spiceinit that signoff writes, at tt.

| Probe | Figure |
|---|---|
| ring damping against INP | falls from 0.378 at 3.0 V to -0.014 at 1.3 V, as the 10 kOhm load moves current from MOP into MON, and rises again to 0.064 at 0.3 V, where M12 carries 30 uA in place of 10 uA |
| least \|1 + T\| of the return ratio at each break, INP 1.3 V | MON's gate 0.059, CM2's bottom plate 0.084, CM1's bottom plate 0.112, MOP's gate 0.195, all at 215 MHz |
| the same at 1.65 V | 0.114, 0.141, 0.175 and 0.183, at 187 MHz |
| an ideal 5 kOhm and 100 fF in series from GN to SBR, INP 1.3 V | damping 0.246 |
| the same from GP to STR | damping 0.146 |
| the sizing's model, least damped pole pair at 1.65 V | 228 MHz and 0.002 on the sizing of commit 6e7729c |
| a 3 ns current pulse into OUT at 1.65 V | 20 uA and 100 uA die away, 200 uA and 300 uA leave a cycle of 1.41 V peak to peak |
| the cycle 2.5 to 3.5 us after the supply step at 1.65 V | MON's current from 0.008 uA to 1.82 mA, GN from 0.59 to 1.97 V, SBR from 0.20 to 1.47 V, M12's current from 0.11 to 110 uA about its 10 uA, M8's under 0.5 uA for 5 % of the time |

The operating point is stable, but a large disturbance sees a loop with less damping than a small one. MON's current rises faster than linearly with GN, so over a large swing its mean gain is larger than its gain at the operating point, while the cascodes cut off for part of each period and lose the 1/gm that damps the loop. A disturbance past a threshold between 100 and 200 uA at tt therefore grows until MON switches from off to 1.8 mA and back, which sets the cycle's amplitude. The main loop's phase margin does not measure the inner loop's damping, which is why the ring and startup benches exist.

### The mend

A series RC across M12, RD from GN to DN and CD from DN to SBR, gives the Miller current a second, resistive path into GN at the inner loop's frequency. At the ring it adds to M12's 1/gm and damps the loop. At DC CD is open, so M12's output resistance and the DC gain stay as they were. RD is one res_high_po unit of 1.41 by 30 um, 7.19 kOhm at tt, and CD a MIM capacitor of 100 fF, 6.92 um square. The top sources M5 and M6 went from 30 to 35 uA as well, so the cascodes carry 15 uA in place of 10 uA at mid-supply, which raises M12's gm and so the damping by the same mechanism. With 100 uA in the output, the 5 uA more in each top source put the supply current of one mismatch sample at 301.3 uA in `signoff run signoff/dac.toml` on commit 4294692, over the 300 uA that the repair was to keep, so the output's quiescent current went from 100 to 90 uA. The sizing chooses the network on its own model (Amplifier sizing, Damping network). After the repair the startup bench reads at most 0.0074 mV of ripple and the ring's least damping is 0.283, at ff_cold and 2.0 V (Results on the schematic).

The NMOS side alone needs the network. In scratch runs with 30 uA top sources, 5 kOhm and 100 fF across M12 left 61.8 deg behind the ladder at ff_hot, with a least damping of 0.20 at 1.3 and 2.0 V. A second network of 10 kOhm and 50 fF across M8 raised that to 0.29 and cost a further 0.2 deg, while 35 uA top sources raised it to 0.26 and gave back 0.7 deg.

Three simpler cures were run on scratch copies of commit 6e7729c and left aside. An RC from GN to VSS damps the ring as well, but at the main loop's unity-gain frequency its capacitor loads GN, and 5 kOhm with 300 fF left 54.4 deg behind the ladder at ff_hot. A capacitor of 100 fF from GN to VSS left 0.095 at tt and 1.3 V and 59.4 deg. An RC from GN to OUT, plain Miller with a nulling resistor beside the cascoded capacitors, left 56.9 deg with 5 kOhm and 150 fF.

### Ring and start-up at every point

The tables come from `signoff run signoff/dac.toml` on commit db910f3, with the ring run ending 60 ns after the pulse (R44) and the 2.5 V points of R46. The ring is least damped at 2.5 V at every corner, where the PMOS pair turns off, and most damped at 0.3 and 3.0 V. Every point meets the row's 0.15.

Damping ratio of the ring.

| Corner | 0.3 V | 1.3 V | 1.65 V | 2.0 V | 2.5 V | 3.0 V |
|---|---|---|---|---|---|---|
| tt | 0.421 | 0.333 | 0.338 | 0.315 | 0.222 | 0.454 |
| tt_cold | 0.448 | 0.340 | 0.329 | 0.300 | 0.224 | 0.392 |
| tt_hot | 0.413 | 0.356 | 0.371 | 0.325 | 0.232 | 0.541 |
| ss_cold | 0.509 | 0.360 | 0.346 | 0.299 | 0.221 | 0.394 |
| ss_hot | 0.485 | 0.399 | 0.393 | 0.330 | 0.225 | 0.542 |
| ff_cold | 0.360 | 0.296 | 0.319 | 0.283 | 0.216 | 0.384 |
| ff_hot | 0.356 | 0.340 | 0.368 | 0.325 | 0.242 | 0.540 |

Start-up ripple, the largest of the three events, in uV. The row's limit is 1 mV.

| Corner | 1.3 V | 1.65 V | 2.0 V | 2.5 V |
|---|---|---|---|---|
| tt | 4.0 | 1.4 | 3.7 | 1.7 |
| tt_cold | 1.7 | 2.2 | 3.0 | 0.4 |
| tt_hot | 1.7 | 1.6 | 1.7 | 5.6 |
| ss_cold | 1.3 | 2.9 | 1.4 | 0.6 |
| ss_hot | 4.0 | 3.9 | 3.7 | 6.0 |
| ff_cold | 7.4 | 4.3 | 3.7 | 0.2 |
| ff_hot | 3.6 | 6.2 | 6.3 | 5.4 |

Start-up error, the largest of the three events, in uV. The row's limit is 10 mV.

| Corner | 1.3 V | 1.65 V | 2.0 V | 2.5 V |
|---|---|---|---|---|
| tt | 10 | 12 | 16 | 26 |
| tt_cold | 7 | 8 | 10 | 19 |
| tt_hot | 20 | 27 | 38 | 50 |
| ss_cold | 7 | 8 | 9 | 17 |
| ss_hot | 19 | 26 | 36 | 41 |
| ff_cold | 9 | 11 | 13 | 24 |
| ff_hot | 29 | 40 | 57 | 69 |

The start-up error grows with INP at every corner and is greatest at 2.5 V, 69 uV at ff_hot. The ripple stays under 8 uV everywhere, so no event leaves a cycle at any point.

## Output devices

MON and MOP are sized for the 4-bit end codes at ss_hot (R6). Sized for the 6-bit end codes as well (R19), at the same 0.5 um length, they would be 48.8 um and 35 um wide. The sizing's model accepts that variant with 33 mV of headroom on M12. Its schematic, written from `size_opamp("sky130", ("4-bit", "6-bit"))` on commit daa2a56 by a script outside the repository and run with `signoff sim signoff/dac.toml BENCH --samples 0 --schematic` and the saturation check, left M12 74.5 mV short of saturation at ff_hot and 3.0 V and 19.9 mV short at tt_hot. Its least DC gain was 65.3 dB and its least phase margin 58.4 deg, both at ff_hot. The 6-bit rows are stretch rows, so the block keeps the 4-bit sizing.

## Loop probe

The Tian probe is held to a plain open-loop AC run of the same amplifier at tt and 1.65 V by tests/test_loop_probe.py. The open-loop deck, tests/cases/open_loop.sp, closes the loop for the operating point through 1 GH from OUT to INN and drives INN through 1 F. The gain must agree within 1 dB and the phase margin within 3 deg. On commit 481484f both read 110.20 dB, and the phase margins were 63.33 deg by the probe and 63.78 deg open loop. A copy of the bench with the voltage injection reversed reads -6.0 dB of loop gain, and one with the current injected into INN reads +6.0 dB. Neither loop gain crosses unity, so neither prints a phase margin, and the test reads each missing figure as not a number, which disagrees. Before the junctions, on commit 6abbb82, the second copy crossed unity and read a margin of -6.7 deg.

## Hand analysis against simulation

tests/test_opamp_hand.py holds the sizing script's figures at tt to the loop and slew benches on the schematic. `python tests/test_opamp_hand.py` printed this table on commit 58b3858.

| Figure at tt | Sizing script | Schematic | Difference | Held within |
|---|---|---|---|---|
| DC gain at 0.3 V (dB) | 87.0 | 87.3 | +0.28 dB | 3 dB |
| DC gain at 1.65 V (dB) | 106.0 | 109.0 | +2.95 dB | 3 dB |
| DC gain at 3.0 V (dB) | 82.6 | 90.2 | +7.58 dB | 3 dB, a listed miss |
| DC gain, least of the three points (dB) | 82.6 | 87.3 | +4.72 dB | 3 dB, a listed miss |
| Unity gain, PMOS pair alone at 0.3 V (MHz) | 13.5 | 14.4 | +7 % | 30 % |
| Unity gain, both pairs at 1.65 V (MHz) | 25.1 | 24.9 | -1 % | 30 % |
| Unity gain, NMOS pair alone at 3.0 V (MHz) | 11.5 | 10.9 | -5 % | 30 % |
| Slew rate, both pairs, 0.6 to 1.6 V (V/us) | 28.2 | 35.5 | +26 % | 30 % |
| Slew rate, NMOS pair alone, 2.4 to 2.8 V (V/us) | 16.1 | 17.2 | +6 % | 30 % |

The sizing script prints the least gain of the three points. With 30 uA top sources, on commit 318b8b2, that figure agreed within 1.7 dB, because the model's least point was 0.3 V like the schematic's. With 35 uA its least point is 3.0 V, where the hand gain is 7.6 dB low, so the least gain misses by 4.7 dB and is listed in Known misses as well. The tables hold drain voltages of 0.25 and 0.5 V and none between, and M5 and M6 sit between them there, where the interpolated gds was 1.7 times the simulated one on commit b9dad69. MOP also leaves saturation with OUT at 3.0 V, and the model read its gds 1.5 times high. Rows at 0.35 and 1.0 V, tried in the tables, brought 3.0 V within 1.1 dB but put 0.3 V and the least gain 3.9 dB high, so the tables were left as they are. The case is kept as a strict expected failure and listed in Known misses. The slew windows lie either side of the sizing's takeover voltage at tt, 1.89 V, and the test checks that too. Both pairs slew 26 % faster than the hand figure, 4 % inside the test's bound. The cause of that gap has not been studied.

## Operating point

`python -m spicetiles.measure.saturation` runs an operating point of the follower with no load at ss_cold and ss_hot (or the corners given) at the three common-mode points. It prints each device's saturation margin, |vds| - |vdsat| of finger 0, beside the sizing script's headroom figure of the same device, and exits non-zero when a device that must stay in saturation is short. A pair that is off at a common mode and its tail are not judged there. The output devices are judged at 1.65 V alone, because each leaves saturation as OUT nears its own rail, and the gain rows measure what that costs. The class-AB stacks' headroom is the margin of the source or sink that feeds each stack, MSNS and MSPS.

`python -m spicetiles.measure.saturation tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot` on commit 1876739 found every judged margin positive at all seven corners. The least margins of the summing circuit and the tails over the three common-mode points, in mV, were these.

| Device or stack | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| NMOS tail, MTN | 269 | 271 | 271 | 252 | 251 | 289 | 292 |
| PMOS tail, MTP | 233 | 180 | 314 | 144 | 277 | 215 | 352 |
| M5 and M6 | 87 | 74 | 102 | 72 | 99 | 76 | 104 |
| M9 and M10 | 95 | 81 | 118 | 71 | 109 | 90 | 126 |
| M11 | 445 | 601 | 215 | 632 | 246 | 569 | 185 |
| M12 | 351 | 514 | 113 | 575 | 173 | 451 | 53 |

The cascode bias diodes hold the mirror devices 0.08 V above their saturation voltage at tt. With 0.15 V, on commit b9dad69, M12 was 26 mV short of saturation at ff_hot with the follower at 3.0 V, because GN, the gate of MON, falls with temperature while M12's source follows VCN. The sizing's tables hold no hot corner but ss_hot, so the hand headroom did not see it. A trial of the resized amplifier with the NMOS cascodes at gm/Id 14 and 0.10 V, built from an uncommitted working tree and run with the saturation script, left M12 40 mV short at ff_hot and 3.0 V. The NMOS cascodes are therefore sized at gm/Id 16 with 0.08 V, which lowers VCN. The least margins are then 53 mV for M12 at ff_hot and 3.0 V, 71 mV for M10 and 72 mV for M5 at ss_cold and 0.3 V. tests/test_saturation.py runs the check at every corner.

Against the table of commit 318b8b2, M11 gained 37 to 67 mV and M12 16 to 30 mV at every corner, M12 from 26 to 53 mV at ff_hot. The PMOS tail lost 2 to 4 mV, M5, M6, M9 and M10 moved by 4 mV or less, and the NMOS tail did not move. Between the two runs commit 7bb84e3 resized, among other devices, the summing mirror, its cascodes and MBCN, the diode that sets VCN.
