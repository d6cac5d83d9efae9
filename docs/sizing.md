# Amplifier sizing

The rail-to-rail amplifier and the 4-bit ladder are sized as code in spicetiles/sizing/, before either is drawn. The sizing reads gm/Id tables of the two 3.3 V devices and a resistance table of res_high_po, sizes every device at tt from the current budget, and then predicts each figure at the four tabulated corners from the same sizes. `size_opamp()` returns an OpampSizing and `size_ladder()` a LadderSizing, the frozen objects that the block generators take. `python -m spicetiles.sizing` prints the report at the end of this page and exits non-zero when the sizing is refused.

## Tables

`python -m spicetiles.sizing.tables` sweeps both devices with the kit's models at tt (27 C), ss_cold, ss_hot and ff_cold, the corners of the same names in the specification, with the passive corner swapped in as signoff does. Each corner of each device is one ngspice run on one thread, and the whole set takes about five seconds. The device is one finger 5 um wide (nf = 1), because the kit shifts a device's threshold at a corner by an amount that depends on the instance width, and the extracted netlist gives every finger its own instance (R17). The lengths are 0.5, 1, 2 and 4 um, and the gate-source voltage runs from 0 to 3.3 V in 50 mV steps at these biases.

| vds (V) | vsb (V) | Used for |
|---|---|---|
| 0.05 | 0 | on-resistance of the output devices at the end codes and of the ladder switches |
| 0.25 | 0 | gds near the knee of a cascode |
| 0.5 | 0 | current sources and mirrors under a cascode, and the drain-voltage dependence of current and gds |
| 1.65 | 0, 0.5, 1.0, 2.0, 2.5 | saturated devices, among them the input pairs and stacked devices with body effect |

Each row holds the current density id/W in A/um, gm/Id, gds/Id and gmb/Id in 1/V, the threshold and the saturation voltage in V, and the charge derivatives dQ/dV among gate, drain and source per um of width. The operating-point capacitances of the kit's BSIM4 model leave out the overlap capacitance, so the charges come from an AC run at 1 MHz at every gate voltage, on three copies of each device driven on the gate, the drain and the source. Voltages and currents are magnitudes, so a pfet table reads like an nfet table. res_high_po.csv holds one unit of 1.41 and of 2.85 um width and 5 to 80 um length at each corner.

A lookup interpolates the logarithm of the current and every other figure linearly in vgs, and the length in log L. A length, bias or current outside a table, a corner without a table and a kit other than sky130 are refused.

## Circuit

| Group | Devices | Connection |
|---|---|---|
| Bias | MB1, MB2, MB3 | MB1 is the diode that sinks IBIAS and the unit of every NMOS sink. MB2 feeds MB3, the unit of every PMOS source. |
| Input pairs | MIN with tail MTN, MIP with tail MTP | The NMOS pair's drains are STL and STR, the drains of M5 and M6, and the PMOS pair's drains SBL and SBR, the drains of M9 and M10. The INP device of each pair drives the right-hand branch. |
| Top summing circuit | M5, M6 with cascodes M7, M8 | M8's drain is GP, the gate of MOP. |
| Bottom summing mirror | M9, M10 with cascodes M11, M12 | M9 and M10 take their gates from BL, the drain of M11, and M12's drain is GN, the gate of MON. |
| Class-AB control | MABN, MABP | between GP and GN, gates on VABN and VABP |
| Floating source | MFN, MFP | replica of the class-AB pair in the left branch, between TL and BL |
| Class-AB stacks | MSN1 and MSN2 fed by MSNS, MSP1 and MSP2 fed by MSPS | VABN is two NMOS gate-source voltages above VSS, VABP two PMOS ones below VDD |
| Cascode bias | MBCN fed by MBCNS, MBCP fed by MBCPS | diodes that set VCN and VCP |
| Output | MON, MOP | |
| Compensation | CM1 from OUT to STR, CM2 from OUT to SBR | cascoded Miller compensation |
| Damping network | RD from GN to DN, CD from DN to SBR | a series RC across the cascode M12 that damps the compensation's inner loop |
| Ladder | MCN and MCP, MLN and MLP for each bit, MLT, res_high_po units, and a capacitor from INP to VSS | leg drivers, MLN to VSS and MLP to VREF, fed from the bit's complement that MCN and MCP make, and MLT, the size of MLN, always on in the terminating leg |

