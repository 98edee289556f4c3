# CI time

The times below are the wall-clock seconds that `.ci/run` printed for its stages, in a fresh clone with an empty HOME and no standard input. The first run used all eight cores of this machine. The second was started as `/usr/bin/time -v taskset -c 0,1 bash .ci/run`, which holds it to two cores as on a CI machine and also gives the peak memory.

| stage | 8 cores, f3430f8 | 2 cores, f3430f8 | 2 cores, 6300b7a | 2 cores, feba941 | 8 cores, d724a0c |
|---|---|---|---|---|---|
| install (nothing was missing) | 0 | 0 | 0 | 0 | 0 |
| `make tables`: 144 sweeps into six gm/ID tables | 10 | 20 | 17 | 20 | 3 |
| `make all`: sizing, netlist, testbenches, layout | 64 | 61 | 54 | 80 | 82 |
| `make pex`: the klayout-pex environment and the extraction | | | | 85 | 36 |
| `make check`: tcltest suites, one table swept in a sandbox and three sizer runs among them | 45 | 45 | 107 | 119 | 40 |
| `make check-tables`: six direct ngspice runs against the tables | 11 | 12 | 9 | 12 | 3 |
| `make check-predict`: two ngspice runs of the sized TIA at tt | 1 | 0 | 1 | 1 | 2 |
| `make check-guard`: the guard ring check on the TIA's GDS | | | 2 | 4 | 1 |
| `make check-pex`: Magic's extraction and eight ngspice runs at tt | | | | 38 | 11 |
| `make signoff`: `signoff run signoff/tia.toml`, faults included | 31 | 69 | 119 | 198 | 87 |
| `make check-offset`: one ngspice operating point and the 30 samples | | | 0 | 0 | 0 |
| whole run | 162 | 208 | 309 | 557 | 265 |

The last column is a clean-clone run of d724a0c on all eight cores, with the window edges and the switch operating points in the sizer and every bench. Its whole run is the sum of the stages printed, and `make all` grew by the sizer's extra work (see the last section). The first two runs were of the commit that added the TIA sizer (f3430f8), started together on this machine, so the eight-core run shared two of its cores with the other. The third was of the commit that added the range, PSRR, 4-PAM and mismatch benches and the guard ring check (6300b7a), run alone. The largest resident set of any one process in both two-core runs was 409 MB, and it belongs to sign-off.

The new benches and the guard ring test account for the growth. `tests/guard.test` starts 25 KLayout runs at once, each about 3.7 s of CPU, so it takes about 18 s on eight cores and most of the 62 s that `make check` grew by on two. In sign-off the spec group took 93 s, against 45 s in a whole eight-core `signoff run` of the same benches in the work tree before that commit, most of it the range and 4-PAM sweeps at five corners and the 30 mismatch samples, and the guard ring fault adds one `make draw` and one check (part of the 25 s of the faults group). `make mc`, which runs outside CI, took 25 s for 300 samples on eight cores.

The sizer (`bin/platiq size tia`) takes about 44 s of `make all` on its own. It runs in one process, so it takes as long on two cores as on eight. Most of that time goes into table lookups for the 156 candidates at five corners, four gain settings and three states each. Timed alone with `/usr/bin/time -v bin/platiq size tia` while other runs shared the machine, it took 71 s and peaked at 120 MB, about two tables' worth, since it loads one table at a time as `make check-tables` does.

The tables alone were timed as `/usr/bin/time -v bin/platiq tables`, and on two cores as `taskset -c 0,1 /usr/bin/time -v bin/platiq tables`. That took 10 s on eight cores and 19 s on two, and the largest process stayed at 26 MB, because the sweeps of a table are held only until the table is complete and written. `make check-tables` loads the six tables one after another, and its process peaked at 109 MB.

Two settings keep the table runs this short. ngspice built with OpenMP runs two threads per simulation whatever OMP_NUM_THREADS says, and two such runs on two cores spun against each other until one 0.25 s sweep took 24 s. Every run folder's `.spiceinit` and every generated testbench therefore sets `num_threads=1`. GNU nproc follows OMP_NUM_THREADS too, which `.ci/run` sets to 1, so platiq asks it for the core count without that variable. Before that change the table build ran one sweep at a time in CI and took 43 s on eight cores.

