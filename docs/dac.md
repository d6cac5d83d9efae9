# DAC

dac4 is the LO tuning DAC, a 4-bit voltage-mode R-2R ladder, ladder4, driving the amplifier of Amplifier as a unity-gain follower. The ladder's output goes to the amplifier's INP, and the amplifier's OUT is fed back to its INN, so OUT is VREF x code / 16 over the whole supply. Every element is a kit device, and neither cell has a layout yet, so `signoff run signoff/dac.toml` judges their rows on the schematic.

`Ladder(size_ladder(size_opamp()))` in spicetiles/blocks/ladder.py builds the ladder from the sizing object of Amplifier sizing, and `Dac(ladder, Opamp(size_opamp()))` in spicetiles/blocks/dac.py builds the DAC. `make views` writes build/spice/ladder4.spice and build/spice/dac4.spice, committed as cells/ladder4.spice and cells/dac4.spice, and signoff's rebuilt check holds the committed copies equal to the built ones. dac4.spice holds the subcircuits of ladder4 and opamp as well, and dac4 places one instance of each, XLADDER and XAMP, with no m=.

| Port of dac4 | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 3.3 V and ground, VSS also the ladder's low reference |
| VREF | input | the ladder's high reference, tied to VDD in every bench |
| B3 to B0 | input | code bits at 3.3 V CMOS levels, B3 the MSB |
| IBIAS | input | 5 uA reference current, sunk by the amplifier |
| OUT | output | VREF x code / 16 |

ladder4 has the same ports without IBIAS, and its OUT is the top node of the ladder. The Ladder takes 4 to 8 bits, so the 6-bit ladder of the stretch rows comes from the same generator, and it refuses any other count when it is built.

## Ladder

R is one res_high_po unit, 1.41 um wide and 42 um long, 9.95 kOhm at tt, and 2R is two units in series, so both track. One ResistorArray holds the 13 units and a dummy at each end on VSS, with every unit's body on VSS. From left to right the row is A1, LT, L0, L1, L2, L3, A2, L3, L2, L1, L0, LT, A0, between the dummies. The arm next to OUT sits at the centre, and each leg's two units are mirrored about it with the MSB leg innermost.

| Name | Elements | Between |
|---|---|---|
| L0 to L3 | two units each | the top of leg k and its driver node Dk. The tops are N0, N1, N2 and OUT. |
| LT | two units | N0 and DT, the terminating leg |
| A0 to A2 | one unit each | N0 and N1, N1 and N2, N2 and OUT |
| MCN, MCP | one inverter for each bit | bit Bk in, its complement BkN out |
| MLN, MLP | one leg driver for each bit | BkN in, Dk out, MLN to VSS and MLP to VREF |
| MLT | one NMOS, gate on VDD | DT and VSS, always on |
| CS | one MIM unit, 1.00 pF | OUT and VSS, the INP capacitor of the amplifier behind the ladder |

Each leg driver is an inverter fed from the complement of its bit, so a high bit connects its leg to VREF (R2). The terminating leg goes to VSS through MLT, of the same size as MLN, so that it matches the legs at code 0. MLP's body is on VDD, which keeps its junctions off while VREF is at or below VDD. CS is the sizing's fallback for the pole of the ladder's output resistance and the amplifier's input gates (R12), and the loop_ladder bench models it.

| Device | Type | W (um) | L (um) | Fingers |
|---|---|---|---|---|
| MLN, MLT | n | 12.93 | 0.5 | 3 |
| MLP | p | 38.8 | 0.5 | 8 |
| MCN | n | 1 | 0.5 | 1 |
| MCP | p | 2 | 0.5 | 1 |

Switch resistance does not cancel in an R-2R ladder, because the arms carry no switch. The sizing gives both leg switches an on-resistance of at most 1 % of 2R at ss_hot, 238 Ohm, and computes the ladder's INL and DNL from the on-resistance by a nodal solve (R3). The complement inverter only drives the leg driver's gates, about 0.1 pF, so it is near the kit's smallest device.

## Ladder figures

The table compares the sizing's INL and DNL of the ladder alone with the stair bench run on ladder4 alone, behind a voltage-controlled source that copies OUT into the bench's load. The bench was the stair bench of commit 59bbefd with the deck that tests/test_ladder_figures.py writes, on the same netlist. The test holds every level within 0.002 LSB of the nodal solve at tt and ss_hot. Half or twice the sized on-resistance would move the 7 to 8 step by about 0.04 LSB.