INSTANCES in spicetiles/sizing/opamp.py lists every instance with its drain, gate, source and body. MABP, MFP, MSP1 and MSP2 sit in n-wells tied to their sources, so the PMOS translinear loop has no body effect and the PMOS stack keeps its headroom at ss_cold (R5). Every other body is on its rail.

## Method

Each current source and mirror is sized at tt for a chosen gm/Id and length, and every width is a whole number of fingers of at most 5 um on a 10 nm step. M9 to M12 are sized in the units of the CascodeMirror that draws them, two fingers a unit, and the kit's gds depends on the finger width. The unit count is the least that keeps the wider of M9 and M11 within 5 um a finger. With an odd count in both branches the mirror splits every unit of M9 and M10 in two, and the sizing lists the fingers it draws. The choices are constants at the top of spicetiles/sizing/opamp.py.

| Devices | L (um) | gm/Id at tt (1/V) | Current |
|---|---|---|---|
| NMOS sinks and PMOS sources, units of MB1 and MB3 | 4 | 8 | 5 uA a unit, 20 uA in each stack and cascode bias branch, 40 uA in the NMOS tail, 30 uA in the PMOS tail, 35 uA in M5 and M6 |
| M9, M10 | 4 | 6 | 30 uA at mid-supply |
| Cascodes | 1 | 14 (PMOS) and 16 (NMOS) | 15 uA at mid-supply |
| Class-AB pair and floating source | 1 | 14 | 7.5 uA each at mid-supply |
| Output devices, and the stack devices MSN1 and MSP1 that copy them | 0.5 | from the end codes | 90 uA at tt, 20 uA in the stack |
| Input pairs | 4 (NMOS) and 2 (PMOS) | from the offset target | 20 uA (NMOS) and 15 uA (PMOS) a side |

The figures follow from these relations.

- The offset difference between the NMOS pair alone (3.0 V) and the PMOS pair alone (0.3 V) has the variance 2 sn^2 / (W L)_n + 2 sp^2 / (W L)_p of the two pairs, plus, for each summing device k, (gm_k,n / gm_n - gm_k,p / gm_p)^2 times its own threshold variance. sn and sp are the kit's sw_mm_vth0, one device's sigma (R13). A summing device's error current is read through the pair that conducts, at that region's currents, so a current that stays the same in both regions and meets equal pair gm adds nothing. The input pairs are the even finger counts of least input capacitance that keep the difference at 1.5 mV or less (R1).
- The NMOS pair conducts above Vgs(MIN) + Vdsat(MTN) and the PMOS pair below VDD - Vsg(MIP) - Vdsat(MTP), each with its source-bulk voltage set by its tail. A corner where the second is below the first is refused as a common-mode gap (R4). The report also prints the plan's sum of the four voltages, which is to stay under 3.0 V at ss_cold.
- The output current solves Vgs(MON) + Vgs(MABN) = Vgs(MSN1) + Vgs(MSN2) and Vsg(MOP) + Vsg(MABP) = Vsg(MSP1) + Vsg(MSP2) for the split of the branch current between MABN and MABP at which MON and MOP carry one current. A diode and an output device of 0.5 um are read at their own drain voltage, the logarithm of the current moving linearly with vds between the 0.5 V and 1.65 V rows, because their drain conductance is large. MSN1 and MSP1 are sized for the output's gate voltage at 1.65 V.
- Every stack, cascode, tail and class-AB device has its headroom above its saturation voltage at every corner and common-mode point where it conducts, and a negative one is refused (R5).
- The cascode bias diodes MBCN and MBCP hold the mirror devices M9, M10, M5 and M6 0.08 V above their saturation voltage at tt and 0.3 V. M9's margin comes out of M12's headroom, which falls with heat at 3.0 V while M9's falls with cold. 0.15 V left M12 26 mV short of saturation at ff_hot on the amplifier's schematic on commit b9dad69, and Amplifier, Operating point, gives the trial that set the NMOS cascodes' gm/Id.
- The loop gain is a nodal solve of the whole amplifier, every instance with the gm, gmb, gds and charge matrix of the tables at its own current and source-bulk voltage, 2 pF on OUT and the loop broken at INN. gds is moved to the device's own drain voltage along the rows at 0.25, 0.5 and 1.65 V. The model leaves out the source and drain junctions that the schematic carries (Amplifier, Junctions). The non-dominant pole is given as the one pole that would give the same margin, unity gain times tan(PM).
- Behind the ladder, INP is driven through the unit R at each corner, with the INP capacitor to VSS, so the INP gates and the tails that follow INN load the ladder inside the loop (R12, R22).
- Both pairs slew at (Itail,n + Itail,p) / (CM1 + CM2) until the output passes the takeover, where the PMOS pair's tail runs out of room with the whole tail current in one device. Above it the NMOS pair slews alone at Itail,n / (CM1 + CM2) (R23). The falling edge is the mirror image, with the PMOS pair alone below the NMOS pair's takeover. Slewing ends within x = Itail / gm of the final value, and linear settling to 0.5 LSB takes (CM1 + CM2) / gm times ln(x / 0.5 LSB), with the gm of the pair that finishes. The INP node, the unit R times the INP capacitor and the INP gates, needs tau ln(3.094 V / 0.5 LSB), and an edge takes the slower of the node and the amplifier. The sizing evaluates both edges at ss_cold and ss_hot, the tabulated corners with high R and C, and holds the slower rising edge to 145 ns, because the model read the step_ladder bench up to 3 % short (R29).
- CM1 and CM2 are set for a unity-gain frequency of 9 MHz for the NMOS pair alone at ss_hot, by gm / 2 pi (CM1 + CM2). The target was 14 MHz until the schematic read 54.5 degrees at ff_hot, a corner the tables do not cover, and then 12 MHz until the layout study of R30 asked for 62 degrees on the schematic behind the ladder. Amplifier gives the schematic's figures.
- VOL and VOH at the end codes at ss_hot use the on-resistance of the triode table at 50 mV, with the gate at the limit where the summing devices leave saturation less 50 mV across the class-AB device. The output devices are sized for 80 % of the 4-bit budget (R6).
- The ladder's levels come from a nodal solve of the R-2R network with the switch on-resistances. The unit is the longest 1.41 um unit on a 0.5 um step that stays at 10 kOhm or less at tt, the switches are sized for 1 % of 2R at ss_hot (R3), and the INP capacitor is the least multiple of 0.25 pF that keeps 64 degrees behind the ladder at every corner and common-mode point. The target was raised from 60 degrees when the schematic at ff_hot showed the model reading the margin behind the ladder about 7 degrees high.

