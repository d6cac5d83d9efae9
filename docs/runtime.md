# Run times

The project's budget is the whole .ci/run within 60 minutes on two cores, the smallest machine that the project can be given, so that a noisy or smaller machine still lands. CI stops a run at 120 minutes.

## .ci/run

The table gives the wall time of each step of .ci/run under `taskset -c 0,1` on a fresh clone of commit 64de4dd, with an empty HOME, a read-only copy of the shared folder beside it and the machine's default python3, 3.11.7. It passed, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN. The column before is the same run on commit 7632ab6, before the ladder and dac4.

| Step | 2 cores, before | 2 cores |
|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 13 s | 13 s |
| make views | 7 s | 7 s |
| make unit (1311 unit tests and 3 strict expected failures, two pytest-xdist workers) | 341 s | 444 s |
| make feol (sky130A.lydrc with front-end rules on, ten cells, one thread each) | 40 s | 43 s |
| make check-rings (the ring check, ten cells) | under 1 s | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 58 s | 63 s |
| make dac (`signoff run signoff/dac.toml`, the schematics of the amplifier and dac4) | 489 s | 676 s |
| whole .ci/run | 951 s | 1,248 s |

The stair and step benches add 94 runs to make dac. The tests of the ladder and dac4 add about 100 s to make unit on two cores, most of it the 40 mismatch samples of the stair bench, which run one after another on one worker.

The same run on commit faefa13, before the startup and ring benches, took 1,030 s, with 589 s for make dac and 327 s for make unit.

Since commit db910f3 make unit spreads the tests over one pytest-xdist worker a core, `make unit JOBS=N` for another count. Each worker runs ngspice in folders of its own, and run_bench of the tests gives each worker an equal share of the cores. On commit faefa13 the unit tests ran in one process, 1141 of them, with ngspice runs two at a time on two cores. On commit db910f3, in the main checkout, the unit step took 363 s under `taskset -c 0,1` and 132 s on eight cores, for 1238 tests. On two cores most of the time is in ngspice, which already ran two at a time, so the workers save little there. The tests added by this change, the shortened benches held to their long forms and the limit-cycle netlist, cost about 100 core-seconds, and the startup bench on the limit-cycle netlist, 38 s on one core, is the longest of them.

make views takes 5 to 9 s, most of it in sizing the amplifier and building its cell. make feol runs one KLayout process at a time, so its time does not fall with more cores, and it has ranged from 35 s to 84 s over these and earlier runs of the same ten cells.

## Benches

`taskset -c 0,1 make dac` on commit a2bc1fe, before the shortenings of R44 and the 2.5 V points of R46, and `taskset -c 2,3 make dac` on commit db910f3, after them, ran at the same time in two clones of their own, so that both saw the same load. `signoff run signoff/dac.toml` took 568 s before and 494 s after, with 1,050 and 899 s of user time. The table gives each bench's core-seconds in those runs, summed over its runs from the times of each run's deck, log and post log. Two runs went at once on the two cores, so a run's wall time is close to its core time.

| Bench | Runs before | Runs after | Core-seconds before | Core-seconds after | Mean a run after (s) |
|---|---|---|---|---|---|
| loop | 141 | 141 | 265 | 272 | 1.93 |
| loop_ladder | 21 | 21 | 37 | 36 | 1.70 |
| iq | 141 | 141 | 176 | 174 | 1.23 |
| step_ladder | 7 | 7 | 38 | 33 | 4.70 |
| thd | 47 | 47 | 154 | 90 | 1.91 |
| offset | 40 | 40 | 49 | 51 | 1.27 |
| swing | 7 | 7 | 8 | 8 | 1.18 |
| follow | 7 | 7 | 42 | 22 | 3.19 |
| startup | 21 | 28 | 113 | 148 | 5.29 |
| ring | 35 | 42 | 227 | 127 | 3.01 |
| Total | 467 | 481 | 1,110 | 960 | |

The thd bench's 3.2 us steps, the ring run ending 60 ns after the pulse and the 13 ms follow ramp, with the 14 new runs at 2.5 V, cut the benches by 150 core-seconds, 14 %. A run of the loop, iq and offset benches moved by up to 5 % between the two runs with no change to those benches, which is the spread of timing on this machine.

The follow bench was a DC sweep of INP in 10 mV steps until commit 3a3d12c. On commit 903e1f0 it took 253 s a run at tt on one core, because signoff starts ngspice with `ngbehavior=hsa` in the run's .spiceinit, and under that setting each of the sweep's 331 points restarted from gmin stepping (R34). Under the same setting every bench falls back on gmin stepping once for each operating point it computes from nothing. The table counts the lines `Starting dynamic gmin stepping` in each run.log of the tt runs of the run of commit db910f3 above, at every common-mode point of the bench. They are the same as on commit ea2307f, before the shortenings.