The first TIA landing measured 44 s on eight cores and 100 s on two, before the tables. The AGC co-simulation, the slowest bench in the plan, is not built yet.

## gm/ID tables to VSB 2 V

From fe7ced5 on, the tables are swept at five source-bulk voltages (0 to 2 V) instead of three (0 to 1 V), so a build runs 240 sweeps instead of 144. Both grids were timed with `/usr/bin/time -v bin/platiq tables` and `/usr/bin/time -v taskset -c 0,1 bin/platiq tables`, the three-value grid with the code of 9ac66db and the five-value grid with that of fe7ced5. Each was run three times on eight cores and three times on two while other runs shared the machine, with a load average between 3.3 and 8.0. The files were measured with `ls -l`, and the resident set was read from `/proc/self/status` in one tclsh process after `platiq::tables::select` of each of the six tables, each select timed there with `clock milliseconds`.

| | 0 to 1 V, 9ac66db | 0 to 2 V, fe7ced5 |
|---|---|---|
| sweeps | 144 | 240 |
| wall time on eight cores | 4.6 to 5.8 s | 8.1 to 11.8 s |
| wall time on two cores | 9.4 to 10.0 s | 14.7 to 18.5 s |
| largest process of the build | 28 to 29 MB | 37 to 39 MB |
| one table file | 5.12 to 5.14 MB | 8.54 to 8.56 MB |
| six table files | 30.8 MB | 51.3 MB |
| tclsh after selecting the first table | 59 MB | 94 MB |
| tclsh after selecting all six | 269 MB | 444 MB |
| reading one table | 0.34 to 0.54 s | 0.67 to 0.90 s |

A table now takes about 70 MB in memory, against 42 MB before.

## Extraction

The fourth run was of the commit that moved sign-off onto the klayout-pex netlist (feba941), started as above in a clean clone, alone on the machine. It took 9 min 17 s in all and its largest process stayed at 409 MB. `make pex` took 85 s. Of that, the virtual environment and its packages take about 20 s (21 s when timed alone on eight cores), and klayout-pex itself 60 to 100 s on one thread, about half of it in writing out the RC netlist. The faults group of sign-off took 95 s, because both TIA faults run `make pex` on their copies, side by side. The spec group took 102 s against 31 s for the same benches on eight cores.

A transient on the signed-off netlist costs about as much as on Magic's. `make pex-cost` ran 1 us of 100 Mb/s PRBS7 data at 100 uA average at tt on each netlist, one at a time, in the work tree of feba941 on eight idle cores:

| netlist | seconds per simulated us |
|---|---|
| schematic | 4.96 |
| Magic's extraction | 51.45 |
| klayout-pex, reduced by TICER at 0.1 ps (signed off) | 52.46 |
| klayout-pex, unreduced | 369.39 |

These are the figures that the AGC bench lengths are to be derived from.

## gm/ID tables in the sizer

The sizer alternates between the nmos tables at tt, ss and ff and the pmos table at tt. Up to d1ff925, `platiq::tables::select` held one table and read the file again whenever another one was selected, so one sizer run read 27 tables to use 4. From dcf6950 on, every table that has been read stays in memory under its path, and a select only switches to it. A table that was refused (truncated, garbled, or from another kit, device or condition) stays refused for the rest of the run. A missing table is looked for again on the next select, and a table that `platiq tables` writes is read again on its next select.

The lookup also got cheaper without changing a value. In Tcl 8.6 `min()` and `max()` are Tcl procedures, and the clamp of the interpolation fractions with them took about a fifth of a lookup, so it is written out with the same comparisons. The index of the listed length is remembered for every length asked for. The weighted sum over the grid points around a point is now one pass over all values, adding the points from 0.0 in the same order as the loop it replaces, so every sum rounds the same way.