The model is held to 68 degrees of phase margin, alone and behind the ladder. The schematic reads up to 7 degrees less at ff_hot, and the layout is to spend about 5 degrees of what remains above the 55 degree row (R30).

The junctions are left out of the model because they cost less agreement than the model already lacks at the fast corners. At the twelve tabulated points of corner and common mode, the model's phase margin stood -0.6 to 7.6 deg above the schematic's without junctions, on commit 23b055e, and 0.0 to 8.1 deg above it with them, on commit 481484f. Behind the ladder the spans were -0.9 to 6.1 deg and -0.5 to 6.6 deg. The junctions moved the schematic's margins by 0.1 to 0.8 deg, and the largest gap, at ff_cold, is the one the compensation targets above already allow for. Both schematic runs are `signoff run signoff/dac.toml`.

## Damping network

The cascoded Miller compensation closes an inner loop through each Miller capacitor, its cascode and its output device, and on the schematic of commit 6e7729c the NMOS side's loop rang near 190 MHz with almost no damping (R33, Amplifier, Inner loop and start-up). The sizing damps it with RD and CD in series across M12 and with 35 uA in the top sources, which puts 15 uA in the cascodes at mid-supply.

The model finds the ring as a pole of the follower. It ties INN to OUT in the nodal matrices of the loop gain, adds 2 pF and the bench's 10 kOhm on OUT, and takes the eigenvalues of G^-1 C, whose inverses with the sign changed are the poles. The ring is the least damped pair above 50 MHz, and its damping ratio is -Re(s) / \|s\|. The network's capacitor is the least multiple of 25 fF, with the res_high_po length of 10 to 40 um at 1.41 um width that damps best, whose least ring damping over the four tabulated corners at 1.65 V is 0.3 or more. That gives 100 fF and a 1.41 by 30 um unit, 7.19 kOhm at tt. The row is 0.15, and the model's target is twice that because the model carries no load current, so it does not see the 1.3 and 2.0 V points where the 10 kOhm load moves current into one output device.

