# Run times

The table gives the wall time of each step of .ci/run, measured on a fresh clone of this change with an empty HOME on the development machine. The 8-core column used all cores, and the 2-core column ran the same script under `taskset -c 0,1`.

| Step | 8 cores | 2 cores |
|---|---|---|
| make venv (fresh virtual environment, packages from PyPI) | 18 s | 18 s |
| make views | under 1 s | under 1 s |
| make unit (the unit tests, the 160-sample pair mismatch test included) | 16 s | 41 s |
| make tiles (`signoff run signoff/tiles.toml`) | 7 s | 20 s |
| make dac (`signoff run signoff/dac.toml`) | under 1 s | under 1 s |
| whole .ci/run | 44 s | 80 s |

The plan's bench budget (about 2,700 core-seconds for the dac configuration) is not measured yet, because no bench of the dac configuration exists. Its table comes with the first extracted opamp.
