# Run times

The table gives the wall time of each step of .ci/run, measured on fresh clones of commit 2307eed, whose code this page's change keeps, with an empty HOME and a read-only copy of the shared folder beside it. The first two columns used the machine's default python3, 3.11.7, on all 8 cores and under `taskset -c 0,1`. The third column put the system's python3.13 (3.13.5) first on the PATH, so that .venv was made with it, on all 8 cores. All three runs passed, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN.

| Step | 3.11, 8 cores | 3.11, 2 cores | 3.13, 8 cores |
|---|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 18 s | 22 s | 21 s |
| make views | under 1 s | under 1 s | under 1 s |
| make unit (725 unit tests, with the 160-sample pair and mirror mismatch tests and the extraction of cap_1p) | 71 s | 188 s | 93 s |
| make feol (sky130A.lydrc with front-end rules on, ten cells, one thread each) | 71 s | 84 s | 84 s |
| make check-rings (the ring check, ten cells) | under 1 s | under 1 s | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 23 s | 68 s | 28 s |
| make dac (`signoff run signoff/dac.toml`) | 1 s | 1 s | 1 s |
| whole .ci/run | 186 s | 367 s | 229 s |

make feol runs one KLayout process at a time, so its time does not fall with more cores. It took between 71 s and 84 s in these three runs. The same step on three earlier clones of this work took 57 s, 86 s and 90 s, so the spread between runs is as large as the difference between the columns.

The plan's bench budget (about 2,700 core-seconds for the dac configuration) is not measured yet, because no bench of the dac configuration exists. Its table comes with the first extracted opamp.