The model reads the ring without the network at 0.096 to 0.099 at 1.65 V on the resized amplifier, and it read 0.002 at tt on the sizing of commit 6e7729c, where the ring bench read 0.034. With the network it reads 0.305 to 0.331 at 1.65 V at the four tabulated corners, against 0.319 to 0.393 from the ring bench at the seven corners in `signoff run signoff/dac.toml` on commit 58b3858. The output's quiescent current is 90 uA, down from 100 uA, so that the supply current stays under 300 uA over the mismatch samples with the 35 uA top sources. The model leaves out the junctions, the load's current and every large-signal effect, so it sizes the network for small signals alone, and the startup bench is the check that no cycle remains. tests/test_sizing.py holds the choice to the least capacitor by checking that one step less misses the target at every length, and refuses a target that no capacitor reaches.

## Where the plan moved

The budget is 278 to 283 uA from VDD over the tabulated corners, against about 235 uA in the plan. It counts IBIAS and MB2, the two cascode bias branches and two stacks at 20 uA each, the 30 uA PMOS tail, the two 35 uA top sources, which also carry the 40 uA NMOS tail, and about 90 uA in the output, which rises with the output's drain voltage at the common-mode extremes. The stacks and the cascode bias diodes carry 20 uA rather than 5 uA so that no finger is narrower than 2.7 um, because the tables hold one 5 um finger and the kit's threshold depends on the width. The mirrors are taken as ideal here.

The tails are larger than the plan's because settling, not bandwidth, sets them. The NMOS pair alone slews at 16.1 V/us and both pairs at 28.2 V/us, against about 25 V/us in the plan, and the unity-gain frequency of the NMOS pair alone at ss_hot is 8.5 MHz against about 20 MHz. The 40 uA NMOS tail raises the rate of the last and slowest part of the rising edge. The NMOS input devices are 4 um long, which lowers their gm/Id and so raises the ratio of slew rate to unity-gain frequency, 2 / (gm/Id) for one pair. The report's table of Miller capacitors shows 12 MHz giving 63.7 degrees behind the ladder and 106 ns at ss_hot, and 9 MHz 68.7 degrees and 141 ns, with the 1.0 pF INP capacitor. The schematic reads the phase margin up to 7 degrees lower at ff_hot, so 9 MHz is the one that leaves 62 degrees there. The falling edge is predicted at 171 ns at ss_hot, within the 200 ns stretch row.

The output devices hold the 4-bit end-code budget but not the 6-bit one of R19. Sized for the 6-bit budget as well, 0.5 um output devices are 48.8 and 35 um wide. The model accepted them on commit daa2a56 with a least phase margin of 65.4 degrees, but their gates sat so low that M12 kept only 33 mV of headroom at ss_hot and 3.0 V. On the amplifier's schematic with these devices, M12 was 74.5 mV short of saturation at ff_hot and 3.0 V and 19.9 mV short at tt_hot, and the least DC gain fell to 65.3 dB at ff_hot. That netlist was written by a script outside the repository and run on commit daa2a56 with `signoff sim signoff/dac.toml BENCH --samples 0 --schematic` and the saturation script. Amplifier gives the schematic's figures. 1 um output devices, 102 and 73 um wide, left 60.1 degrees then, 5.1 degrees above the 55 degree row and less than the 8 degrees by which the schematic at ff_hot read under the model. Both outcomes are printed in the report, with the resized amplifier's figures. The 6-bit rows are stretch rows, while saturation (R5) and phase margin are binding, so the 6-bit end codes stay open.

No unit of the allowed range holds 64 degrees behind the ladder without a capacitor, as the last table of the report shows. Even the 5 um unit of 1.43 kOhm, which draws 1.26 mA from VREF and needs a 273 um PMOS switch, leaves 62.0 degrees. The sizing therefore uses the plan's fallback, a 1.0 pF capacitor from INP to VSS, with a unit of 1.41 by 42 um, 9.95 kOhm at tt. The same tables give 10.30 kOhm at tt, 12.33 kOhm at ss_hot and 8.60 kOhm at ff_cold for the design review's unit of 1.41 by 43.5 um, within 1.3 % of the figures of R22.

The input pairs are 120 um2 (NMOS, 30 by 4 um) and 360 um2 (PMOS, 180 by 2 um) a device rather than about 300 um2 each, because the PMOS mismatch coefficient is larger and its Cgs per area smaller. The summing circuit adds 0.56 mV in quadrature to the offset difference, and the total is 1.496 mV against the 1.5 mV target, 1.499 mV before the tails were resized.

