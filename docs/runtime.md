# Run times

The table gives the wall time of each step of .ci/run, measured on fresh clones of commit 8a89371 with an empty HOME and a read-only copy of the shared folder beside it. The first two columns used the machine's default python3, 3.11.7, on all 8 cores and under `taskset -c 0,1`. The third column put the system's python3.13 (3.13.5) first on the PATH, so that .venv was made with it, on all 8 cores. All three runs passed, with tiles at SIGNOFF PASS and dac at SIGNOFF OPEN.

| Step | 3.11, 8 cores | 3.11, 2 cores | 3.13, 8 cores |
|---|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 12 s | 13 s | 13 s |
| make views | under 1 s | under 1 s | under 1 s |
| make unit (912 unit tests, with the 160-sample pair and mirror mismatch tests, the extraction of cap_1p and mirror_n, and the sizing tests and their ngspice runs) | 104 s | 168 s | 141 s |
| make feol (sky130A.lydrc with front-end rules on, ten cells, one thread each) | 42 s | 44 s | 53 s |
| make check-rings (the ring check, ten cells) | under 1 s | under 1 s | under 1 s |
| make tiles (`signoff run signoff/tiles.toml`, two ring faults included) | 14 s | 45 s | 18 s |
| make dac (`signoff run signoff/dac.toml`) | under 1 s | under 1 s | under 1 s |
| whole .ci/run | 174 s | 272 s | 228 s |

The unit tests added since commit 3c8c1bd take about 15 s of the 104 s, most of it in the front-end check of the widest finger and the two extractions of mirror_n. pytest with per-test durations, run on the same machine one after the other, gave 101 s for the 830 tests of 3c8c1bd and 116 s for the 912 of 8a89371.

make feol runs one KLayout process at a time, so its time does not fall with more cores. It took between 42 s and 53 s in these three runs, between 35 s and 41 s on clones of commit 64c94f6 and between 71 s and 84 s on clones of commit 2307eed, all with the same ten cells, so the spread between runs is larger than the difference between the columns.

The plan's bench budget (about 2,700 core-seconds for the dac configuration) is not measured yet, because no bench of the dac configuration exists. Its table comes with the first extracted opamp.
