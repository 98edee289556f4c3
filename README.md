# platiq

platiq sizes and lays out the analog front end of a red-light plastic-fibre receiver on IHP SG13G2. It uses the 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh and cap_cmim). From one design file per cell it writes the SPICE netlist, the testbenches and the layout, and the machine's `signoff` command judges the result.

## Getting started

On a fresh machine, two commands are needed:

```
make        # netlist, testbenches and layout of the TIA
make test   # tests, then sign-off
```

Only the verdict SIGNOFF PASS counts as signed off.

The steps can also be run one at a time with `make netlist`, `make benches`, `make draw`, `make check` (tests only) and `make signoff`. Each of them calls `bin/platiq`, for example `bin/platiq netlist tia`. The kit of a cell is read from the `kit` line of `signoff/<cell>.limits.toml`, and `--kit NAME` overrides it. When platiq finds an error it prints `platiq: <message>` and exits with status 1, and in that case no file has been written.

## Tools

| tool | version |
| --- | --- |
| tclsh with tcllib | 8.6 |
| ngspice | 45 |
| KLayout | 0.30 |
| IHP SG13G2 PDK | under `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | the machine's sign-off command |

## Folders

| folder | contents |
| --- | --- |
| `bin/` | the `platiq` command |
| `lib/platiq/` | the Tcl package: kit, design loader, netlist, testbench and layout writers |
| `designs/<cell>/` | the design file of each cell, a Tcl dict of sizes |
| `netlists/` | netlists written by `platiq netlist` |
| `benches/` | ngspice testbenches written by `platiq benches` |
| `layout/` | the KLayout generators |
| `signoff/` | sign-off configuration, limits and pending items |
| `doc/` | design notes |
| `tests/` | tcltest suites, run by `tests/all.tcl`, with their inputs in `tests/cases/` |
| `build/` | generated layout parameters, GDS and sign-off reports (not kept in git) |
