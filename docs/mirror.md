# Cascoded mirrors

CascodeMirror is a cascoded current mirror of sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5 with any number of outputs. The mirror devices have their gates on IN, which is also the drain of the input branch's cascode, so the mirror takes a separate cascode bias VC and works as a wide-swing mirror. The first entry of the ratio list is the input branch and each further entry is an output, so [1, 1, 2] has OUT1 at one times and OUT2 at twice the input current.

| Parameter | Meaning |
|---|---|
| flavour | "n" for a mirror to VSS, "p" for a mirror to VDD |
| w, l | width and length of one unit mirror device, in um |
| cascode_w, cascode_l | width and length of one unit cascode device, in um |
| ratios | whole numbers of units of the input branch and of each output |
| dummies | dummy fingers at each end of both rows, 2 by default |

| Port | Description |
|---|---|
| IN | input current, the mirror gates and the input cascode's drain |
| OUT1, OUT2, ... | output currents, one port an output |
| VC | cascode gate bias |
| VSS (n) or VDD (p) | sources of the mirror devices |
| B | body, the tap strips at the row ends |

## Layout

The mirror devices sit in one row. Each unit is two fingers of W/2 on either side of its own drain column, and all units share their source columns on the rail. The units are placed symmetrically about the centre of the row, so every output's gate centroid coincides with the input's and `centroid_errors()` reports zero for every list the class accepts. A branch with an odd unit count needs the centre slot. When two or more branches have odd counts, no symmetric row exists, and every unit is split in two, four fingers of W/4 in two slots. A list whose split fingers would fall under the device's least width, or off the 5 nm grid, is refused with a message that says so.

The cascodes sit in a second row above, each unit two fingers of cascode_w/2 around its output drain. They are grouped by branch, because their mismatch moves the output current only through the mirror devices' output conductance. Neighbouring groups are parted by one gate on the rail, which keeps the cascode sources of two branches apart in the shared diffusion. The drains of the mirror devices (X0, X1, ...) and the rail and IN buses of the two rows are joined by met3 verticals between the rows and the tap strips.

| Ratios | Split | Mirror row, by branch of each slot |
|---|---|---|
| [1, 2, 2] | no | 1 2 0 2 1 |
| [1, 1, 2] | yes | 2 0 1 2 2 1 0 2 |

Construction also refuses a ratio that is not a positive whole number, a list with fewer than two entries, and every size that the MOS device refuses.

Besides the two tiles, six more mirrors were drawn in guard rings and passed `signoff run --only drc,lvs,lef` on a configuration outside the repository, and `make feol` and the ring check on the same GDS.

| Flavour | Unit W by L | Cascode W by L | Ratios | Dummies |
|---|---|---|---|---|
| n | 0.84 by 0.5 um | 0.84 by 0.5 um | [1, 2, 2] | 1 |
| p | 1.68 by 0.5 um, split | 0.84 by 0.5 um | [1, 1, 2] | 1 |
| n | 6 by 4 um | 2 by 2 um | [2, 1] | 2 |
| p | 2 by 1 um, split | 2 by 1 um | [1, 1, 1] | 0 |
| n | 4 by 1 um | 4 by 1 um | [1, 2, 4, 4] | 2 |
| p | 4 by 2 um, split | 4 by 1 um | [3, 1, 2] | 2 |

## Sample tiles

| Cell | Parameters | Ring |
|---|---|---|
| mirror_n | nfet, unit 4 um by 2 um, cascode 4 um by 1 um, ratios [1, 1, 2], every unit split into fingers of 1 um | p-tap ring on VSS |
| mirror_p | pfet, unit 4 um by 2 um, cascode 4 um by 1 um, ratios [1, 2, 2], fingers of 2 um | n-tap ring on VDD |

In the tiles the body port joins the rail, so the tiles have the ports IN, OUT1, OUT2, VC and VSS or VDD.

## Benches

benches/mirror_n.sp and benches/mirror_p.sp feed 10 uA into IN, hold both outputs at 1.65 V and bias VC at 1.8 V (n) or 1.1 V (p). The cascode bias lies inside the range where the schematic's ratio error at tt stays under 0.1 %, from 1.6 to 2.2 V for mirror_n and from 0.8 V, the lowest point swept, to 1.4 V for mirror_p. That range comes from a sweep of VC in 0.1 V steps by a script outside the repository. A run is three operating points at 9.9, 10 and 10.1 uA. The middle one gives the ratio errors and the outer two give gm/Id from the gate voltage at IN.

