# gm/ID tables

The sizers work from gm/ID tables that platiq sweeps from the kit's PSP models in ngspice, not from square-law hand formulas. Each table holds one device at one MOS condition. `make tables` (or `bin/platiq tables`) builds all six into `build/gmid/`, and they are never committed.

| condition | MOS section | temperature |
|---|---|---|
| tt | mos_tt | 27 C |
| ss | mos_ss | 85 C |
| ff | mos_ff | -40 C |

These are the MOS process and temperature of the five corners in the TIA limits. The resistor and capacitor corners do not enter a MOS table.

## Grid

A device of 10 um in 2 fingers is swept with its source at ground. One ngspice DC sweep covers VGS against VDS at one length and one source-bulk voltage, so a table holds 40 sweeps.

| axis | values |
|---|---|
| L | 0.45 um (0.40 um for sg13_hv_pmos), 0.6, 0.8, 1, 1.5, 2, 3 and 5 um |
| VSB | 0, 0.5, 1, 1.5 and 2 V |
| VGS | 0 to 3.3 V in 25 mV steps (133 values) |
| VDS | 0.05 to 3.3 V in 0.325 V steps (11 values) |

For the pmos the gate and drain sources are turned round, so its table holds magnitudes too (VSG, VSD, VBS and a positive drain current), and the two devices read the same way.

VSB goes up to 2 V for the transmission gates of the TIA's taps. The pmos of a gate has its n-well at vdd and its source at the output, so it sits 1.77 to 2.10 V below its well at tt with setting 1 closed and 200 to 67 uA of photocurrent (ngspice operating points of the TIA netlist at 9ac66db). The sizer looks each device up at its own VSB and takes a switch past the table's last VSB at that value.

We keep VDS coarse on purpose. A full 133 by 133 grid would make about 1.6 GB of text (DR9), while the eleven values cost about 8.5 MB per table and 51 MB in all (`bin/platiq tables` at fe7ced5).

## Columns

| column | unit | meaning |
|---|---|---|
| vgs, vds | V | the grid point |
| id | A | drain current |
| gm, gds, gmbs | S | transconductance, output conductance, body transconductance |
| cgg | F | gate capacitance, d(Qg)/d(Vg), with both overlaps |
| cgs, cgd | F | gate-source and gate-drain capacitance, -d(Qg)/d(Vs) and -d(Qg)/d(Vd), each with its overlap |
| cdd | F | drain capacitance, with the gate-drain overlap and the drain junction |
| vth, vdsat | V | threshold and saturation voltage |
| sid, sfl | A^2/Hz | thermal noise current and flicker noise current at 1 Hz |

PSP reports its intrinsic capacitances without the overlaps (`cgsol`, `cgdol`) and the junction (`cjd`), so the sweep adds them up. An ac run of the gate current agrees with `cgg` within 1.6% at the check point below. The gate-bulk overlap is not an operating-point output of PSP and is left out. It is the model's `cgbovl` of 0.25 fF on the swept device, and a scratch ac run of that device at VGS = 1 V read 0.27 fF more than the table's sum. In the same scratch run `cgs` and `cgd` matched the ac currents within 0.1%, while `cdd` read 0.3 fF (6%) low in strong inversion and exactly with the device off. The junction part of `cdd` depends on the finger count and the kit's diffusion lengths, so it scales only roughly with width.

A table file starts with a header of `key value` lines (kit, device, condition, model file and section, temperature, width, fingers and the grid), then each sweep as a `sweep L VSB` line followed by its 1463 rows in VGS-fastest order, and ends with a line `end`. A file that lacks any of these is refused as a whole.

## Lookup

`platiq::tables::select DEVICE CONDITION` loads one table, replacing the one loaded before, and refuses a file whose header names another device, condition or kit. `platiq::tables::lookup L VGS VDS VSB ?W?` then interpolates linearly in VGS, VDS and VSB at one of the listed lengths. A length between them is refused, because the values change too much from one listed length to the next: at tt, VGS 0.9 V and VDS 1.2 V the 0.6 um values carry 21% more current than ngspice gives at 0.7 um (one ngspice operating point against the table). With a width in um, the currents, conductances, capacitances and noise are scaled from 10 um. A point outside the grid, by any amount, is an error, and nothing is extrapolated.

`platiq::tables::bias L GM/ID VDS VSB` goes the other way. It searches down from the top of VGS for the gm/ID target and returns the VGS, the current density `id_density` in A per um of width, and the other values at that point. When gm/ID crosses the target more than once, the crossing nearest strong inversion is taken.

The same lookups work from the command line, with the unit of each value and the width that the values are for:

```
$ bin/platiq bias sg13_hv_nmos tt 0.45 10 1.2 0
length     0.45         um
width      10           um
vgs        0.778047     V
...
gm_id      9.97342      1/V
id_density 4.98135e-06  A/um
```

The gm/ID printed is the table's at the VGS found, which lies between grid points, so it differs a little from the request.

## Accuracy

`make check-tables` simulates a device of another size directly (35 um in 7 fingers, L = 0.8 um) at one point per device and condition, VGS off the grid and VDS between grid values, and compares the operating point and an ac gate current with the table scaled to 35 um. The limits are 2% on id and gm and 5% on cgg, tight enough to catch a factor of 2, a swapped VGS and VDS or a width that does not scale. The tests show the last two being caught.

| device | VGS, VDS, VSB | id | gm | cgg |
|---|---|---|---|---|
| sg13_hv_nmos | 1.0125, 1.6, 0.5 V | +0.21 to +0.22% | +0.01% | +1.42 to +1.59% |
| sg13_hv_pmos | 1.2125, 1.6, 0.5 V | +0.11% | -0.01% | 0.00% |

Each cell gives the spread of the table's error over tt, ss and ff, from `make check-tables` in the eight-core CI run of the CI time document.

Three limits of the tables are known. Each has a test case that fails and is listed in `tests/misses`, and the figures below come from those cases in the `make check` of the same run.

- The narrow-width effect of PSP ties the scaling to the 5 um finger of the sweep. 37 um in 3 fingers (12.3 um each) draws 5.6% less current at the check point than the table scaled to 37 um. A sizer should keep its fingers near 5 um, or accept that error.
- Linear interpolation over the 0.5 V steps of VSB reads the current 5.9% high at VSB = 0.25 V, because the threshold follows the square root of the surface potential.
- In weak inversion the current roughly doubles per 25 mV step, so at gm/ID near 30 the current halfway between grid points reads 7.5% high. At gm/ID near 16 (VGS = 0.8125 V) it was 1.3% in a single scratch run of the same comparison, which is not part of the tests.
