# spicetiles

spicetiles is a Python library of typed layout primitives on the SkyWater 130 nm process, drawn on the 3.3 V thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. Each primitive is a frozen dataclass that checks its parameters when it is built. One Cell object per primitive gives its GDS (gdstk, on the project's layer map), its SPICE subcircuit and its LEF abstract, so the three views come from one source.

The first block is the LO tuning DAC of an impulse-radio receiver, a 4-bit R-2R ladder behind a rail-to-rail class-AB buffer. It is specified in signoff/dac.limits.toml, an exact copy of the locked specification made by the copy command that `signoff help project` gives. signoff's lock check holds the copy equal to the lock.

## Set-up

On a fresh machine, two commands build and check everything.

| Command | What it does |
|---|---|
| `make views` | makes a virtual environment in .venv if there is none, and writes the GDS, SPICE, LEF and ring manifest of every cell into build/ |
| `make test` | builds the views, runs the unit tests, the front-end rule check and the ring check, and runs `signoff run` on signoff/tiles.toml and signoff/dac.toml |

The project needs these tools on the PATH, with the sky130A kit in PDK_ROOT (default /opt/pdk).

| Tool | Used for |
|---|---|
| python3 (3.11 or later) | the library, with gdstk, klayout, numpy, pytest and pytest-xdist installed into .venv |
| ngspice | benches, the sizing tables, and the unit tests of the tables, the pair and mirror mismatch and the extracted capacitance |
| magic, netgen, klayout | DRC, LVS and extraction, called by signoff, and klayout for `make feol` |
| signoff | the project's sign-off |

`make unit` spreads the unit tests over one pytest-xdist worker a core, and `make unit JOBS=N` sets the number of workers. Each worker runs its ngspice runs in its own folders and takes an equal share of the cores for them.

`make feol` runs the kit's older KLayout deck, sky130A.lydrc, with its front-end rules switched on, on every cell that a configuration in signoff/ gives a layout. Neither deck that signoff runs checks implant and thick-oxide enclosures or the MV well spacings, so this check stands in for them and keeps its row in signoff/pending. It writes its copy of the deck and one report a cell into build/feol/, and fails on any violation, a missing GDS or deck, and a report it cannot read.

`make check-rings` is the library's own guard-ring check. Extraction gives only R and C, so a missing or broken ring shows in no simulation. The check reads each GDS that a configuration in signoff/ names, works out from the layout which gates need a ring, and fails on a gate outside a closed ring on the right net, a ring with a gap in its contacts, li or met1, and a ring that the manifest in build/rings/ does not name. Guard rings describes it.

The amplifier and the ladder are sized as code before they are drawn. `.venv/bin/python -m spicetiles.sizing` prints every device size and the predicted figures at four corners, from gm/Id tables of the two devices that `.venv/bin/python -m spicetiles.sizing.tables` sweeps in ngspice and writes into spicetiles/sizing/tables/. Amplifier sizing describes both.

The amplifier's schematic, cells/opamp.spice, is built by `make views` from the sizing object, and signoff/dac.toml holds it to the gain, phase-margin, supply-current, settling, distortion, tracking, start-up and ring rows with the loop, loop_ladder, step_ladder, iq, thd, follow, startup and ring benches until it has a layout. The startup and ring benches leave their waveforms to spicetiles.measure.startup and spicetiles.measure.ring, which signoff runs after each run of the deck. The offset and swing benches measure the stretch rows. `signoff run signoff/crossings.toml` runs the loop, iq, startup, ring and stair benches at the four corner crossings that the specification's ranges allow, outside CI, and Corner crossings records the run. `.venv/bin/python -m spicetiles.measure.saturation` prints the saturation margin of every device that must stay saturated, from an operating point of the schematic at ss_cold and ss_hot, and fails when one is short. `.venv/bin/python -m spicetiles.measure.classab` prints the quiescent current of the output devices and the split of the floating source at every corner and over 40 mismatch samples. `.venv/bin/python -m spicetiles.measure.coupling` prints what 10 fF on each summing node, on the damping network's DN and between the two branches costs of the phase margin behind the ladder at ff_hot. Amplifier describes the block and its results.

`make views` also builds the ladder's schematic, cells/ladder4.spice, and the whole DAC's, cells/dac4.spice, from the Ladder and Dac generators, and signoff/dac.toml holds dac4 to the INL, DNL and settling rows with the stair and step benches. The stair bench writes its 16 levels to a file, and spicetiles.measure.linearity, which signoff runs after each run, recomputes INL and DNL from them and fails when the bench's own figures differ. DAC describes the ladder, the DAC and their results.

Only a signoff run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row of the specification not met yet and, under the key prefix `unbuilt:`, every part of the plan not built yet.

## Use

A primitive is built from its parameters, and its cell gives the three views. The block below draws an NMOS pair of W = 3 um and L = 0.5 um a finger, six fingers a side, inside a p-tap ring on VSS. It writes pair_n_w3.gds, pair_n_w3.spice and pair_n_w3.lef into views/ and then asks for a pair of five fingers a side.

```python
from pathlib import Path

from spicetiles.primitives.diffpair import DiffPair, DiffPairError
from spicetiles.primitives.guardring import Guarded
from spicetiles.writers import gds, lef, spice

pair = Guarded(DiffPair("n", w=3, l=0.5, fingers=6), "p", "VSS")
cell = pair.cell("pair_n_w3")
out = Path("views")
gds.write(cell, out / "pair_n_w3.gds")
spice.write(cell, out / "pair_n_w3.spice")
lef.write(cell, out / "pair_n_w3.lef")

try:
    DiffPair("n", w=3, l=0.5, fingers=5)
except DiffPairError as error:
    print(error)
```

A primitive refuses a parameter it cannot draw when it is built, with the reason in the error. The odd finger count prints this line.

```text
fingers = 5 per side is odd; a common centroid needs an even count
```

| Object | What it is |
|---|---|
| `DiffPair(flavour, w, l, fingers, dummies=2, rows=1)` | a common-centroid pair of "n" or "p" devices, W and L in um a finger, an even number of fingers a side, dummies at each end, ABBA in one row or ABBA over BAAB in two |
| `Guarded(primitive, kind, net)` | the primitive inside a "p" or "n" guard ring tied to net, which takes the place of the body port B |
| `cell(name)` | the Cell of shapes, pins and devices that every view is written from |
| `gds.write`, `spice.write`, `lef.write` | write one view of a cell to a path, and make the folder when it is missing |

| Port | Description |
|---|---|
| D1, D2 | drains of the two sides |
| G1, G2 | gates of the two sides |
| S | common source |
| VSS | body and guard ring |

The rule, ring and sign-off checks of `make test` run only on the cells that a configuration in signoff/ names, so a cell drawn this way has been through none of them.

## Layout of the repository

| Path | Contents |
|---|---|
| spicetiles/tech/ | layer map (layers.toml), design rules in nm under the kit's rule names (rules.toml), the kit's model sections and corners |
| spicetiles/geometry.py, cell.py | integer-nm rectangles on the 5 nm grid, pins, instances, devices, the Cell |
| spicetiles/writers/ | GDS, SPICE and LEF writers |
| spicetiles/devices/ | multi-finger MOS, the res_high_po unit, tap strips, contacts and vias |
| spicetiles/primitives/ | DiffPair, CascodeMirror, ResistorArray, MimCapacitor, GuardRing, and BesideWell, an NMOS beside a PMOS well |
| spicetiles/blocks/ | the amplifier block, built from the sizing object and the primitives' devices, and the ladder's resistors and their order in the row |
| spicetiles/measure/ | the saturation check and the class-AB report of the amplifier's operating point, the coupling table, and the figures of the startup and ring benches |
| spicetiles/checks/ | the front-end rule check (`make feol`) and the ring check (`make check-rings`) |
| spicetiles/sizing/ | gm/Id and resistance tables, and the hand analysis that sizes the amplifier and the ladder |
| spicetiles/tiles.py | the sample cells signed off in signoff/tiles.toml |
| cells/, lef/ | committed SPICE and LEF views, held equal to the built ones by signoff's rebuilt check |
| benches/ | ngspice benches of the tiles and of the amplifier |
| tests/faults/ | the patches that plant the faults listed in signoff/tiles.toml |
| signoff/ | signoff configurations, the locked limits copy and the pending list |
| docs/ | run times, tiles results, guard rings, pair, mirror, resistor and capacitor notes, amplifier sizing, the amplifier, corner crossings, known misses |
| doc/design_review.rst | the design review table, each case with its severity, fix and cover |
