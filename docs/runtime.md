# Run times

The table gives the wall time of each step of .ci/run on a fresh clone of commit faefa13 under `taskset -c 0,1`, with an empty HOME, a read-only copy of the shared folder beside it and the machine's default python3, 3.11.7. It passed in 1,030 s, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN.

| Step | 2 cores |
|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 11 s |
| make views | 5 s |
| make unit (1141 unit tests and 3 strict expected failures, with the mismatch, extraction, sizing and amplifier tests and their ngspice runs) | 327 s |
| make feol (sky130A.lydrc with front-end rules on, ten cells, one thread each) | 43 s |
| make check-rings (the ring check, ten cells) | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 52 s |
| make dac (`signoff run signoff/dac.toml`, the amplifier's schematic) | 589 s |
| whole .ci/run | 1,030 s |

On commit 99fde57 .ci/run passed in 313 s on 8 cores, and in 338 s with the system's python3.13 (3.13.5) first on the PATH, so that .venv was made with it.

r2r_units was added on commit c0e80d3, after the runs above. Its bench ran 43 times in `signoff run signoff/tiles.toml` on 8 cores, 10.4 core-seconds in all from the times of each run's deck and log, against 14.8 to 17.5 for each of the pair and mirror benches, and the whole command took 52 s. It also adds one cell to make feol, which checked it in 6.2 s on one core.

make views takes 4 to 5 s, most of it in sizing the amplifier and building its cell. make feol runs one KLayout process at a time, so its time does not fall with more cores, and it has ranged from 35 s to 84 s over these and earlier runs of the same ten cells.

## Benches

`taskset -c 0,1 make dac` on commit ea2307f, in the main checkout, took 601 s for `signoff run signoff/dac.toml` and 5 s for make views, with 1,105 s of user time. The table gives each bench's core-seconds in that run, summed over its runs from the times of each run's deck, log and post log. Two runs went at once on the two cores, so a run's wall time is close to its core time.

| Bench | Runs in the sign-off | Core-seconds | Mean a run (s) |
|---|---|---|---|
| loop | 21 at the corners and 120 over the samples | 301 | 2.14 |
| loop_ladder | 21 at the corners | 39 | 1.86 |
| iq | 21 at the corners and 120 over the samples | 169 | 1.20 |
| step_ladder | 7 at the corners | 33 | 4.78 |
| thd | 7 at the corners and 40 over the samples | 168 | 3.57 |
| offset | 40 over the samples | 52 | 1.31 |
| swing | 7 at the corners | 8 | 1.15 |
| follow | 7 at the corners | 46 | 6.51 |
| startup | 21 at the corners | 115 | 5.47 |
| ring | 35 at the corners | 239 | 6.83 |
| Total | 467 | 1,171 | |

Until commit 3a3d12c the follow bench was a DC sweep of INP in 10 mV steps. On commit 903e1f0 it took 253 s a run at tt on one core, 1,771 core-seconds of the sign-off. signoff starts ngspice with `ngbehavior=hsa` in the run's .spiceinit, and under that setting each of the sweep's 331 points restarted from gmin stepping. The sweep of tests/cases/follow_dc.sp, in the deck that tests/test_follow.py writes, took 4.64 s at tt on one core without the setting on commit ea2307f, with five gmin steppings, the middle of three runs. The cost lay in the simulator's setting and not in the circuit (R34). The bench is now a transient ramp of INP, and three runs of `taskset -c 7 signoff sim signoff/dac.toml follow --schematic --samples 0 --corner tt` took 6.71 to 7.06 s, 6.81 s in the middle. Amplifier, Benches holds the ramp against the sweep.

Under the same setting every bench falls back on gmin stepping once for each operating point it computes from nothing, and a DC sweep may do so at each point. The table counts the lines `Starting dynamic gmin stepping` in each run.log of `signoff sim signoff/dac.toml BENCH --corner tt --schematic --samples 0` on commit ea2307f, at every common-mode point of the bench.

| Bench | Analyses | Gmin steppings a run |
|---|---|---|
| loop, loop_ladder | two AC analyses, each from its own operating point | 2 |
| iq, offset | one operating point | 1 |
| step_ladder | an operating point, a DC sweep of two points and a transient | 4, one for each point of the sweep |
| swing | an operating point and a DC sweep of two points | 2 |
| thd, ring | one transient from its operating point | 1 |
| follow | one transient from its operating point | 1, against 329 for the DC sweep |
| startup | three transients, the first from 0 V with uic | 2 |

The DC sweep's count comes from a scratch run of the same sweep as tests/cases/follow_dc.sp, under the same setting at tt, on the schematic of commit ea2307f, which took 212 s on one core and 285,449 iterations. step_ladder's two-point sweep is the only other sweep that restarts at each point, and it costs two operating points a run.

## Extracted netlists

On the extracted netlists every bench will run slower, and the plan's CI section gives a factor of 6.5 with KLU for a 1.1 ms transient on an RC-extracted stand-in of the amplifier's primitives. The factor for AC and DC analyses is not measured yet and comes with the amplifier's layout. Applied to every bench, it puts the 1,171 core-seconds above at about 7,600, 63 minutes on two cores, if the extracted runs take the place of the schematic's. With the other steps of .ci/run on two cores, 441 s in the run of commit faefa13, the projection is about 70 minutes, over CI's 60. With the DC sweep, on the bench times of commit 903e1f0, the same factor gave 154 minutes. loop over the samples, ring and iq are the largest parts left.

On commit e8a30e6, before the startup and ring benches, a fresh clone ran .ci/run under `taskset -c 0,1` in 1,475 s, within CI's 60 minutes. make dac took 1,059 s of it, make unit 289 s for 1069 unit tests, make tiles 57 s, make feol 50 s, make venv 14 s and make views 4 s.