| Corner | INL, sizing (LSB) | INL, bench (LSB) | DNL, sizing (LSB) | DNL, bench (LSB) | Largest level difference (LSB) |
|---|---|---|---|---|---|
| tt | 0.0247 | 0.0246 | 0.0377 | 0.0374 | 0.0003 |
| ss_hot | 0.0261 | 0.0259 | 0.0433 | 0.0430 | 0.0002 |
| ss_cold | 0.0198 | 0.0197 | 0.0290 | 0.0287 | 0.0002 |
| ff_cold | 0.0231 | 0.0229 | 0.0349 | 0.0345 | 0.0003 |

In each row the largest DNL is the step from code 7 to 8, where the whole ladder changes its drivers.

## Benches

Both benches load dac4 with 10 kOhm parallel 2 pF to 1.65 V and tie VREF to VDD.

| Bench | Method | Figures |
|---|---|---|
| stair | the 16 codes in one transient, each held 500 ns in steps of 10 ns at most, the bits switched in 1 ns, OUT read 1 ns before each next edge | inl_lsb, dnl_lsb, monotonic |
| step | the four bits driven together from code 0 to 15 and back, two 400 ns halves, steps of 1 ns at most | settle_ns, settle_fall_ns, slew_vus |

The stair bench computes INL against VREF x code / 16 and DNL from adjacent codes, each the largest magnitude, and monotonic is 1 when every step rises. It writes the 16 levels and VREF to stair.txt in its run folder. Its post script, spicetiles.measure.linearity, reads the file, recomputes the three figures from the ideal ladder equation alone and prints them as linearity_inl_lsb, linearity_dnl_lsb and linearity_monotonic. It fails the run when its INL or DNL differ from the bench's by more than 0.01 LSB, when the monotonic figures differ, and on a missing or garbled file, a wrong number of codes or a run.log without the bench's figures. The stair is one transient, not 16 operating points, because ngspice starts every operating point from nothing under signoff's `ngbehavior=hsa`, and 16 of them cost 16 gmin steppings a run (R48).

The step bench takes code 0's final value from the transient's operating point and code 15's from an operating point of its own. settle_ns is the time from the edge to the first sample after the last one outside 0.5 LSB of the final value, and the full half of 400 ns when the output never enters the band, so that a slow design fails the row instead of voiding the run. slew_vus is the slope from 2.4 to 2.8 V on the rising edge, where the NMOS pair slews alone (R23), and the bench prints 0 when the output never reaches 2.8 V.

## Results on the schematic

The figures come from `signoff run signoff/dac.toml` on commit 535a3f2, which ended SIGNOFF OPEN with every item on the schematic passing. inl, dnl and settling and their _mc rows are met on the schematic and stay in signoff/pending only for want of a layout. settling_fall is a stretch row.

| Corner | INL (LSB) | DNL (LSB) | Settling, rise (ns) | Settling, fall (ns) | Slew, NMOS pair alone (V/us) |
|---|---|---|---|---|---|
| tt | 0.121 | 0.114 | 127.8 | 148.6 | 17.1 |
| tt_cold | 0.096 | 0.090 | 128.5 | 154.0 | 16.7 |
| tt_hot | 0.165 | 0.156 | 127.5 | 140.6 | 18.1 |
| ss_cold | 0.100 | 0.095 | 146.7 | 174.2 | 14.7 |
| ss_hot | 0.174 | 0.165 | 144.9 | 160.2 | 15.6 |
| ff_cold | 0.092 | 0.086 | 110.9 | 132.9 | 19.2 |
| ff_hot | 0.157 | 0.147 | 110.3 | 122.4 | 21.6 |

| Row | Limit | Worst | Where |
|---|---|---|---|
| inl | at most 0.5 LSB | 0.174 LSB | ss_hot |
| inl_mc | at most 0.5 LSB | 0.122 LSB | tt, range 0.121 to 0.122 over 40 samples |
| dnl | at most 0.5 LSB | 0.165 LSB | ss_hot |
| dnl_mc | at most 0.5 LSB | 0.133 LSB | tt, range 0.097 to 0.133 over 40 samples |
| settling | at most 200 ns | 146.7 ns | ss_cold |
| settling_mc | at most 200 ns | 130.8 ns | tt, range 124.8 to 130.8 over 40 samples |
| settling_fall, stretch | at most 200 ns | 174.2 ns | ss_cold |