| Bench | Analyses | Gmin steppings a run |
|---|---|---|
| loop, loop_ladder | two AC analyses, each from its own operating point | 2 |
| iq, offset | one operating point | 1 |
| step_ladder | an operating point, a DC sweep of two points and a transient | 4, one for each point of the sweep |
| swing | an operating point and a DC sweep of two points | 2 |
| thd, ring | one transient from its operating point | 1 |
| follow | one transient from its operating point | 1 |
| startup | three transients, the first from 0 V with uic | 2 |
| stair | one transient from its operating point | 0 or 1 |
| step | a transient from its operating point and an operating point at code 15 | 1 or 2 |

The stair and step counts come from every run of the two benches on commit 535a3f2 below, where the operating point of 14 of the 47 stair runs and of one of the step's two in 13 runs converged without it. The offset bench has no run at tt without mismatch, and its count comes from commit ea2307f. step_ladder's two-point sweep is the only sweep that restarts at each point, and it costs two operating points a run.

## Stair and step

`taskset -c 0,1 signoff sim signoff/dac.toml stair step --schematic -j 2` on commit 535a3f2 ran both benches of dac4 at the seven corners and over the 40 samples, 94 runs, in 190 s with nothing else on the two cores.

| Bench | Runs | Core-seconds | Mean a run (s) | Plan's target (s) |
|---|---|---|---|---|
| stair | 47 | 207 | 4.41 | 3 |
| step | 47 | 166 | 3.54 | 5 |

The stair misses its target by 1.4 s. Its operating point takes 1.2 s at tt and its 8 us transient the rest. Holds of 400 ns read levels up to 0.0007 LSB off at ff_cold, and steps of 20 ns up to 0.0036 LSB, against the 0.0002 LSB of the bench's 500 ns in 10 ns steps (DAC, Checks). The step bench ran in 0.5 ns steps until commit a1721db and took 5.7 s at ss_cold, and in 1 ns steps it takes 3.1 s there and reads the settling within 1 ns.

## Extracted netlists

Once the amplifier and dac4 are extracted, every bench runs on an RC netlist and slows down. The plan's CI section gives a factor of 6.5 with KLU for a 1.1 ms transient on an RC-extracted stand-in of the amplifier's primitives. The design review's stand-in, every MOS and MIM terminal of the schematic reached through 12 resistors of 5 Ohm, measured 2.7 for loop, 2.8 for iq, 4.3 for thd, 5.6 for ring and 4.2 for step_ladder (R44). The table projects each bench from its mean run after the change, and the stair and step benches of dac4 from their mean runs on commit 535a3f2 above. The stand-in's column takes loop's factor for loop_ladder, iq's for offset and swing, step_ladder's for step, and 6.5 for follow, startup and stair, which it did not measure.

| Bench | Runs | Schematic core-seconds | At 6.5 | At the stand-in's factors |
|---|---|---|---|---|
| loop | 141 | 272 | 1,769 | 735 |
| loop_ladder | 21 | 36 | 232 | 96 |
| iq | 141 | 173 | 1,127 | 486 |
| offset | 40 | 51 | 330 | 142 |
| swing | 7 | 8 | 54 | 23 |
| step_ladder | 7 | 33 | 214 | 138 |
| thd | 47 | 90 | 584 | 386 |
| follow | 7 | 22 | 145 | 145 |
| startup | 28 | 148 | 963 | 963 |
| ring | 42 | 126 | 822 | 708 |
| stair | 47 | 207 | 1,346 | 1,346 |
| step | 47 | 166 | 1,079 | 697 |
| Total | 575 | 1,333 | 8,664 | 5,866 |

On two cores the benches alone take about 72 minutes at 6.5 and about 49 minutes at the stand-in's factors. With the other steps of the two-core .ci/run on commit 64de4dd above, 570 s, and the plan's estimate of about 10 minutes for DRC, LVS and extraction of both configurations and 5 for the faults, the whole run is projected at about 97 minutes at 6.5 and 73 minutes at the stand-in's factors. Both are over the budget of 60 minutes. The next measures, in the plan's order, are the real factor of each analysis on the first extracted amplifier, and then the largest bench shortened where a second run shows its figure unmoved. Until the two-core run is under 60 minutes, signoff/pending holds ci:two_core_minutes with the measured time, from the first extracted amplifier on.
