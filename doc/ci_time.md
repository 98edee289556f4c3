# CI time

The times below are wall-clock seconds that `.ci/run` printed for its stages, in a fresh clone with an empty HOME. The first run used all eight cores of this machine. The second was started as `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, which holds it to two cores as on a CI machine and also gives the peak memory.

| stage | 8 cores | 2 cores |
|---|---|---|
| install (nothing was missing) | 0 | 0 |
| `make all`: netlist, testbenches, layout | 5 | 6 |
| `make check`: tcltest suites | 3 | 3 |
| `make signoff`: `signoff run signoff/tia.toml`, faults included | 36 | 91 |
| whole run | 44 | 100 |

Both runs were of the commit that first added the TIA core. A later run on eight cores, after the layout took its PCell names from the kit module, gave 5, 3 and 39 s. The largest resident set of any one process in the two-core run was 409 MB. The TIA is the only block so far, and its AGC bench, the slowest one in the plan, is not built yet.