## Checks

These figures are held to a separate ngspice run or to a hand value by unit tests. The settling time, the slew rates, the overlap and the offset difference are not compared with a simulation here; the amplifier's schematic benches compare them.

| Check | Test | Result on commit daa2a56 |
|---|---|---|
| gm/Id of the tables against a separate operating point, nfet at ss_hot and pfet at tt | tests/test_sizing_tables.py | ratios 1.000002 and 0.99998, held within 5 % |
| Cgs of a 300 um2 input device against the operating point of tests/cases/input_capacitance.sp at tt, which leaves out the overlap | tests/test_sizing_tables.py | ratios 1.107 (nfet) and 1.131 (pfet), held within 20 % |
| Gate-drain charge of the nfet at tt in saturation against the overlap capacitance cgdo of the kit's model card, 0.2755 fF/um | tests/test_sizing_tables.py | 0.300 fF/um, held within 20 % |
| Regenerated nfet tt and resistance tables against the committed ones | tests/test_sizing_tables.py | equal line for line |
| Unity-gain frequency of one pair at tt against gm / 2 pi (CM1 + CM2) | tests/test_sizing.py | 0.944 (NMOS pair) and 0.981 (PMOS pair) of the hand value, held within 30 % |
| DNL at the 7 to 8 carry against -4.33 Ron / 2R of the design review | tests/test_sizing.py | within 0.4 % at 100 and 250 Ohm, held within 10 % |
| Loop of the whole amplifier at 1.65 V against an ngspice AC run of the same instances, at tt and ss_hot, alone and behind the ladder unit | tests/test_sizing_simulated.py | in the table below, held within 15 % for unity gain and 5 degrees |
| DC gain of the same runs without the ladder | tests/test_sizing_simulated.py | in the table below, held within 3 dB |
| Current from VDD and M9's headroom against an operating point of the whole amplifier at ss_cold and 0.3 V, and at tt and 1.65 V | tests/test_sizing_simulated.py | in the table below, held within 10 % and 50 mV |
| Output quiescent current against an operating point of the stacks, the class-AB pair and the output devices with ideal branch sources, at tt and ss_hot | tests/test_sizing_simulated.py | in the table below, held within 10 % |
| VOL and VOH of the 4-bit end codes at ss_hot against an operating point of each output device | tests/test_sizing_simulated.py | in the table below, held within 15 % |
| Damping and frequency of the follower's ring at tt and 1.65 V against the ring bench | tests/test_ring.py | 0.319 and 188 MHz against 0.338 and 147 MHz on commit 58b3858, held within 30 % |

| Figure at 1.65 V | Sizing, tt | ngspice, tt | Sizing, ss_hot | ngspice, ss_hot |
|---|---|---|---|---|
| Unity-gain frequency (MHz) | 28.3 | 28.8 | 22.5 | 23.6 |
| Phase margin (deg) | 66.4 | 64.6 | 65.9 | 64.3 |
| Unity-gain frequency behind the ladder unit and the INP capacitor (MHz) | 24.4 | 24.9 | 19.5 | 20.4 |
| Phase margin behind the ladder unit and the INP capacitor (deg) | 65.3 | 63.8 | 64.5 | 63.4 |
| DC gain (dB) | 109.0 | 110.2 | 103.2 | 102.8 |
| Current from VDD (uA) | 251.0 | 247.9 | 250.3 | 249.1 |
| Output quiescent current (uA) | 101.0 | 96.8 | 100.3 | 96.2 |

| Figure | Sizing | ngspice |
|---|---|---|
| Current from VDD at ss_cold and 0.3 V (uA) | 226.4 | 217.8 |
| Headroom of M9 at ss_cold and 0.3 V (mV) | 70 | 84 |
| VOL at ss_hot sinking 165 uA (mV) | 39.97 | 39.80 |
| VOH at ss_hot sourcing 144 uA (V) | 3.1752 | 3.1713 |

The ngspice figures come from the decks of tests/test_sizing_simulated.py run on commit daa2a56. The whole-amplifier deck feeds IBIAS as an ideal 5 uA from VDD, so its current from VDD includes it. At ss_hot M12 sits 0.36 V from its source, and at tt M5 and M6 sit 0.37 V from theirs, between the tables' drain rows. The gain holds within 3 dB at both corners only because the tables have a row at 0.25 V.

## Report

Printed by `python -m spicetiles.sizing` on commit 59bbefd.