Both commits were timed with `/usr/bin/time -v taskset -c 0,1 bin/platiq size tia` in the work tree, against the tables in `build/gmid`, four times each (the last three alternating). Other runs shared the machine, with a load average between 0.8 and 5.4. Table reads and lookups were counted in a separate run, with a wrapper around `platiq::tables::load` and `platiq::tables::lookup` that is not kept in the repository.

| | d1ff925 | dcf6950 |
|---|---|---|
| wall time on two cores | 24.9 to 26.0 s | 11.1 to 12.4 s |
| peak resident set | 120 MB | 196 MB |
| tables read | 27 | 4 |
| lookups | 299,404 | 299,404 |

The `designs/tia/sizing.tcl` written at dcf6950 is byte for byte the one written at d1ff925 (`cmp`), and all 299,404 lookups of a sizer run, replayed against both versions, gave the same values. In a run with a timing wrapper, reading the tables took 12.6 s of 27.0 s at d1ff925 and 1.5 s of 11.6 s at dcf6950, and the lookups took 10.4 s and 6.6 s. The rest is the sizer's own arithmetic.

A table takes about 42 MB in memory. Selecting all six in one tclsh process, as `make check-tables` does, raised the resident set from 58 MB after the first to 269 MB after the sixth. The sizer figures in the first section (120 MB) and the 109 MB of `make check-tables` were measured while only one table was held. `tests/size_tables.test` went from 24.8 s to 8.2 s, one run each on all eight cores.

With the window edges and the switch operating points (ff4af70) the sizer does much more per candidate. Each candidate solves the step-down edges of three settings at five corners, each closed switch is looked up again until the half and its switches agree, and the candidates that run out of bias before an edge are mended with more units and evaluated again. The same command at ff4af70, one run, gave:

| | dcf6950 | ff4af70 |
|---|---|---|
| wall time on two cores | 11.1 to 12.4 s | 93 s |
| peak resident set | 196 MB | 287 MB |
| tables read | 4 | 6 |
| lookups | 299,404 | 1,464,673 |

The lookups were counted in a separate run with the same kind of wrapper. The pmos tables at ss and ff are read now because the load switches and transmission gates are looked up at every corner. The output of ff4af70 differs from that of dcf6950, because the lit figures are judged at other currents.

With the new search axes (DR19) the sizer walks its candidates in order of drawn area, glances at each one's reach and 4-PAM level at 300 uA at the lowest supply before judging it, and runs the costly rows only for those that meet the binding rows. The design file bounds it at 160 evaluations. The tables now run to a VSB of 2 V, so each holds more (see the section on the tables above). Timed once with `/usr/bin/time -v taskset -c 0,1 bin/platiq size tia` in the work tree of this change, with another sizer run and a test run sharing the machine:

| | ff4af70 | this change |
|---|---|---|
| wall time on two cores | 93 s | 65 s |
| peak resident set | 287 MB | 486 MB |
| candidates (before successors) | 156 | 1,152 |
| sizings of taps | 156 and the mends | 1,126 |
| candidates glanced at | | 458 |
| evaluations on the binding rows | 156 and the mends | 160 (the bound) |
| passed over as dominated | | 39 |
| meet the binding rows | 64 | 21 |

The walk stops at its bound here, because no candidate it judges meets the input range row, so the time is set by the bound. Two exploring runs with the bound at 3,000 evaluations and no glance were stopped by hand. With the first search ranges of this change (three lengths, nine gm/ID values, three shares and three load switches) the walk had judged 791 candidates after about 8 minutes and reached 1,960 um2, with the 4-PAM figure at best 7.0% and the range at best 382 uA. With the narrowed ranges it had judged 977 after about 10 minutes and reached 2,150 um2, with the 4-PAM figure at best 4.6%. The ranges were narrowed to the lengths and gm/ID values whose candidates met the binding rows in the first run (L 0.45 and 0.6 um, gm/ID 5 to 7), and to the larger shares and load switches, with which the range and the 4-PAM figure improved in hand probes of single candidates.
