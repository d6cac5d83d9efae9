# Run times

The table gives the wall time of each step of .ci/run, measured on a fresh clone of this change with an empty HOME and a read-only copy of the shared folder beside it. The first two columns used the machine's default python3, 3.11.7, on all 8 cores and under `taskset -c 0,1`. The third column put the system's python3.13 (3.13.5) first on the PATH, so that .venv was made with it, on all 8 cores. All three runs passed, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN.

| Step | 3.11, 8 cores | 3.11, 2 cores | 3.13, 8 cores |
|---|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 18 s | 27 s | 24 s |
| make views | under 1 s | under 1 s | under 1 s |
| make unit (the unit tests, the 160-sample pair mismatch test included) | 51 s | 110 s | 72 s |
| make feol (sky130A.lydrc with front-end rules on, seven cells, one thread each) | 44 s | 67 s | 65 s |
| make check-rings (the ring check, seven cells) | under 1 s | under 1 s | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 16 s | 43 s | 16 s |
| make dac (`signoff run signoff/dac.toml`) | 1 s | 1 s | 1 s |
| whole .ci/run | 134 s | 250 s | 181 s |

make feol runs one KLayout process at a time, so its time does not fall with more cores. It took between 44 s and 67 s in these three runs.

The plan's bench budget (about 2,700 core-seconds for the dac configuration) is not measured yet, because no bench of the dac configuration exists. Its table comes with the first extracted opamp.