At every corner the largest INL is at code 0 and the largest DNL is the step from code 0 to 1. At code 0 the follower sinks 165 uA from the load, and its output sits 25 mV above VSS at tt and 36 mV at ss_hot, within the 50 mV that the sizing budgets for the 4-bit end codes (R6). The ladder's own error, under 0.05 LSB, is the smaller part. The rising edge settles 1.3 ns later than the follower behind one unit, step_ladder, in the same run at ss_cold (145.4 ns), the time the bit drivers and the ladder's inner nodes add. The falling edge is slower because the PMOS pair slews alone below about 1.4 V (Amplifier, Settling and slew).

## Mismatch

The combined library that the benches load draws the unit's body with 2.06 % um and each head with 6.3 % um^0.5 of its own value, which gives one 1.41 by 42 um unit a sigma of 0.287 % (R40). tests/test_stair.py propagates that sigma through a nodal solve of the ladder, each of the 13 units drawn apart, and compares it with the sigma over 40 samples of the stair bench at tt. The bench's printed inl_lsb is set by code 0 at every sample, so the comparison takes the sigma of each code's INL and of each step's DNL from the 40 files of levels.

| Figure | Hand (LSB) | 40 samples (LSB) |
|---|---|---|
| Greatest sigma of INL over the codes | 0.0103 at code 8 | 0.0126 at code 12 |
| Greatest sigma of DNL over the steps | 0.0195 at 7 to 8 | 0.0186 at 7 to 8 |

The samples' INL includes the amplifier's offset, which the hand figure leaves out. The test holds both within a factor of 1.5 of the hand figure.

## Checks

| Check | Where | Figure |
|---|---|---|
| Every 2R is two units in series and every R one, and every model is a subcircuit of the kit's library | tests/test_ladder_block.py | |
| Leg drivers fed from the bits' complements, switch widths from the sizing, dac4's two instances and nets, 6 bits built, 3 and 9 refused | tests/test_ladder_block.py | |
| The stair's 16 levels against 16 operating points of dac4 at tt | tests/test_stair.py | within 0.00005 LSB, held within 0.01 LSB |
| Gmin steppings in the stair bench's run.log under `signoff sim`, and in the 16 operating points | tests/test_stair.py | 1 and 16 |
| The stair's 500 ns hold in 10 ns steps against a 1 us hold in 2 ns steps at ff_cold | tests/test_stair.py | 0.00014 LSB, held within 0.001 LSB |
| Code 1 above code 0, and code 8 against VREF / 2, at tt (R2) | tests/test_stair.py | 0.886 LSB and -0.025 LSB |
| The ladder fed from its bits, tests/faults/ladder_bit_driven.patch applied to a copy (R2) | tests/test_stair.py | monotonic 0, INL 14.99 LSB |
| The MSB leg of one unit, tests/faults/ladder_msb_one_unit.patch applied to a copy | tests/test_stair.py | DNL 4.91 LSB |
| settle_ns and settle_fall_ns against the band crossing found in Python from step.txt at tt | tests/test_step.py | 127.69 and 147.64 ns on both sides, held within 2 ns |
| The step bench's 1 ns steps against 0.5 ns steps at ss_cold | tests/test_step.py | 146.67 against 146.05 ns rising, held within 1.5 ns |
| slew_vus against the sizing's slew of the NMOS pair alone at tt | tests/test_step.py | 17.13 against 16.13 V/us, held within 30 % |
| The step bench with dac4 replaced by a source that never enters the band, stays below the slew window, or leaves the band for 10 ns by just over and just under half an LSB | tests/test_step.py | 400 ns, slew 0, 60.0 ns and 0.1 ns |
| The linearity script against a nodal solve of an ideal ladder written in the test | tests/test_linearity.py | zero for ideal codes, the solved figures for one leg 1 % high |

The figures of the stair and step tests come from their runs on commit a1721db, with the step bench still in 0.5 ns steps, except the two rows of the step's time step and the stair's hold, which come from commit 535a3f2. The MSB leg of one unit previews the msb_2r_as_r fault, which patches the ladder's layout and is added with it.
