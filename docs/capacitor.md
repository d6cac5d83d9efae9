# MIM capacitors

MimCapacitor draws sky130_fd_pr__cap_mim_m3_1, the capacitor between a met3 bottom plate and capm, as one unit or as an array of equal units. Each unit is a capm rectangle with its met4 top plate reached through an array of via3. All units share one met3 bottom plate, and met4 straps join their top plates.

| Parameter | Meaning |
|---|---|
| capacitance | target in pF |
| w, l | sides of one unit's capm, in um |
| units | number of units |

A target with a unit count, 1 by default, gives square units whose side is rounded to the 5 nm grid. Sides w and l with a unit count give that array. A target with w and l gives the nearest whole count of units of that size. The value of a unit is the kit's model, ca (w + dw) (l + dw), with sw_cap_mim_ca and sw_cap_mim_dw read from the kit's nominal parameter file, 2 fF/um2 and 0.15 um.

| Port | Description |
|---|---|
| TOP | the top plates, pinned on met4 on every unit |
| BOTTOM | the bottom plate, pinned on a 1 um met3 strip below the array |

The netlist has one sky130_fd_pr__cap_mim_m3_1 a unit, top plate first, with W and L of its capm.

## Layout

The units sit in a grid as near square as the count allows, with capm spaced by capm.2a (840 nm) and the met3 plate enclosing every capm by capm.3 (140 nm). Each met4 top plate lies 75 nm inside its capm, which keeps via3 at capm.4 (140 nm) from the capm edge with the m4.3 enclosure. The straps across the gaps between top plates are 4 um wide, wider than the 3 um at which met4 counts as wide metal. Narrower straps failed Magic's met4.5a, which took the two ends of each strap as wide-metal pieces within 400 nm of each other.

Construction refuses a side under capm.1 (1 um) or over 30 um, the largest unit the kit's own Magic generator draws. It refuses a target that would need such a side, a target under half a unit when the unit size is given, off-grid sides, a unit count that is not a whole number of one or more, and any other combination of parameters.

## Sample tile and bench

cap_1p is MimCapacitor(capacitance=1, units=4), four units of 11.03 um by 11.03 um in a 2 by 2 grid, 0.99994 pF by the model, in a cell of 23.18 um by 24.18 um. It has no MOS device and no guard ring, and keeps parasitics = "c" in signoff/tiles.toml.

benches/cap_1p.sp drives TOP with 1 V of AC at 1 MHz and holds BOTTOM at 0 V through a sense source. It prints cap_pf, the sense current over 2 pi f. The model and the extracted parasitics are pure capacitances, so any frequency gives the same figure. Capacitance from either plate to the substrate carries none of the sense current.

## Hand calculation and limit

signoff's corners take the kit's parameter files for cap high at ss_hot and cap low at ff_cold.

| Corner | ca | dw | Model, four units | With 46.29 fF of wiring |
|---|---|---|---|---|
| tt | 2.00 fF/um2 | 0.150 um | 999.94 fF | 1046.23 fF |
| ss_hot | 2.23 fF/um2 | 0.245 um | 1133.96 fF | 1180.25 fF |
| ff_cold | 1.78 fF/um2 | 0.055 um | 874.88 fF | 921.17 fF |

The row cap_1p_capacitance holds cap_pf between 0.85 pF and 1.25 pF at every corner. A missing unit gives 0.796 pF at tt and 0.702 pF at ff_cold, and a factor of two fails at every corner.

Magic's extraction adds 46.29 fF from TOP to BOTTOM. A copy of the GDS with capm and via3 removed, extracted by `signoff extract` against an empty schematic, gives the same 46.29 fF, so the extraction counts met4 over met3 as wiring capacitance although the capm under the met4 is on the top plate's net. Only the straps, about 16 um2 over the bottom plate, are a real part of it. The extracted value therefore reads 4.6 % over the kit's model. The case is in signoff/pending with its reason, since any block with these capacitors carries the same excess.

## Results

The figures are from `signoff run signoff/tiles.toml` on this change.

| Corner | cap_pf | Limits |
|---|---|---|
| tt | 1.0462 pF | 0.85 to 1.25 pF |
| ss_hot | 1.1802 pF | 0.85 to 1.25 pF |
| ff_cold | 0.9212 pF | 0.85 to 1.25 pF |

tests/test_capacitor_extracted.py runs `signoff extract` on cap_1p, runs the bench on that netlist at tt and holds cap_pf within 10 % of the hand value from sw_cap_mim_ca and the drawn capm, 0.99994 pF. It reads 1.0462 pF.
