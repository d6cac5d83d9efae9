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

Each bench of the dac configuration was run three times on one core (`taskset -c 3`) at tt on the amplifier's schematic of commit 99fde57, once without mismatch and once with the kit's mismatch models, through the decks that the unit tests write, which include the kit's model files rather than the .lib card. The table gives the middle run.

| Bench | Runs in the sign-off | Nominal (s) | Mismatch (s) | Plan's target (s) |
|---|---|---|---|---|
| loop | 21 at the corners and 120 over the samples | 1.89 | 1.96 | 3 |
| loop_ladder | 21 at the corners | 2.22 | 1.59 | 3 |
| iq | 21 at the corners and 120 over the samples | 1.35 | 1.22 | 2 |
| slew (unit test only) | none | 6.20 | 6.27 | |

step_ladder was added on commit 318b8b2. One nominal run at ss_cold, the corner that settles slowest, took 7.67 to 8.25 s in three runs on one core (`taskset -c 3`), through the deck that tests/test_step_ladder.py writes. Its seven runs at the corners add about 56 core-seconds to `signoff run signoff/dac.toml`.

The 303 runs of `signoff run signoff/dac.toml` took 61 s on 8 cores and 253 s on 2 cores in the runs above, about 1.7 core-seconds a run, within the plan's targets for these benches. The thd, offset, swing, stair and step benches and the extracted netlists are not built yet, so the rest of the plan's 60-minute budget is not measured.
