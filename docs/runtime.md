# Run times

The table gives the wall time of each step of .ci/run, measured on fresh clones with an empty HOME and a read-only copy of the shared folder beside them. The first two columns used the machine's default python3, 3.11.7. The 8-core run was of commit 99fde57 and the 2-core run, under `taskset -c 0,1`, of commit e296dbb, which has two unit tests fewer. The third column put the system's python3.13 (3.13.5) first on the PATH, so that .venv was made with it, on all 8 cores with commit 99fde57. All three passed, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN.

| Step | 3.11, 8 cores | 3.11, 2 cores | 3.13, 8 cores |
|---|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 17 s | 15 s | 11 s |
| make views | 4 s | 4 s | 3 s |
| make unit (975 and 973 unit tests, with the mismatch, extraction, sizing and amplifier tests and their ngspice runs) | 150 s | 192 s | 178 s |
| make feol (sky130A.lydrc with front-end rules on, ten cells, one thread each) | 49 s | 37 s | 59 s |
| make check-rings (the ring check, ten cells) | under 1 s | under 1 s | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 29 s | 46 s | 27 s |
| make dac (`signoff run signoff/dac.toml`, the amplifier's schematic) | 61 s | 253 s | 57 s |
| whole .ci/run | 313 s | 551 s | 338 s |

On commit 71b2b57, with every finger's junctions in the schematics and the class-AB report, .ci/run took 566 s on a fresh clone on 8 cores. make unit took 301 s for 1014 unit tests, make tiles 42 s and make dac 121 s. The junction, class-AB and loop probe tests together take 46 s on their own.

make views now takes 4 s, most of it in sizing the amplifier and building its cell. make feol runs one KLayout process at a time, so its time does not fall with more cores, and it has ranged from 35 s to 84 s over these and earlier runs of the same ten cells.

## Benches

Each bench of the dac configuration was run on one core (`taskset -c 7`) at tt on the amplifier's schematic of commit 903e1f0, through the decks that the unit tests write, which include the kit's model files rather than the .lib card. Each was run three times without mismatch and three times with the kit's mismatch models on sample 1, and the table gives the middle run. follow has no row over samples and was run once, without mismatch.

| Bench | Runs in the sign-off | Nominal (s) | Mismatch (s) | Core-seconds | Plan's target (s) |
|---|---|---|---|---|---|
| loop | 21 at the corners and 120 over the samples | 2.94 | 2.66 | 381 | 3 |
| loop_ladder | 21 at the corners | 3.04 | 2.87 | 64 | 3 |
| iq | 21 at the corners and 120 over the samples | 1.63 | 1.83 | 254 | 2 |
| step_ladder | 7 at the corners | 6.29 | 12.33 | 44 | 20 |
| thd | 7 at the corners and 40 over the samples | 5.54 | 5.28 | 250 | 25 |
| offset | 40 over the samples | 1.39 | 1.50 | 60 | 2 |
| swing | 7 at the corners | 1.99 | 2.34 | 14 | 2 |
| follow | 7 at the corners | 253 | | 1,771 | |
| startup | 21 at the corners | 39.7 | | 834 | |
| ring | 35 at the corners | 6.89 | | 241 | |
| Total | 467 | | | 3,913 | |

The follow bench takes 45 % of the bench time. Its DC sweep has 331 points, and at each one ngspice's Newton iteration fails to converge from the previous point and falls back on gmin stepping, about 1,000 iterations a point. On the sweep, raising itl2 to 1,000, loosening reltol to 1e-2, raising gmin to 1e-10 and a 10 MOhm shunt on every node did not change this. On a single operating point, KLU, the kit's models with rbodymod = 0 and the netlist without its drain and source junctions did not either. With every MOS device of the netlist replaced by a level-1 model, a point still took about 450 iterations, so the cause lies in the circuit rather than in the kit's model, and it was not found. The same sweep as a transient ramp of 1 V/ms took 1.1 s of analysis and read err_mv 0.14 mV against the DC sweep's 0.08 mV at tt. The cause of that difference was not studied. The sweep stays a DC sweep until a faster method agrees with it.

startup and ring have no rows over samples. Each was run three times with `taskset -c 7 signoff sim signoff/dac.toml BENCH --schematic --samples 0 --corner tt --at vcm=1.65` on the schematic of commit 6e7729c, and the table gives the middle run. On that schematic OUT is in a limit cycle after each of startup's three events at tt, and ngspice took 2,657 to 3,391 time points a run to follow it. At ff_hot and 2.0 V, where OUT stays quiet, it took 762 to 794, close to the 700 that the 5 ns limit sets.

After the repair of R33 OUT stays quiet, and on the schematic of commit 58b3858 the same command took 7.27 s for startup and 10.91 s for ring, the middle of three runs each, while a unit test run occupied other cores. That puts startup at about 150 core-seconds and ring at about 380. `signoff run signoff/dac.toml` on commit 58b3858 took 345 s on 8 cores, with 2,577 s of user time.

`signoff run signoff/dac.toml` on commit 903e1f0 took 333 s on 8 cores, with 2,152 s of user time, close to the table's sum. On two cores that projected to 18 to 24 minutes for the dac configuration. A fresh clone of commit e8a30e6, with an empty HOME, then ran .ci/run under `taskset -c 0,1` and passed in 1,475 s, within CI's 60 minutes. make dac took 1,059 s of it, make unit 289 s for 1069 unit tests, make tiles 57 s, make feol 50 s, make venv 14 s and make views 4 s. This is the schematic's time. On the extracted netlists every bench will run slower, and the plan's CI section gives a factor of 6.5 with KLU for a 1.1 ms transient on an RC-extracted stand-in of the amplifier's primitives. Applied to the whole table that factor gives about 18,500 core-seconds, 154 minutes on two cores, and applied to all but follow about 7,000 core-seconds, 58 minutes. The extracted configuration therefore does not fit CI as the benches stand, and the follow sweep is the first to shorten. The factor for AC and DC analyses is not measured yet and comes with the amplifier's layout.