Devices, sized at tt. Currents at 1.65 V common mode; the pairs' current is one side's.

| Device | Type | W (um) | L (um) | Fingers | Finger W (um) | Body | Current at tt (uA) | Role |
|---|---|---|---|---|---|---|---|---|
| MB1 | n | 7.36 | 4 | 2 | 3.68 | rail | 5.0 | IBIAS diode, unit of every NMOS sink |
| MB3 | p | 18.8 | 4 | 4 | 4.7 | rail | 5.0 | PMOS bias diode, unit of every PMOS source |
| MB2 | n | 7.36 | 4 | 2 | 3.68 | rail | 5.0 | sink feeding MB3 |
| MTN | n | 58.88 | 4 | 16 | 3.68 | rail | 40.0 | NMOS pair tail |
| MTP | p | 112.8 | 4 | 24 | 4.7 | rail | 30.0 | PMOS pair tail |
| M5 | p | 131.6 | 4 | 28 | 4.7 | rail | 35.0 | top summing source, left |
| M6 | p | 131.6 | 4 | 28 | 4.7 | rail | 35.0 | top summing source, right |
| MSNS | p | 75.2 | 4 | 16 | 4.7 | rail | 20.0 | source feeding the NMOS class-AB stack |
| MSPS | n | 29.44 | 4 | 8 | 3.68 | rail | 20.0 | sink feeding the PMOS class-AB stack |
| MBCNS | p | 75.2 | 4 | 16 | 4.7 | rail | 20.0 | source feeding the NMOS cascode bias |
| MBCPS | n | 29.44 | 4 | 8 | 3.68 | rail | 20.0 | sink feeding the PMOS cascode bias |
| M9 | n | 24.64 | 4 | 8 | 3.08 | rail | 30.0 | bottom summing mirror, input |
| M10 | n | 24.64 | 4 | 8 | 3.08 | rail | 30.0 | bottom summing mirror, output |
| M7 | p | 42.39 | 1 | 9 | 4.71 | rail | 15.0 | top cascode, left |
| M8 | p | 42.39 | 1 | 9 | 4.71 | rail | 15.0 | top cascode, right |
| M11 | n | 30.16 | 1 | 8 | 3.77 | rail | 15.0 | bottom cascode, left |
| M12 | n | 30.16 | 1 | 8 | 3.77 | rail | 15.0 | bottom cascode, right |
| MBCN | n | 3.62 | 4 | 1 | 3.62 | rail | 20.0 | NMOS cascode bias diode |
| MBCP | p | 14.73 | 4 | 3 | 4.91 | rail | 20.0 | PMOS cascode bias diode |
| MABN | n | 8.3 | 1 | 2 | 4.15 | rail | 7.3 | class-AB control, NMOS |
| MABP | p | 22.85 | 1 | 5 | 4.57 | source | 7.7 | class-AB control, PMOS |
| MFN | n | 8.3 | 1 | 2 | 4.15 | rail | 0.2 | floating source, NMOS |
| MFP | p | 22.85 | 1 | 5 | 4.57 | source | 14.8 | floating source, PMOS |
| MON | n | 14.7 | 0.5 | 3 | 4.9 | rail | 91.0 | output, NMOS |
| MOP | p | 13.08 | 0.5 | 3 | 4.36 | rail | 91.0 | output, PMOS |
| MSN1 | n | 4.22 | 0.5 | 1 | 4.22 | rail | 20.0 | NMOS stack, lower |
| MSN2 | n | 22.15 | 1 | 5 | 4.43 | rail | 20.0 | NMOS stack, upper |
| MSP1 | p | 3.21 | 0.5 | 1 | 3.21 | source | 20.0 | PMOS stack, upper |
| MSP2 | p | 60.97 | 1 | 13 | 4.69 | source | 20.0 | PMOS stack, lower |
| MIN | n | 30 | 4 | 6 | 5 | rail | 20.0 | NMOS input pair, each side |
| MIP | p | 170 | 2 | 34 | 5 | rail | 15.0 | PMOS input pair, each side |
| MLN | n | 12.93 | 0.5 | 3 | 4.31 | rail |  | leg switch to VSS |
| MLP | p | 38.8 | 0.5 | 8 | 4.85 | rail |  | leg switch to VREF |
| MCN | n | 1 | 0.5 | 1 | 1 | rail |  | bit complement, pull-down |
| MCP | p | 2 | 0.5 | 1 | 2 | rail |  | bit complement, pull-up |

