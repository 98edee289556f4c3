# platiq

platiq sizes and lays out the analog front end of a red-light plastic-fibre receiver on IHP SG13G2. It uses the 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim). It sweeps the kit's MOS models into gm/ID tables, sizes each cell from them against the specification, and from the sizing it writes the SPICE netlist, the testbenches and the layout. The machine's `signoff` command judges the result.

## Getting started

On a fresh machine, two commands are needed:

```
make        # gm/ID tables, then sizing, netlist, testbenches and layout of the TIA
make test   # the same, the klayout-pex extraction, tests, the tables and predictions against ngspice, then sign-off
```

Only the verdict SIGNOFF PASS counts as signed off. signoff judges the TIA on the klayout-pex netlist that `make pex` writes to `build/pex/tia.spice`.

The steps can also be run one at a time with `make tables`, `make size`, `make netlist`, `make benches`, `make draw`, `make pex` (klayout-pex extraction), `make check` (tests only), `make check-tables`, `make check-predict`, `make check-guard` (the input guard ring in the GDS), `make check-pex` (the klayout-pex netlist against Magic's extraction and against its own unreduced form), `make signoff` and `make check-offset` (signoff's mismatch samples at every gain setting against a hand calculation and the sizer's prediction). `make pex-cost` times a transient with data on every netlist and runs outside CI. `make mc` runs 300 mismatch samples outside CI and writes `doc/tia_offset.md`. Each of them calls `bin/platiq`, for example `bin/platiq netlist tia`. The kit of a cell is read from the `kit` line of `signoff/<cell>.limits.toml`, and `--kit NAME` overrides it. When platiq finds an error it prints `platiq: <message>` and exits with status 1, and in that case no file has been written.

`make size` reads the design choices in `designs/tia/design.tcl` (margins, search ranges, resistor kinds and widths, tap rules), the rows of `signoff/tia.limits.toml` and the gm/ID tables, and writes `designs/tia/sizing.tcl` with the chosen sizes and the predicted figures at every corner (doc/tia.md). It walks the candidates in order of drawn area and stops at the first that meets every row, or at the count of evaluations in the design file. When it stops at that count, or a stretch row is met by no candidate, it says so on its output and in the first lines of the sizing file. `make check-predict` compares the predictions at tt with an ngspice run of the netlist.

The gm/ID tables (doc/gmid.md) can be read from the command line:

```
bin/platiq lookup sg13_hv_nmos tt 0.45 0.9 1.2 0     # values at L, VGS, VDS, VSB
bin/platiq bias sg13_hv_nmos ss 1 12 1.2 0.5        # VGS and current density for gm/ID = 12
```

`make check` ends with a line `N passed, N failed`. A test case that fails on a known weakness stays in and is listed with its reason in `tests/misses`. It is reported but does not fail the run.

## Tools

| tool | version |
| --- | --- |
| tclsh with tcllib | 8.6 |
| ngspice | 45 |
| KLayout | 0.30 |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | the machine's sign-off command |
| klayout-pex | 0.6.12, from PyPI into `build/kpex` by `make pex`, with the packages pinned in `layout/pex-requirements.txt` (needs Python 3.12 or newer, Debian's `python3` with `python3-venv`) |

## Folders

| folder | contents |
| --- | --- |
| `bin/` | the `platiq` command |
| `lib/platiq/` | the Tcl package: kit, limits reader, ngspice runner, gm/ID tables, sizer, design loader, netlist, testbench and layout writers, prediction check, extraction and its comparison with Magic |
| `designs/<cell>/` | the design choices of each cell (`design.tcl`) and the sizing that `platiq size` writes from them (`sizing.tcl`) |
| `netlists/` | netlists written by `platiq netlist` |
| `benches/` | ngspice testbenches written by `platiq benches` |
| `layout/` | the KLayout generators, the guard ring check and the klayout-pex launcher |
| `signoff/` | sign-off configuration, limits and pending items |
| `doc/` | design notes |
| `tests/` | tcltest suites, run by `tests/all.tcl`, with their inputs in `tests/cases/` and the listed misses in `tests/misses` |
| `build/` | gm/ID tables, generated layout parameters, GDS, the klayout-pex environment and netlists, and sign-off reports (not kept in git) |