| Figure | Meaning |
|---|---|
| gm_id | gm/Id of the mirror devices, in 1/V |
| error1_pct, error2_pct | signed error of each output current against its ratio times the input current, in percent |
| error_pct | the larger magnitude of the two |

## Hand calculation

The kit models threshold mismatch alone, with sw_mm_vth0 of 8.2 mV um (nfet) and 12 mV um (pfet) as the sigma of one device. An output's ratio error is gm/Id times the threshold difference between its mirror devices and the input's, whose sigma is sw_mm_vth0 times sqrt(1/A_in + 1/A_out) for gate areas A. A unit has 8 um2. The bench prints gm_id of 5.62 /V (n) and 3.37 /V (p) on the schematic at tt.

| Quantity | mirror_n OUT1 | mirror_n OUT2 | mirror_p OUT1, OUT2 |
|---|---|---|---|
| gate areas, input and output | 8 and 8 um2 | 8 and 16 um2 | 8 and 16 um2 |
| sigma of the threshold difference | 4.10 mV | 3.55 mV | 5.20 mV |
| sigma of the ratio error | 2.30 % | 1.99 % | 1.75 % |

The printed figure is signed, so sign-off's sample sigma compares with this directly. The sigma limit is 1.4 times the hand value, as for the pairs. The limit on the nominal ratio error at every corner is one tenth of the smaller hand sigma of the cell.

| Row | Conditions | Limit |
|---|---|---|
| mirror_n_ratio_error | no mismatch, tt, ss_hot and ff_cold | at most 0.2 % |
| mirror_n_error1_sigma | 40 samples at tt, statistic "sigma" | at most 3.23 % |
| mirror_n_error2_sigma | 40 samples at tt, statistic "sigma" | at most 2.79 % |
| mirror_p_ratio_error | no mismatch, tt, ss_hot and ff_cold | at most 0.17 % |
| mirror_p_error1_sigma, mirror_p_error2_sigma | 40 samples at tt, statistic "sigma" | at most 2.45 % |

## Comparison with simulation

`.venv/bin/python tests/test_mirror_mismatch.py 160` runs the benches on the committed schematics at tt over seeds 1 to 160. tests/test_mirror_mismatch.py holds the same sigma within 0.7 and 1.3 of the hand value. The figures are from commit 8257c11, where the schematics hold one instance a finger.

| Output | Sigma over 160 samples | Hand | Ratio |
|---|---|---|---|
| mirror_n OUT1 | 2.10 % | 2.30 % | 0.91 |
| mirror_n OUT2 | 1.98 % | 1.99 % | 0.99 |
| mirror_p OUT1 | 1.98 % | 1.75 % | 1.13 |
| mirror_p OUT2 | 1.82 % | 1.75 % | 1.04 |

The simulated sigmas of mirror_p reach 0.81 and 0.74 of the 2.45 % limit. The sample sigma over sign-off's 40 samples spreads by about 11 percent, and a change that renumbers the extracted devices gives each sample other draws, as it did for the pairs. Such a change can bring these two rows within reach of their limit.

The same test puts a voltage source in series with the gate of an output's mirror device in a copy of cells/mirror_n.spice and holds the change of that output's error within 10 % of 100 gm_id times the offset. At tt, 1 mV on OUT1 moved error1_pct by 0.563 % against 0.562 % by hand, and -2 mV on OUT2 moved error2_pct by -1.122 % against -1.124 %. The two cases have the larger magnitude on OUT1 and on OUT2, and error_pct takes the larger one in both.

## Schematic and extracted netlist at the corners

The kit shifts each instance's threshold at a process corner by an amount that depends on the instance's width. The schematic holds one instance a finger, all of one width, as the extracted netlist holds one device a finger. Both netlists of mirror_n read under 0.1 % at tt, ss_hot and ff_cold, and tests/test_mirror_mismatch.py holds the two within 0.1 percentage point of each other at ss_hot and ff_cold. When the schematic wrote each branch as one instance of its total width, the 1:2 output, with 8 um against 4 um, read 0.50 % at ss_hot and -0.65 % at ff_cold (Tiles, One instance a finger). Sign-off judges the extracted netlist.