Miller capacitors CM1 and CM2: 1.24 pF each.

Damping network across M12: RD, res_high_po 1.41 by 30 um, 7.19 kOhm at tt, and CD, 100 fF.

Figures at each tabulated corner, with 2 pF on OUT.

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| DC gain, least of the three points (dB) | 82.6 | 87.5 | 79.3 | 86.2 |
| Unity gain, PMOS pair alone at 0.3 V (MHz) | 13.5 | 14.9 | 11.7 | 15.2 |
| Unity gain, both pairs at 1.65 V (MHz) | 25.1 | 29.6 | 20.2 | 30.0 |
| Unity gain, NMOS pair alone at 3.0 V (MHz) | 11.5 | 14.7 | 8.6 | 14.9 |
| Non-dominant pole at 1.65 V, unity gain times tan(PM) (MHz) | 71 | 86 | 54 | 87 |
| Phase margin, least of the three points (deg) | 70.6 | 71.1 | 69.7 | 71.0 |
| Phase margin behind the ladder, least (deg) | 69.8 | 71.0 | 68.7 | 70.2 |
| Phase margin behind the ladder without the INP capacitor, least (deg) | 60.5 | 60.9 | 59.5 | 61.0 |
| Quiescent current from VDD, greatest (uA) | 281 | 278 | 280 | 283 |
| Output quiescent current at 1.65 V (uA) | 91 | 88 | 90 | 93 |
| Slew rate, both pairs, output below the takeover (V/us) | 28.2 | 28.2 | 28.2 | 28.2 |
| Slew rate, NMOS pair alone, output above the takeover (V/us) | 16.1 | 16.1 | 16.1 | 16.1 |
| Takeover of the slewing pairs (V) | 1.89 | 1.77 | 1.94 | 1.87 |
| Common-mode overlap of the pairs (mV) | 632 | 489 | 668 | 632 |
| Pairs' gate voltages and tails' saturation voltages, summed (V) | 2.67 | 2.81 | 2.63 | 2.67 |
| Least headroom (mV) | 81 (M5 and M6 at 0.3 V) | 55 (M9 and M10 at 0.3 V) | 96 (M9 and M10 at 0.3 V) | 66 (M5 and M6 at 0.3 V) |

Miller capacitors for other unity-gain frequencies of the NMOS pair alone at ss_hot, with the ladder's unit and INP capacitor ahead of the follower.

| Unity gain (MHz) | CM1 and CM2 (pF) | Least phase margin behind the ladder (deg) | Slowest rising settling (ns) |
|---|---|---|---|
| 12 | 0.933 | 63.7 (ss_hot at 1.65 V) | 106 (ss_hot) |
| 10 | 1.12 | 67.1 (ss_hot at 1.65 V) | 127 (ss_hot) |
| 9 | 1.24 | 68.7 (ss_hot at 1.65 V) | 141 (ss_hot) |

Ring of the follower, the least damped pole pair above 50 MHz with 2 pF and 10 kOhm on OUT.

| Corner | Common mode (V) | Without RD and CD (MHz) | Damping | With them (MHz) | Damping |
|---|---|---|---|---|---|
| tt | 0.3 | 286 | 0.266 | 159 | 0.563 |
| tt | 1.65 | 234 | 0.097 | 188 | 0.319 |
| tt | 3 | 217 | 0.295 | 197 | 0.338 |
| ss_cold | 0.3 | 335 | 0.268 | 192 | 0.643 |
| ss_cold | 1.65 | 275 | 0.099 | 232 | 0.312 |
| ss_cold | 3 | 255 | 0.287 | 234 | 0.325 |
| ss_hot | 0.3 | 225 | 0.291 | 122 | 0.571 |
| ss_hot | 1.65 | 188 | 0.096 | 148 | 0.331 |
| ss_hot | 3 | 170 | 0.291 | 154 | 0.353 |
| ff_cold | 0.3 | 355 | 0.254 | 201 | 0.562 |
| ff_cold | 1.65 | 281 | 0.098 | 230 | 0.305 |
| ff_cold | 3 | 270 | 0.286 | 248 | 0.313 |

Headroom above saturation in mV, least of the three common-mode points where the device conducts.

