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

`platiq::tables::bias L GM/ID VDS VSB` goes the other way. It searches down from the top of VGS for the gm/ID target and returns the VGS, the current density `id_density` in A per um of width, and the other values at that point. When gm/ID crosses the target more than once, the crossing nearest strong inversion is taken. gm/ID peaks in weak inversion and falls again at the lowest VGS, where leakage sets the current, so a target near the peak is met twice. The nmos at tt and 0.45 um peaks at 28.1 /V near VGS = 0.45 V (VDS 1.675 V, VSB 0), and 27 /V gives 0.53 V rather than 0.21 V.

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

`make check-tables` simulates a device of another size directly (35 um in 7 fingers, L = 0.8 um) at one point per device and condition, VGS off the grid and VDS between grid values, and compares every column with the table scaled to 35 um. Where ngspice has a second way to a value, the check takes it. Four copies of the device each have one terminal driven in an ac run at 1 MHz, and the small-signal values come from their terminal currents. A noise run of the drain current gives sid at 1 GHz and sfl as the excess at 1 Hz. Only vth and vdsat are taken from the model's operating point of the check device, as the sweep takes them.

| column | how ngspice gives it | limit | nmos error | pmos error |
|---|---|---|---|---|
| id | operating point, drain source current | 2% | +0.21 to +0.22% | +0.11% |
| gm | ac, drain current with the gate driven | 2% | +0.01% | -0.01% |
| gds | ac, drain current with the drain driven | 5% | +0.30 to +0.31% | +0.65 to +0.68% |
| gmbs | ac, drain current with the bulk driven | 2% | 0.00 to +0.02% | 0.00% |
| cgg | ac, gate current with the gate driven | 5% | +1.42 to +1.59% | 0.00% |
| cgs | ac, gate current with the source driven | 5% | +1.80 to +2.09% | -0.01% |
| cgd | ac, gate current with the drain driven | 20% | +16.34 to +17.51% | +0.02% |
| cdd | ac, drain current with the drain driven | 15% | -2.22 to +0.77% | -7.22 to -7.15% |
| vth, vdsat | operating point of the check device | 2% | +0.02% at most | +0.01% at most |
| sid | noise at 1 GHz | 20% | -15.03 to -9.61% | -8.82 to -8.53% |
| sfl | noise at 1 Hz less that at 1 GHz | 2% | +0.30 to +0.33% | +0.33 to +0.34% |

Each error cell gives the spread over tt, ss and ff from one `bin/platiq check-tables` run on the tables of the commit that added the ac and noise runs. Every limit fails a value off by a factor of 2 either way. The tests double and halve each column of a copy of the nmos table at tt and see only that column fail, and they also show a swapped VGS and VDS and a width that does not scale being caught.

Three limits are wide because the tables differ from the device there. The known limits below explain cgd and sid. The junction part of cdd goes with the number of drain regions rather than the width, which leaves the pmos 7% low at 7 fingers.

Five limits of the tables are known. Each has a test case that fails and is listed in `tests/misses`. The figures of the first three come from those cases in the `make check` of the eight-core CI run of the CI time document, and those of the last two from the check run above.

- The narrow-width effect of PSP ties the scaling to the 5 um finger of the sweep. 37 um in 3 fingers (12.3 um each) draws 5.6% less current at the check point than the table scaled to 37 um. A sizer should keep its fingers near 5 um, or accept that error.
- Linear interpolation over the 0.5 V steps of VSB reads the current 5.9% high at VSB = 0.25 V, because the threshold follows the square root of the surface potential.
- In weak inversion the current roughly doubles per 25 mV step, so at gm/ID near 30 the current halfway between grid points reads 7.5% high. At gm/ID near 16 (VGS = 0.8125 V) it was 1.3% in a single scratch run of the same comparison, which is not part of the tests.
- The nmos gate overlap holds 0.6 fF per device beside 1.27 fF per 5 um finger (the model's `cgdol` at 1, 2, 3 and 4 fingers of 5 um), so the two-finger table scaled to 7 fingers reads cgd 17% high. The TIA's input device has two fingers per unit, where the error is small.
- The table's sid is the channel noise that PSP reports. The device also carries the thermal noise of its gate, drain, source and bulk resistances, which the noise run sees, so the table reads the drain noise 9 to 15% low. The sizer's noise prediction inherits this.
