# Differential pair benches

The sample cells pair_n and pair_p are DiffPair primitives of sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. Each side has four fingers of W = 4 um and L = 1 um, 16 um2 of gate. pair_n is one row of two-finger units in ABBA order with source columns at both ends. pair_p is two rows, ABBA over BAAB. Two dummy fingers at each end have their gates on the body net. pair_n sits in a p-tap ring on VSS and pair_p in an n-tap ring on VDD.

| Port | Description |
|---|---|
| D1, D2 | drains of the two sides |
| G1, G2 | gates of the two sides |
| S | common source |
| VSS (pair_n), VDD (pair_p) | body and guard ring, the substrate for pair_n and the n-well for pair_p |

## Benches

benches/pair_n.sp and benches/pair_p.sp load the cell as a resistively loaded stage. The tail and loads are ideal bench elements.

| Element | pair_n | pair_p |
|---|---|---|
| Tail | 25 uA from S to ground | 25 uA from the supply into S |
| Loads | 24 kOhm from the supply to D1 and D2 | 24 kOhm from D1 and D2 to ground |
| Both gates | 1.65 V | 1.2 V |

Each side carries 12.5 uA and every input device keeps at least 2.1 V across it, against a saturation voltage of at most 0.24 V, at the three corners. A run is a DC sweep of the differential input at -1 mV, 0 and +1 mV. The middle point gives the imbalance and the outer points give gm.

| Figure | Meaning |
|---|---|
| gm_id | gm of one side over its drain current, in 1/V |
| imbalance_pct | magnitude of I(D1) - I(D2) at zero input, in percent of the drain current of one side |
| offset_mv | imbalance_pct / 100 / gm_id, the magnitude of the input offset in mV |

## Hand calculation

The kit models threshold mismatch alone. Each device subcircuit adds sw_mm_vth0 times AGAUSS(0, 1, 1) / sqrt(l w mult) to delvto when MC_MM_SWITCH is 1, which sign-off sets for a mismatch sample. The kit's model parameters give sw_mm_vth0 = 8.2 mV um for nfet_g5v0d10v5 and 12 mV um for pfet_g5v0d10v5. This is the sigma of one device's threshold, so the difference of two devices has sqrt(2) times it. Each instance draws once with w its total width, so W=16 nf=4 and four instances of W=4 give the same sigma, while an instance with m=4 shares one draw between its copies.

| Quantity | pair_n | pair_p |
|---|---|---|
| Sigma of one side's threshold, 16 um2 | 2.05 mV | 3.00 mV |
| Sigma of the offset | 2.90 mV | 4.24 mV |
| Sigma of offset_mv as printed | 1.75 mV | 2.56 mV |

The bench prints a magnitude, and the sample sigma of the magnitude of a zero-mean normal quantity is sqrt(1 - 2/pi) = 0.603 times its sigma. Sign-off's statistic "sigma" is that sample sigma.

## Limits

| Row | Conditions | Limit |
|---|---|---|
| pair_n_imbalance, pair_p_imbalance | no mismatch, tt, ss and ff | at most 0.4 % |
| pair_n_offset_sigma | 40 samples at tt, statistic "sigma" | at most 2.45 mV |
| pair_p_offset_sigma | 40 samples at tt, statistic "sigma" | at most 3.58 mV |

The imbalance limit is one tenth of the sigma of the signed imbalance at tt, 100 gm_id times the offset sigma, which is 4.2 % for pair_n and 4.4 % for pair_p. A resistance in series with one side's sources breaks it. With 50 Ohm there the stand-in netlists read 1.16 % for pair_n and 0.81 % for pair_p at tt. A resistance in a drain lead hardly shows, because the tail and the loads set the currents.

The sigma limit is 1.4 times the printed hand value. A pair with twice the mismatch has a printed sigma of 3.50 mV or 5.12 mV. The sample sigma over 40 samples spreads by about 13 percent, so a correct pair fails only beyond three spreads.

## Comparison with simulation

`.venv/bin/python tests/test_pair_mismatch.py 40 cells` runs the benches on the committed schematics at tt over seeds 1 to 40, and the same with tests/cases in place of cells runs the stand-ins. Both hold one instance a finger. Which draw a device receives depends on the order of the instances, so the two netlists give different samples. The cells row is from commit 8257c11.

| Netlist | Sigma of offset_mv, pair_n | Ratio to hand | Sigma of offset_mv, pair_p | Ratio to hand |
|---|---|---|---|---|
| cells, 40 samples | 1.83 mV | 1.05 | 2.48 mV | 0.97 |
| tests/cases, 40 samples | 1.39 mV | 0.80 | 2.95 mV | 1.15 |
| tests/cases, 160 samples | 1.72 mV | 0.98 | 2.73 mV | 1.07 |

tests/test_pair_mismatch.py holds the 160-sample sigma of the stand-ins within 0.7 and 1.3 of the hand value, which a factor of two in either direction fails. It also holds the nominal imbalance under 0.4 % at the three corners and the 50 Ohm source fault over it. The extracted figures of the sign-off run are in docs/tiles.md.
