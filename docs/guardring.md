# Guard rings

GuardRing draws a closed, contacted tap ring around an inner box. A p-tap ring lies in the substrate and is tied to VSS. An n-tap ring lies in an n-well that the ring draws over its whole outline, and is tied to VDD or to the well's own net. Both are MV taps under hvi. Tap, licon, li, mcon and met1 run all the way round, so the ring is one low-resistance loop on each layer.

| Parameter | Meaning | Limit |
|---|---|---|
| kind | "p" for a p-tap ring, "n" for an n-tap ring in an n-well | |
| box | the hole of the tap ring, x0, y0, x1, y1 in um | each side at least 0.63 um, the implant enclosure of the tap on both sides plus the implant spacing |
| net | the net the ring is tied to | not empty |
| width | width of the tap | at least 0.41 um, a licon with the tap enclosure on both sides |
| name | the ring's name in the manifest | not empty |

Every value is on the 5 nm grid. The ring refuses an off-grid value, a box that is empty or too small, a width under the limit, an unknown kind and an empty net or name.

## Drawing

The tap has the given width. Its implant reaches 125 nm past both edges. The li ring is 170 nm wide and the met1 ring 290 nm, both on the centre of the tap. Licons and mcons sit on the li centreline at their least pitch, 340 nm and 360 nm. The bottom and top sides carry their licons into the corners but stop 80 nm short of the li ends, because a corner of the li ring gives a cut no li enclosure on its two outer sides. The left and right sides start one spacing past the corner cuts.

An n-tap ring draws its n-well 330 nm past the outer edge of the tap, and hvi over the same outline. A p-tap ring draws hvi 180 nm past its outer edge. Both fill the hole, so the inner devices share one well and one hvi shape with the ring.

## Guarding a primitive

`guard(cell, kind, net, body)` and the `Guarded` wrapper put a primitive's cell inside a ring. The hole is the smallest that keeps every spacing from the cell to the ring in the table below, taken on each side over the whole cell. The cell's body port becomes the ring's net. Its body strap is joined to the ring's met1 on each side where a straight met1 path is clear, and a cell with no clear side is refused.

| Cell layer | Ring layer | p-tap ring | n-tap ring |
|---|---|---|---|
| diffusion | tap | 370 nm (diff/tap.15b) | 270 nm (difftap.3) |
| tap | tap | 270 nm | 270 nm |
| poly | tap | 55 nm | 55 nm |
| n-well | tap | 430 nm (hvdifftap.20) | |
| hvntm | tap | 185 nm | |
| psdm | psdm | 380 nm | |
| nsdm | nsdm | | 380 nm |
| the other implant | implant | abutting | abutting |
| npc | licon | 90 nm | 90 nm |
| licon, li, mcon, met1 | the same layer | 170, 170, 190, 140 nm | 170, 170, 190, 140 nm |

On pair_n, pair_p and the three single-device tiles, the implant spacing from the cell's own body taps puts the ring tap 630 nm from those taps on the left and right, and the met1 spacing from the buses sets the top. When the net is another port of the cell, the port's met2 bus is carried to a via1 on the ring's met1 as well. This is how a PMOS in its own n-well is tied to its source.

Each ring records its name and net in the cell, and `make views` writes them into build/rings/CELL.json, for example `{"cell": "pair_n", "rings": [{"name": "guard", "net": "VSS"}]}`.

| Tile | Ring | Net |
|---|---|---|
| pair_n, mos_n_min | p-tap ring guard | VSS |
| pair_p, mos_p_min | n-tap ring guard | VDD |
| mos_p_own_well | n-tap ring guard | S, the source of the pfet |
| diff_by_well, tap_by_well | n-tap ring well around the pfet, inside p-tap ring guard around both | VDD and VSS |

## Ring check

Extraction gives only R and C, so a missing or broken ring does not show in any simulation. `make check-rings` runs spicetiles.checks.rings on every cell that a configuration in signoff/ gives a layout, and is part of `make test`. It reads the GDS with the klayout module and decides from the layout itself what must be guarded.

- Every NMOS gate, poly over diffusion outside n-well, must lie in the hole of a closed p-tap loop (tap under psdm outside n-well) whose net is VSS.
- Every PMOS gate must lie in the hole of a closed n-tap loop (tap under nsdm) in the same n-well. The loop's net must be VDD, or the net of a p+ diffusion of a PMOS in that well.
- Along each loop, li and met1 must run unbroken, and licon and mcon must leave no run longer than the rule ring.gap, 1000 nm. The run is measured along the centreline of the ring, edge to edge, with a cut in a corner counted on both sides it touches.
- Each loop's net comes from the labels, followed from the tap through licon, li, mcon, met1, via, met2, via2 and met3. Two different labels on one net fail as a short. Poly under poly.res is a resistor's body and joins nothing, so the two heads of a unit are two nets.
- The manifest gives only names and nets. Loops and entries are paired by net. A loop with no entry and an entry with no loop both fail.

ring.gap is the project's rule. No kit deck checks the contacts of a ring. The check measures rectangular rings only and fails any other loop, including a ring that touches another tap. It fails on a missing or unreadable GDS, a GDS whose top cell has another name, a missing or unreadable manifest, an entry with no name or net, and a missing rule.

The check prints one line for each ring, and one line for each problem naming the cell, the ring or the gate position, and what is wrong.

```
pair_n       guard   VSS  p-tap  licon gap 245 nm, mcon gap 195 nm  ok
pair_p       guard   FAIL  licon gap of 16440 nm along the ring, over the 1000 nm rule
pair_n       FAIL  NMOS gate at (1.745, 3.820) um lies in no closed p-tap ring on VSS
```

A ring drawn by GuardRing around a 5 by 3 um box has its longest licon run at the corners. The left column starts at 55 nm and the corner licon ends at -120 nm, which gives 175 nm. For the mcons the two edges are at 155 nm and -120 nm, 275 nm apart. The check prints the same two figures, and tests/test_guardring.py holds them. On the tiles, `make check-rings` on this change printed a worst licon run of 315 nm and a worst mcon run of 355 nm.

## Faults

signoff/tiles.toml plants two faults. Each is a patch in tests/faults/ applied to a copy, rebuilt with `make views`, and caught by `make check-rings` with the message given. Both were caught in `signoff run signoff/tiles.toml` on this change.

| Fault | Patch | Message |
|---|---|---|
| ring_contact_open | every n-tap ring loses its licons and mcons along its left side | along the ring, over the 1000 nm rule |
| ring_skipped | pair_n is drawn without its p-tap ring | lies in no closed p-tap ring on VSS |

With ring_contact_open, the check reported runs of 3805 nm on the minimum-size tiles and 16440 nm on pair_p. With ring_skipped, it reported each gate of pair_n.
