# platiq

platiq sizes and lays out the analog front end of a red-light plastic-fibre receiver on IHP SG13G2. It uses the 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim). It sweeps the kit's MOS models into gm/ID tables, sizes each cell from them against the specification, and from the sizing it writes the SPICE netlist, the testbenches and the layout. The machine's `signoff` command judges the result.

## Getting started

On a fresh machine, two commands are needed:

```
make        # gm/ID tables, then sizing, netlist, testbenches and layout of the TIA
make test   # the same, the klayout-pex extraction, tests, the tables and predictions against ngspice, then sign-off
```

Only the verdict SIGNOFF PASS counts as signed off. While `signoff/pending` holds rows, the expected verdict of `make signoff` and `make test` is SIGNOFF OPEN: everything that failed is on that list, and each row gives its reason. signoff prints every item that failed, followed by its row's reason after `open:`, and a note with the figure of every stretch row. `build/signoff/tia/report.json` holds the verdict and the items of every check. signoff judges the TIA on the klayout-pex netlist that `make pex` writes to `build/pex/tia.spice`.

## Steps

Each step can be run on its own:

| target | runs | what it does |
| --- | --- | --- |
| `make tables` | `bin/platiq tables` | gm/ID tables into `build/gmid/` (doc/gmid.md) |
| `make size` | `bin/platiq size tia` | sizing from the design choices, the limits and the tables |
| `make netlist` | `bin/platiq netlist tia` | `netlists/tia.spice` |
| `make benches` | `bin/platiq benches tia` | the ngspice testbenches in `benches/` |
| `make draw` | `bin/platiq draw tia` | `build/tia/layout.json` and `build/gds/tia.gds` |
| `make pex` | `bin/platiq extract tia` | klayout-pex extraction into `build/pex/` |
| `make check` | `tclsh tests/all.tcl` | the tests |
| `make check-tables` | `bin/platiq check-tables` | every column of the tables against direct ac, noise and operating-point runs of another device size |
| `make check-predict` | `bin/platiq check-predict tia` | the sizer's predictions at tt against ngspice |
| `make check-guard` | `klayout -zz -r layout/check_guard.py` | the input guard ring in the GDS |
| `make check-pex` | `signoff extract`, then `bin/platiq check-pex tia` | the klayout-pex netlist against Magic's extraction and its own unreduced form |
| `make signoff` | `signoff run signoff/tia.toml` | sign-off |
| `make check-offset` | `bin/platiq check-offset tia build/signoff/tia/spec/mc` | the mismatch samples against a hand calculation and the sizer's prediction at every gain setting |
| `make mc` | `signoff sim`, then `bin/platiq check-offset` | 300 mismatch samples and `doc/tia_offset.md`, outside CI |
| `make pex-cost` | `signoff extract`, then `bin/platiq pex-cost tia` | the time of a transient with data on every netlist, outside CI |

`make check-offset` reads the mc samples that the last sign-off run left, so it needs `make signoff` first. It needs at least the sample count of the offset row in `signoff/tia.limits.toml` (30), so a sign-off run that stopped early fails it, and it refuses a sample whose log holds an ngspice error line, naming that log and the line. `make tables` rebuilds a table only when the code that writes it changes. A table that is damaged afterwards (cut short, for example) is refused with the command that writes it again, such as `bin/platiq tables sg13_hv_nmos tt`. `make check-predict` runs its dark and lit decks on a copy of the netlist, `build/predict/tia_probe.spice`, with a 0 V source in the gate of XMINP, because ngspice gives no terminal currents for the OSDI models and the input capacitance is read from that source's ac current.

The kit of a cell is read from the `kit` line of `signoff/<cell>.limits.toml`, and `--kit NAME` overrides it. Only `PDK_ROOT` must be set. platiq gives every ngspice run the `PDK` name that the kit's `.spiceinit` needs.

When platiq finds an error it prints `platiq: <message>` and exits with status 1. Every file that it writes is written under a temporary name and renamed when complete, so an error leaves the earlier file as it was. `draw` renames the layout parameters and the GDS together, only after KLayout has exited cleanly. `extract` is the exception: it removes both netlists before klayout-pex starts, so that no netlist of an earlier layout is left for signoff. When `draw` or `extract` is interrupted or killed, even by SIGKILL, KLayout or klayout-pex is stopped, and `draw` removes its partial files. `check-offset` writes its report only when every comparison agrees, and a miss is shown only by its summary on the terminal. ngspice's run folders under `build/` (`build/offset/worker1`, for example) are kept after an error, so that the failed run can be read.

`make size` reads the design choices in `designs/tia/design.tcl` (margins, search ranges, resistor kinds and widths, tap rules), the rows of `signoff/tia.limits.toml` and the gm/ID tables, and writes `designs/tia/sizing.tcl` with the chosen sizes and the predicted figures at every corner (doc/tia.md). It walks the candidates in order of drawn area and stops at the first that meets every row, or at the count of evaluations in the design file. When it stops at that count, or a stretch row is met by no candidate, it says so on its output and in the first lines of the sizing file. Every number in the design and sizing files must be finite, so `1e999` is refused with its key named.

## gm/ID tables

The tables can be read from the command line:

```
bin/platiq lookup sg13_hv_nmos tt 0.45 0.9 1.2 0      # values at L, VGS, VDS and VSB for the table's width
bin/platiq lookup sg13_hv_nmos tt 0.45 0.9 1.2 0 60   # the same for a width of 60 um
bin/platiq bias sg13_hv_nmos ss 1 12 1.2 0.5         # VGS and current density for gm/ID = 12 /V
```

Each line gives a name, a value and its unit: currents in A, `id_density` in A/um, capacitances in F and noise in A^2/Hz. The values that grow with width (id, gm, gds, gmbs, the capacitances and the noise) are for the table's own width of 10 um, given on the `width` line, unless W is given. L must be one of the table's lengths (0.45 um for sg13_hv_nmos and 0.40 um for sg13_hv_pmos, then 0.6, 0.8, 1, 1.5, 2, 3 and 5 um). A lookup does not interpolate between lengths and refuses any other: at tt, VGS 0.9 V and VDS 1.2 V, the 0.6 um values carry 21% more current than ngspice gives at 0.7 um.

`bias` interpolates VGS linearly between the table's 25 mV steps and prints the gm/ID that the table gives at that VGS, which can differ a little from the request. The example above prints 11.94 /V. Where gm/ID crosses the request more than once, the crossing nearest strong inversion is taken. gm/ID peaks in weak inversion and falls again at the lowest VGS, so the nmos at tt and 0.45 um (VDS 1.675 V, VSB 0) meets 27 /V both near 0.21 V and near 0.53 V, and `bias` returns 0.53 V.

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
