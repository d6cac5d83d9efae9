# Run times

The table gives the wall time of each step of .ci/run, measured on fresh clones of commit 64c94f6 with an empty HOME and a read-only copy of the shared folder beside it. The first two columns used the machine's default python3, 3.11.7, on all 8 cores and under `taskset -c 0,1`. The third column put the system's python3.13 (3.13.5) first on the PATH, so that .venv was made with it, on all 8 cores. All three runs passed, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN. The later commits of this change merge the sizing's two drain-voltage interpolations into one and add unit tests. .ci/run on a fresh clone of commit 269d36d, with 829 unit tests and one strict xfail, took 155 s on 3.11 with 8 cores.

| Step | 3.11, 8 cores | 3.11, 2 cores | 3.13, 8 cores |
|---|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 11 s | 11 s | 10 s |
| make views | under 1 s | under 1 s | under 1 s |
| make unit (826 unit tests and one strict xfail, with the 160-sample pair and mirror mismatch tests, the extraction of cap_1p, and the sizing tests and their ngspice runs) | 88 s | 132 s | 79 s |
| make feol (sky130A.lydrc with front-end rules on, ten cells, one thread each) | 41 s | 35 s | 39 s |
| make check-rings (the ring check, ten cells) | under 1 s | under 1 s | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 13 s | 35 s | 14 s |
| make dac (`signoff run signoff/dac.toml`) | under 1 s | under 1 s | under 1 s |
| whole .ci/run | 157 s | 216 s | 145 s |

make feol runs one KLayout process at a time, so its time does not fall with more cores. It took between 35 s and 41 s in these three runs, and between 71 s and 84 s on clones of commit 2307eed with the same ten cells, so the spread between runs is larger than the difference between the columns.

The plan's bench budget (about 2,700 core-seconds for the dac configuration) is not measured yet, because no bench of the dac configuration exists. Its table comes with the first extracted opamp.