| Stack or device | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| NMOS tail | 261 | 242 | 245 | 281 |
| PMOS tail | 226 | 132 | 273 | 205 |
| NMOS stack and MSNS | 943 | 745 | 974 | 954 |
| PMOS stack and MSPS | 740 | 486 | 849 | 701 |
| M5 and M6 | 81 | 61 | 98 | 66 |
| M7 | 630 | 860 | 444 | 749 |
| M8 | 650 | 880 | 471 | 764 |
| M9 and M10 | 83 | 55 | 96 | 73 |
| M11 | 448 | 633 | 246 | 572 |
| M12 | 345 | 570 | 166 | 448 |
| MABN and MABP | 828 | 624 | 851 | 829 |
| MFN and MFP | 746 | 592 | 762 | 765 |

Settling of the follower behind the ladder's unit and INP capacitor, step from 0 to 3.094 V and back, at the tabulated corners with high R and C.

| Corner | NMOS pair alone (V/us) | PMOS pair alone (V/us) | Rising takeover (V) | Falling takeover (V) | INP node tau (ns) | Rise slewing (ns) | Rise linear (ns) | Rise settling (ns) | Fall slewing (ns) | Fall linear (ns) | Fall settling (ns) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 16.1 | 12.1 | 1.77 | 1.41 | 17.5 | 134 | 5 | 139 | 166 | 2 | 168 |
| ss_hot | 16.1 | 12.1 | 1.94 | 1.45 | 19.0 | 123 | 18 | 141 | 165 | 6 | 171 |

The slowest rising edge settles in 141 ns at ss_hot, the slowest falling edge in 171 ns at ss_hot.

Sigma of the offset difference at tt, from the kit's sw_mm_vth0 as one device's sigma.

| Part | Sigma (mV) |
|---|---|
| NMOS pair | 1.059 |
| PMOS pair | 0.920 |
| top sources M5 and M6 | 0.128 |
| bottom mirror M9 and M10 | 0.479 |
| Offset difference, NMOS pair alone minus PMOS pair alone | 1.488 |

Output at the end codes at ss_hot.

| Ladder | Sink (uA) | VOL (mV) | VOL budget (mV) | Source (uA) | VOH (V) | VOH budget (V) | Meets |
|---|---|---|---|---|---|---|---|
| 4-bit | 165 | 40.0 | 50 | 144 | 3.175 | 3.144 | yes |
| 6-bit | 165 | 40.0 | 15 | 160 | 3.161 | 3.235 | no |

Output devices sized for the 6-bit end codes as well as the 4-bit ones.

| Output L (um) | MON W (um) | MOP W (um) | Outcome |
|---|---|---|---|
| 0.5 | 49 | 34.93 | least phase margin 69.4 deg |
| 1 | 102.9 | 73.05 | least phase margin 65.8 deg |

Ladder unit: res_high_po 1.41 um wide and 42 um long; R is one unit and 2R two in series.
Leg switches MLN and MLP and the bit complement inverter MCN and MCP are in the device table. INP capacitor to VSS: 1.00 pF.

| Corner | R (kOhm) | NMOS switch (Ohm) | PMOS switch (Ohm) | Switch share of 2R (%) | DNL at 7 to 8 (LSB) | INL (LSB) | DNL (LSB) | Pole of R and INP gates (MHz) | VREF current, greatest (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.95 | 168 | 181 | 0.91 | -0.038 | 0.025 | 0.038 | 54 | 181 |
| ss_cold | 10.92 | 140 | 157 | 0.72 | -0.029 | 0.020 | 0.029 | 48 | 165 |
| ss_hot | 11.91 | 238 | 238 | 1.00 | -0.043 | 0.026 | 0.043 | 45 | 151 |
| ff_cold | 8.31 | 130 | 141 | 0.85 | -0.035 | 0.023 | 0.035 | 64 | 217 |


Units of 1.41 um width, without the INP capacitor. The phase margin is the least over the corners and common-mode points.

| Unit length (um) | R at tt (kOhm) | Phase margin behind the ladder (deg) | NMOS switch W (um) | PMOS switch W (um) | VREF current at tt, greatest (uA) |
|---|---|---|---|---|---|
| 42 | 9.95 | 59.5 | 12.93 | 38.8 | 181 |
| 20 | 4.88 | 62.3 | 26.4 | 79.2 | 369 |
| 10 | 2.58 | 65.1 | 50.05 | 150.35 | 699 |
| 5 | 1.43 | 67.0 | 90.82 | 272.8 | 1261 |
