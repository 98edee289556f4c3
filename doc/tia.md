# TIA core

The TIA is two identical common-source shunt-feedback stages, one for the signal photodiode and one for its shielded dummy ("Optical Communication over Plastic Optical Fibers", Sections 6.3 and 7.1.1). Each half is an sg13_hv_nmos input device with an rppd load to vdd and an rppd feedback resistor from drain to gate. The gate sits at one gate-source voltage (0.89 to 1.03 V over the corners at maximum gain, as the sizer predicts it) and the bias sets itself through the feedback resistor, so the cell has no bias input and no ideal element. Both halves switch their taps together, so the two outputs match in the dark and the differential output carries only the signal.

| pin | direction | meaning |
|---|---|---|
| inp | in | signal input, photodiode cathode |
| inn | in | dummy input, shielded photodiode |
| outp, outn | out | differential output, outp on the signal side |
| t1, t2, t3 | in | thermometer tap controls (3.3 V logic), high closes a tap |
| vdd, vss | supply | 3.3 V and ground, vss also ties the substrate |

`bin/platiq size tia` sizes the cell from the gm/ID tables, the rows of `signoff/tia.limits.toml` and the choices in `designs/tia/design.tcl`, and writes `designs/tia/sizing.tcl`. The netlist, the testbenches and the layout are all made from that file. This document explains how the sizer works and what it chose.

## Gain taps and the input range

Each half has three more feedback paths, each an rppd in series with a CMOS transmission gate. The resistor sits on the input side and the gate on the output side, where the node moves between about 0.9 V and 1.6 V with the average photocurrent. A thermometer code on `t1` to `t3` closes them one by one, and three inverters in the cell make the gate complements `t1_b` to `t3_b` for both halves.

The photocurrent is drawn through the load and comes out of the input device's current. Closing a feedback tap lowers the output excursion but does not give the device more current, so each tap also closes a switched load, a resistor from the output to an sg13_hv_pmos switch to vdd, driven by the same `tk_b`. Each switched load adds a share of the main load's conductance, which the sizer picks from `load_share` in the design file. We chose switched loads over a DC cancellation source at `inp`, because a cancellation loop driven from the averaged output would remove the very level that the AGC window reads.

## How the sizer works

The photodiode capacitance follows from the 300 um diameter and 0.0158 fF/um2 of Table 5.1 ("Optical Communication over Plastic Optical Fibers", Section 5.7), C_PD = pi (150 um)^2 x 0.0158 fF/um2 = 1.1168 pF. The tool computes this value and writes it into every testbench.

Each half is modelled as the book's single-pole amplifier (equation 6.5) in the feedback loop of equation 6.10. At a corner, the input device's bias is solved from the tables so that its drain current equals the load current less the photocurrent, with its gate at the input and its drain at the output. The values at that point give

    A0 = gm (RL || ro || Rf),   tau = A0/gm x (C_load + C_dd + C_switches),   C_T = C_PD + C_gg + C_gd A0

and the closed loop is

    Zt(s) = Rf A0/(A0 + 1) / (1 + a1 s + a2 s^2),   a1 = (tau + Rf C_T)/(A0 + 1),   a2 = tau Rf C_T/(A0 + 1)

from which the -3 dB bandwidth and the peaking are solved exactly. We do not use the damping of equation 6.13, which drops a 1/A0 term and reads low (DR4). The resistors take the kit's sheet resistance of their corner and its tc1, tc2 and head coefficients, so rppd is 0.894 of its drawn value at fast (-40 C) and 0.911 at slow_lowr (85 C).

Noise follows equation 6.26. The feedback resistor adds 4kT/Rf, and the drain noise of the device and the load, referred to the gate, reaches the input through 1/Rf and the input capacitance C_PD + C_gg. Flicker noise is taken from the table's 1 Hz value as 1/f. The dummy half's noise adds in power, because it appears on `outn`.

The search works through the channel lengths and gm/ID values listed in the design file.

1. At tt, `platiq bias` gives the gate voltage and current density for the gm/ID with the drain at the gate voltage, which is the dark bias. That fixes the product of load resistance and device width.
2. At every corner the dark bias per um of width is solved with that product, scaled by the corner's resistors.
3. Rfb is the least value that meets the Zt row, with its margin, at both low-resistor corners (slow_lowr and fast, DR1). The width is the least whose exact response meets the bandwidth and peaking rows at both high-resistor corners (slow and fast_highr). Rfb loads the amplifier, so the two are repeated until C_T changes by less than 0.1%. A start that no width can serve is rejected with the bandwidth it reached and the one that equation 6.4 gives.
4. The width becomes 2-finger units of each finger width in the design file, in the least number of units and one more. The load resistor follows from the product. A width that cannot carry the top of the second tap's window at tt (the lowest VH over that setting's small-signal Zt, against the dark current with every switched load of the largest share) is raised to that width first. Each such core is then screened on the edge of setting 2 at tt and at the lowest supply, with the most load current and the least step that any variant gives, and gets half as many units again, at most three times, if it still runs out of bias there.
5. Each core is crossed with every switched-load share, load switch width, set of step weights and kind of the tap and switched-load resistors in the design file. The resistors start at the narrowest width listed for their role, the kit's minimum of 0.5 um.
6. The taps are sized at tt in the dark, where no current flows in the feedback paths, so that the three steps add up to the gain-range row with its margin and 0.8 dB more, split by the step weights. The extra covers the switches' higher resistance at the slow corners, which took up to 0.7 dB off the range. Each tap's nmos switch takes 20% of its path's resistance, and its pmos is twice as wide.
7. The candidates are walked in order of drawn area (DR19). Each is judged on the binding rows, and on the stretch rows that are met today (gain range, bandwidth and peaking at every tap), at the five corners and the four gain settings, in the dark and at the step-down edge of each setting (DR3, DR15, see Window edges below), and on the supply current at 3.3 V. The corners go in order of supply, lowest first, and the judgement stops at the first corner after which a row fails. A candidate that misses Zt gets a larger Rfb, one that misses bandwidth gets more units, one that misses the gain range gets larger steps, and one whose setting runs out of bias before its edge gets half as many units again, each at most three times. One that misses a lit figure or the 4-PAM spacing is also tried at the next lower VH in the list, and one that misses the offset with the next wider main load or switched loads. Each of these enters the walk at its own area.
8. A candidate that meets the binding rows gets the costly rows. The offset comes first, at every setting at tt from the kit's mismatch parameters (the hand calculation of `bin/platiq check-offset`, with the bias from the tables). Only if it meets the offset row does it get the input range and the 4-PAM spacing at every corner, from the sizer's own DC solution of each half at the loop's edges. The first candidate that meets every row has the least area of all.

The margins are 0.5 dB on Zt and peaking, 12% on bandwidth, 10% on noise, 5% on supply current, 0.3 dB on the gain range, 5% on the input range, 10% on the 4-PAM spacing and 20% on the offset. The bandwidth margin covers the sizer's own error (the exact response reads 4% to 6% high against ngspice) and the wiring added by extraction. The offset margin is wide because signoff judges 30 samples, whose three sigma scatters by about 13% around its true value. If no candidate meets the binding rows, the sizer names the candidate that came closest and each row it missed, with the value, the corner and the shortfall, and it writes nothing.

The walk stops at a count of evaluations (160 in the design file). When it stops without a candidate that meets every row, a stretch row that no evaluated candidate met is set aside with its best figure, and the least area that meets the binding rows and the other rows wins. The sizing file and the sizer's output say which rows were set aside and how much of the queue was left.

A candidate that runs out of bias before one of its edges also passes over every later candidate with the same core and taps, no larger share, no wider load switch and no higher VH, because each of those draws less current where it needs more.

The input range is the reach of setting 3, half the photocurrent at which its chord transimpedance from the dark first leaves the 1 dB band around its slope over the first 1 uA, as the `range` bench reads it from its 1 mA sweep. The sizer looks up to 2 mA, so its figure is not capped at 500 uA. The 4-PAM spacing takes four levels from the dark to twice the average, for averages on a 25 uA grid and at each edge up to 300 uA, each at the setting that the loop holds there, as the `pam4` bench does. `make check-predict` compares both with ngspice at tt on the schematic, within 20% for the reach and 30% for the 4-PAM figure.

Every closed switch is looked up at its own DC operating point at every corner (DR18). A half is solved with the switches' last resistances, each switch is then looked up at the voltages and the current that this gives, and the two steps repeat until no switch moves by more than 0.2%. The DC solution takes each switch's chord resistance (V/I) and the small-signal figures take 1/gds. A switched load's pmos sees its full gate drive and the drop of its branch current. A tap's transmission gate sits between the output and its resistor, so both of its devices see the output voltage, less the drop across the gate. The gate's pmos sits about 2 V below its n-well at vdd, so the tables run to a VSB of 2 V (doc/gmid.md). A closed switch drops 40 to 140 mV, between the table's VDS points of 0.05 and 0.375 V, where its current bends over, so the chord is taken from the conductance I/V interpolated between the two points, which is nearly straight in triode. Against a scratch ngspice deck of setting 1 at tt on the first sized design, the tap 1 gate read 10.5% low at 67 uA with the tables stopping at 1 V, and 21% high at 200 uA with the tables to 2 V but the current interpolated, and within 1% from 67 to 200 uA with both changes. At slow, on setting 3 with 480 uA, the hand design's 4 um load switch is 1,901 Ohm in the sizer against 1,881 Ohm in an ngspice operating point (`size-tables-switch-1`), where a lookup at tt and 50 mV gives 1,177 Ohm, and the tap 3 gate is 538 Ohm against 543 Ohm.

## Sizes

| device | each half | notes |
|---|---|---|
| input nmos | 4 x (W 12 um, 2 fingers), L 0.45 um | gm/ID 5.5 /V at tt, the two devices interdigitated in one p+ guard ring |
| feedback rppd | 5870 Ohm, W 0.5 um | |
| load rppd | 2603 Ohm, W 0.5 um | |
| tap 1, 2, 3 rppd | 4472, 2241, 1171 Ohm, W 0.5 um | in parallel with the feedback resistor |
| tap 1, 2, 3 switch | nmos 1.95, 3.95, 7.8 um at L 0.45 um, pmos 3.9, 7.9, 15.6 um at L 0.40 um | |
| switched loads | rhigh 5916 Ohm, W 1 um, each with an 8 um pmos switch in 2 fingers | 0.44 of the main load's conductance |
| inverters (shared) | nmos 1 um, pmos 2 um | |

The upper threshold VH is 0.3 V, the last of the three values in the design file, because at 0.4 and 0.35 V the same circuit missed the 4-PAM row at slow. The sizer chose rhigh for the switched loads, where its spread over the corners barely moves the lowest setting's Zt, and 1 um for them because the offset row at setting 3 needed the width. Every other resistor is rppd at the kit's minimum width. The search stopped at its bound of 160 evaluations without a candidate that meets the input range row, which no candidate it judged met (its best was 454.3 uA at slow, from this design), so the range row was set aside and the least area that meets every other row won.

Resistor lengths follow from the ohm values in `lib/platiq/kit.tcl` (R = 260 Ohm/sq x L / (W + 0.012 um) + 70 Ohm um / W at 27 C).

A resistor is drawn as rhigh by giving its part a kind, for example `load {ohm 6750 w 1.0 kind rhigh}`. A part without a kind is rppd. The sizer writes the kind of every part. The kit module reads both kinds from the kit's subcircuits and their r3_cmc models, which give rhigh as R = 1360 Ohm/sq x L / (W - 0.08 um) + 160 Ohm um / W at 27 C, with the heads following the same tc1 and tc2 as the body. Its sheet moves much further between the resistor corners than rppd's and its tc1 is -2300 ppm/K, so a 20 kOhm rhigh at W 1 um is 0.657 of its typical value at slow_lowr and 1.452 at fast_highr, where an rppd of the same value is 0.910 and 1.089. These figures come from the kit tests `kit-rhigh-corner-slow_lowr`, `kit-rhigh-corner-fast_highr` and `kit-rppd-ratio`, and the first two agree with ngspice within 0.1%. Its local mismatch is 5% um on the sheet, against 1.5% um for rppd.

## Results

The first column is the sizer's prediction in `designs/tia/sizing.tcl`. The second comes from a whole `signoff run signoff/tia.toml` (signoff 1.6c) in the work tree at commit 6a1e935, on the klayout-pex netlist of the layout (see Extraction below), at the five corners of the specification with 150 fF on each output, dark and at each setting's own step-down edge (55.9 to 71.6 uA at maximum gain). That run gave SIGNOFF OPEN with only the two AGC rows failing, and caught all three faults.

The bandwidth figures hold at that load only, because a lighter load gives less bandwidth. The load is `output_load_ff` in the design file, which the sizer and every bench read, so both columns are at 150 fF.

| figure | predicted | after extraction | worst corner | limit |
|---|---|---|---|---|
| Zt at maximum gain | 72.99 dBOhm | 72.93 dBOhm | slow_lowr, at the edge | at least 72 |
| bandwidth at maximum gain | 153.6 MHz | 145.1 MHz | slow, at the edge | at least 120 |
| peaking at maximum gain | 0 dB | 0 dB | every corner | at most 1.5 |
| input noise, 1 Hz to 120 MHz | 36.4 nA | 40.2 nA | slow_lowr, at the edge | at most 60 |
| supply current at 3.3 V | 4.34 mA | 4.24 mA | fast, all taps closed | at most 5 |
| core area | 2130 um2 | 2130 um2 | | at most 20000 |
| gain range | 18.32 dB | 18.99 dB | slow_lowr | at least 18 |
| least bandwidth over the taps | 153.6 MHz | 145.1 MHz | slow, maximum gain | at least 120 |
| input range | 454.3 uA | 442.3 uA | slow | at least 500 (missed) |
| 4-PAM level error | 3.76% | 3.88% | slow | at most 5 |
| offset, three sigma of 30 samples | 11.53 mV (greatest over the settings) | 12.57 mV | tt, maximum gain | at most 15 |

The first sized design of this release (3187 um2, 1 um rppd everywhere, VH 0.4 V, ff4af70) read 455.8 uA of input range and 9.41% of 4-PAM error at slow in the same kind of run. The new design is a third smaller, meets the 4-PAM row and reaches 3% less far.

`make check-predict` compares the predictions at tt with an ngspice run of the schematic netlist. Its bounds are 1 dB on Zt and peaking, 5% on the gate and Miller capacitance, 10% on A0 and the step-down edges, 25 mV on the input and output voltages, 20% on the reach, 30% on the 4-PAM error and 25% on the rest, so a factor of 2 fails every one. Peaking is 0 dB in both. The capacitance comes from the ac current of a 0 V source placed in the gate of XMINP in a copy of the netlist, because ngspice gives no terminal currents for the OSDI models. A0 comes from the device's gm and gds in the op, the load's current over its drop and the feedback resistance across it over the photocurrent in the lit op (5868 Ohm), which serves for the dark as well. The figures below are from `bin/platiq check-predict tia` at commit f80f354.

| state | Zt | bandwidth | gate and Miller capacitance | A0 | vin, vout | noise | supply current |
|---|---|---|---|---|---|---|---|
| dark | 74.23 against 74.19 dBOhm | 211.3 against 202.4 MHz (+4.4%) | 196.2 against 193.7 fF (+1.3%) | 7.114 against 7.147 | 0.963 against 0.968 V | 30.77 against 32.46 nA (-5.2%) | 1.796 against 1.791 mA |
| lit, 62.71 uA | 74.15 against 74.11 dBOhm | 200.5 against 190.2 MHz (+5.4%) | 182.2 against 180.0 fF (+1.2%) | 6.655 against 6.644 | 0.915 against 0.920 V, 1.283 against 1.288 V | 30.95 against 33.05 nA (-6.3%) | |

The reach of setting 3 at tt is 599.4 uA predicted against 591.1 uA in ngspice (+1.4%), and the worst 4-PAM error 2.15% against 2.25% (-4.5%), which ngspice puts at 300 uA on setting 3. `bin/platiq check-offset tia build/signoff/tia/spec/mc` on the run's 30 samples puts the sizer's three sigma at 1.004 to 1.085 of the samples' at the four settings (see Offset below).

Peaking is 0 dB at every tap, so the lowest setting, where the feedback pole moves up towards the amplifier pole (Section 6.7), is still overdamped.

## Window edges

The AGC loop leaves a setting when the averaged differential output reaches its upper threshold VH (`window_high_v`, which the sizer chose as 0.3 V), and with one VH that photocurrent moves with the corner. So the window tops are not a design input. The `range` bench and the sizer both find each setting's step-down edge at every corner from a DC solution, and the `ac`, `noise`, `psrr` and `pam4` benches judge their lit figures there (DR15). Until the detector is built we assume 20 mV of detector offset (`detector_offset_v`), because a comparator pair of 4 um2 sg13_hv_nmos has 15 mV at three sigma from the kit's delvto. The loop may then step down anywhere between the crossing of VH less 20 mV and that of VH plus 20 mV, so a setting is judged lit at the later one, the most light it can hold. The lowest setting is judged at the end of the supported range, 500 uA, which the sizer takes from the `input_range` row. A setting whose output never reaches the threshold by 1 mA ends its bench with an error and no figure.

Step-down edges in uA, from the `range` bench of the same run on the klayout-pex netlist, with the sizer's own prediction beside each, at VH 0.3 V:

| corner | setting 0 | setting 1 | setting 2 | earliest step (VH less the offset), 0, 1, 2 |
|---|---|---|---|---|
| tt | 62.7 (62.7) | 132.7 (133.1) | 285.9 (288.3) | 54.9, 116.2, 250.2 |
| slow | 58.0 (58.0) | 115.9 (116.3) | 243.9 (246.2) | 50.7, 101.6, 213.8 |
| slow_lowr | 71.6 (71.6) | 138.8 (139.3) | 285.9 (289.1) | 62.6, 121.7, 250.9 |
| fast | 68.6 (68.5) | 150.2 (150.7) | 325.3 (329.0) | 60.1, 131.6, 284.7 |
| fast_highr | 55.9 (55.9) | 123.9 (124.2) | 270.0 (272.7) | 48.9, 108.5, 236.3 |

The sizer's edges agree within 1.2%. They did so only once the pmos of each transmission gate was counted. In a scratch run on the schematic with the nmos alone, the sizer put the tap 2 edge 9.7% low at slow_lowr. `make check-predict` holds the three edges at tt within 10% of ngspice on the schematic. The edges span 55.9 to 71.6 uA at setting 0, 115.9 to 150.2 uA at setting 1 and 243.9 to 325.3 uA at setting 2, so no fixed list of window tops could stand for every corner.

## Extraction

signoff judges the TIA on a netlist that klayout-pex extracts from the layout. `make pex` runs klayout-pex 0.6.12 (2.5D engine, RC mode, one thread) on `build/gds/tia.gds` through `layout/pex.py`, and `bin/platiq extract tia` writes two netlists from its output:

| file | contents |
|---|---|
| `build/pex/tia.spice` | the netlist that signoff simulates (the `extracted` key in `signoff/tia.toml`), reduced by TICER at 0.1 ps |
| `build/pex/tia.full.spice` | the same extraction unreduced, kept for the comparison below |

klayout-pex writes the ports in its own order (`inp inn outp outn vdd t1 t2 t3 vss`), so they are mapped by name to the schematic's. Every sg13_hv MOS gets `pre_layout=0`, because the extracted wiring already holds the overlap and fringe capacitance that the model would otherwise estimate on top (DR13). The step stops, and leaves neither file behind, when klayout-pex exits non-zero or writes no netlist, or when its netlist lacks the `tia` subcircuit, its `.ends`, a port of the schematic or any MOS.

### Well ties

klayout-pex finds devices and nets with the kit's own KLayout LVS deck. By default that deck extracts each ntap1 and ptap1 as a two-terminal device between the tie and its well, so the n-well under all fifteen pmos devices became a net of its own, tied to vdd only through an `ntap1` instance, and signoff refused the netlist ("port vdd lacks 15 sg13_hv_pmos body"). The layout was not at fault. The tie is the kit's ntap1 PCell, contacted and strapped to the vdd rail in Metal1, and Magic and signoff both read it as a wire. The deck has a switch for this (`disable_tap_extraction`) that connects each tie to its well, but klayout-pex passes a fixed set of deck parameters that leaves it out, so `layout/pex.py` sets it before klayout-pex starts. `bin/platiq extract` refuses a netlist that still holds a tap device.

klayout-pex's own LVS step still prints "Netlists don't match". The deck's reader builds MOS and resistor devices from CDL element lines (M and R), and our schematic is written for ngspice with X lines, so the schematic in its LVS database holds the 24 nets and no device. It also runs without combining parallel devices. The RC network is built from the layout's connectivity, which that comparison does not change, and signoff's `lvs` check matches the klayout-pex netlist with the schematic (42 devices and 9 ports).

### Reduction

Unreduced, the netlist holds 3,086 resistors and 6,235 capacitors, and a transient costs about seven times as much as on Magic's netlist. TICER at 0.1 ps leaves 327 resistors and 3,309 capacitors. `make pex-cost` times 1 us of 100 Mb/s PRBS7 on-off light at 100 uA average at tt, one ngspice run at a time, in the work tree of commit feba941:

| netlist | resistors | seconds per simulated us |
|---|---|---|
| schematic | 0 | 4.96 |
| Magic's extraction | 433 | 51.45 |
| klayout-pex, reduced (signed off) | 327 | 52.46 |
| klayout-pex, unreduced | 3,086 | 369.39 |

The reduced netlist costs 1.02 times Magic's, inside the factor of two that the AGC benches can afford (DR11), and the output swing agrees with the unreduced netlist to 0.1 mV.

### Against Magic

`make check-pex` has `signoff extract` write Magic's extraction of the same GDS (`-D pex_netlist=` empties the `extracted` key), and compares three things:

- the wiring capacitance of `inp` and `outp`, summed over every capacitor with one terminal on the net, must agree with Magic's within a factor of 1.5 either way;
- Zt and bandwidth at tt, dark and lit, on the reduced netlist must lie within 0.1 dB and 2% of the unreduced one;
- the bandwidth at tt, dark and lit, on the reduced netlist must lie within 4% of Magic's. A scratch run of the same deck with `pre_layout` left at 1 read 7.3% lower, so this catches DR13.

The figures below are from `make check-pex` in the work tree of commit feba941.

| net | klayout-pex | Magic | ratio |
|---|---|---|---|
| `inp` | 9.64 fF | 10.98 fF | 1.14 |
| `outp` | 19.43 fF | 22.97 fF | 1.18 |

| netlist at tt | Zt dark | Zt lit | bandwidth dark | bandwidth lit | noise dark | noise lit |
|---|---|---|---|---|---|---|
| schematic | 74.26 dBOhm | 74.12 dBOhm | 199.8 MHz | 180.5 MHz | 31.30 nA | 32.18 nA |
| Magic's extraction | 74.26 dBOhm | 74.12 dBOhm | 199.1 MHz | 179.6 MHz | 31.46 nA | 32.36 nA |
| klayout-pex, reduced | 74.27 dBOhm | 74.12 dBOhm | 202.2 MHz | 181.9 MHz | 31.54 nA | 32.46 nA |
| klayout-pex, unreduced | 74.27 dBOhm | 74.12 dBOhm | 202.2 MHz | 181.9 MHz | 31.54 nA | 32.46 nA |

Over all of its wiring klayout-pex finds 143.5 fF against Magic's 217.4 fF (signoff's `pex` figure), above the half that signoff requires. The signal nets agree within 18%, and the rest of the difference lies on the supply and control nets. With `pre_layout=0` on both, the klayout-pex netlist reads 1.3% to 1.5% more bandwidth than Magic's.

The six binding rows on both netlists, each the worst over the five corners, dark and lit:

| row | klayout-pex (signed off) | Magic | corner |
|---|---|---|---|
| Zt at maximum gain | 72.95 dBOhm | 72.94 dBOhm | slow_lowr |
| bandwidth | 133.3 MHz | 132.1 MHz | slow |
| peaking | 0 dB | 0 dB | every corner |
| noise | 38.81 nA | 38.71 nA | slow_lowr |
| supply current | 4.421 mA | 4.452 mA | fast |
| core area | 3248 um2 | 3248 um2 | |

The klayout-pex column comes from the whole `signoff run` that `.ci/run` made in a clean clone of commit feba941 on two cores, and the Magic column from `signoff run signoff/tia.toml -D pex_netlist= --only lvs,pex,spec` in the same clone right after it. The stretch rows move as little: gain range 18.79 against 18.83 dB, input range 468.7 against 470.4 uA, 4-PAM spacing 11.04% against 10.77% and offset 9.00 against 9.45 mV (three sigma of 30). The dark PSRR at tt falls from 91 to 101 dB on Magic's netlist to 63 to 67 dB on klayout-pex's, because the two halves' extracted wiring differs slightly, while the lit figures, which set the row, agree within 0.3 dB.

## Input range and linearity

The `range` bench sweeps the photocurrent from 0 to 1 mA in 2 uA steps at each gain setting and compares the chord transimpedance, (V(I) - V(0)) / I of the differential output, with the small-signal value that `tf` gives at zero current. On-off data with an average I swings from zero to 2I, so a setting holds an average when its chord stays within 1 dB up to twice that average. The bench prints this reach for each setting and the largest of the four as `max_input_ua`, which the stretch row `input_range` holds to 500 uA. It also prints the fold-back current, where the output at maximum gain has passed VH (`window_high_v`, 0.4 V) and falls below it again, because the input device has turned off and the photodiode model pulls `inp` negative (DR7).

The figures in this section and the next come from the whole `signoff run` (signoff 1.6c) in the work tree at commit 6a1e935, on the klayout-pex netlist:

| corner | reach, setting 0 | 1 | 2 | 3 | `max_input_ua` | fold-back at maximum gain |
|---|---|---|---|---|---|---|
| tt | 159.6 uA | 281.0 | 443.4 | 500 | 500 | 784.2 uA |
| slow | 123.0 | 213.1 | 334.1 | 442.3 | 442.3 | 699.4 uA |
| slow_lowr | 146.8 | 256.8 | 408.3 | 500 | 500 | 837.2 uA |
| fast | 203.0 | 364.4 | 500 | 500 | 500 | 990.5 uA |
| fast_highr | 168.6 | 295.9 | 455.8 | 500 | 500 | 833.0 uA |

A reach of 500 uA means the chord stayed within 1 dB over the whole sweep. The lowest setting misses the 500 uA stretch row only at slow, by 12%. Its switched loads give the input device back the current that the photocurrent takes, but more of them costs supply current: in the sizer's search no candidate reached 525 uA at slow inside the supply row, and the first sized design, at 4.43 mA against 4.24 mA after extraction, reached 455.8 uA there. The output at maximum gain rises past VH below 75 uA and stays above it up to at least 699 uA at every corner, so no current inside the 500 uA range reads as in-window by fold-back. Full-depth data is a different matter (second review, case 1). The bench also prints, for each setting, the mean of its outputs at 0 and 1 mA, which is what on-off data at 500 uA average gives when the TIA follows it without memory:

| corner | data mean, setting 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| tt | 0.001 V | 0.188 | 0.373 | 0.236 |
| slow | 0.001 | 0.051 | 0.125 | 0.228 |
| slow_lowr | 0.082 | 0.165 | 0.299 | 0.238 |
| fast | 0.138 | 0.463 | 0.469 | 0.219 |
| fast_highr | -0.088 | 0.237 | 0.431 | 0.254 |

At maximum gain the data mean lies below VH at every corner (-0.088 to 0.138 V), so a detector that averages the output would never step down from maximum gain with 500 uA of data. The detector must sense the peak or the input's saturation instead (DR12). These are quasi-static figures, and the AGC bench replaces them with transients.

The `pam4` bench places four equally spaced levels from zero to twice the average, at averages of 25 to 300 uA in 25 uA steps and at every step-down edge up to 300 uA, each at the setting that the loop holds there (the highest gain whose edge the average does not pass, so an edge is judged on its own setting). It prints the largest deviation of a level step from the mean step. Within each setting the error grows towards its edge, where the top level approaches the setting's 1 dB point:

| corner | worst level error | where |
|---|---|---|
| tt | 2.42% | 300 uA, setting 3 |
| slow | 3.88% | 300 uA, setting 3 |
| slow_lowr | 1.96% | 71.6 uA, setting 0 (its edge) |
| fast | 1.68% | 300 uA, setting 2 |
| fast_highr | 2.51% | 270.0 uA, setting 2 (its edge) |

Every corner meets the 5% stretch row. The first sized design missed it at slow (9.41%, 300 uA near the top of setting 2, whose edge lay just above it at VH 0.4 V). The sizer now lowers VH to 0.3 V, which puts 300 uA on setting 3 at slow and tt, and gives each switched load 0.44 of the main load's conductance. A lower VH leaves the AGC detector less signal against its offset, which the AGC issue has to weigh.

`make check-predict` runs the control blocks of the `range` and `pam4` benches on the schematic at tt and compares them with the sizer's `reach_ua` (the reach of setting 3) and `pam4_pct` (the worst level error). The range is swept to 2 mA there, because the bench's 1 mA sweep caps every reach at 500 uA and setting 3 reaches further. The reach must agree within 20% and the level error within 30%, so a prediction that is off by a factor of 2 fails. With the sizes of commit 5ea9a70, ngspice gives a reach of 621.6 uA for setting 3 and a worst level error of 1.52% at 82.8 uA, the edge of setting 0 (`bin/platiq check-predict tia` on that sizing with both keys added).

## Supply rejection

The `psrr` bench applies 1 V of ac ripple on vdd and reads the differential output from 1 kHz to 10 MHz, at every setting, dark and at the setting's step-down edge (the lowest setting at 500 uA). The halves share the supply and match in the dark, where the klayout-pex netlist gives 62 to 70 dB (same run as above), because the two halves' extracted wiring differs slightly. With light on the signal half its bias moves (the output rises by the signal and the device current falls), so the two resistive loads no longer carry the ripple alike:

| corner | least PSRR, lit, setting 0 | 1 | 2 | 3 |
|---|---|---|---|---|
| tt | 41.4 dB | 36.0 | 31.7 | 30.0 |
| slow | 37.7 | 30.7 | 26.1 | 22.4 |
| slow_lowr | 37.3 | 29.7 | 24.9 | 23.5 |
| fast | 45.0 | 41.1 | 36.9 | 36.8 |
| fast_highr | 45.3 | 41.9 | 37.6 | 34.5 |

Every corner misses the 40 dB stretch row at some setting, the worst being 22.4 dB at slow on setting 3 at 500 uA. Each half passes roughly vdd / (1 + gm RL) to its output, and the lit half's gm is lower, so the difference grows with the photocurrent. A pseudo-differential pair with resistive loads has no common-mode loop to remove it. A filtered or regulated supply for the TIA, or loads that track each other, would be needed, and neither is in this release.

## Offset

The halves are the same devices drawn as mirror images, so the differential output offset comes from mismatch. The `mc` bench reads it at maximum gain in the dark, and signoff runs it on 30 fixed-seed samples of the kit's mismatch models at tt (`mos_tt_mismatch`, `res_typ_mismatch`) on the extracted layout. `make mc` runs 300 samples and writes the distribution to `doc/tia_offset.md`.

In the dark no current flows in the feedback paths, so each half's output sits at the gate voltage where the input device takes the current of its load network. At a setting that network is the load in parallel with the switched load of every closed tap, each in series with its load switch, and its conductance G grows with every tap. An error e at the gate moves the output by e gm / (gm + gds + G), which is 0.897 at setting 0 and 0.867 at setting 3 at tt. The kit gives four sources of mismatch that matter here. At setting 0 they are:

| source | kit parameter | sigma at the differential output |
|---|---|---|
| threshold, Pelgrom over the 21.6 um2 gate | delvto 7 mV um | 1.93 mV |
| mobility, Pelgrom | factuo 0.5% um | 0.25 mV |
| gate length, 3 nm per instance | dl | 1.40 mV |
| load rppd, sheet, width and length (r3_cmc) | 1.5% um, 0.01 um, 0.01 um | 2.95 mV |

The gate-length term is a property of the kit's model. It draws dl once per instance, not over the area, and VGS moves by 1.1 mV per nm at the bias, at constant current and VDS. Magic extracts each of the ten fingers of an input device as an instance of its own, so the term falls by the square root of ten. On the schematic, where the device is one instance with m = 5, it is 3.98 mV and the offset is nearly twice as large.

The load term takes every resistor of the network, each weighted by its share of G and by R / (R + Rsw), because the load switch in series (Rsw) dilutes it. rhigh spreads more than rppd (5% um of sheet against 1.5% um), so switched loads in rhigh weigh more at the settings that close them. The feedback resistors and tap switches carry no current in the dark and do not enter. We leave out the load switch's own mismatch. The 4 um switch is 1,242 Ohm in ngspice, and with the kit's sigmas it varies by about 0.9%, but it is a sixth of its path, so it widens the load term at setting 3 by only 0.5%.

`bin/platiq check-offset` solves the input device of every setting in one ngspice operating point, with the load switches as pmos devices at their own gate and body, and takes the length sensitivity from a copy one kit sigma longer. That copy is diode-connected, so its step is scaled by (gm + gds) / gm back to constant VDS. It adds the terms in power at each setting and compares the result with the samples of that setting. It fails when the simulated sigma of any setting differs from its hand figure by more than a factor of 1.5, and `make test` runs it on signoff's 30 samples.

The sizer predicts the same figure from its own gm/ID tables, without ngspice, and writes 3 sigma at settings 0 to 3 into `designs/tia/sizing.tcl` as `predicted tt offset_setting_mv`. It takes the bias, gm, gds and load switches of each setting from its own operating point. The length sensitivity comes from the tables: the current at 0.45 um is found again at 0.6 and 0.8 um, and the quadratic through the three VGS is differentiated at 0.45 um. VGS bends hard near the minimum length, so at the dark bias this reads 0.835 mV per nm where ngspice gives 1.095, and the plain difference to 0.6 um would read 0.719. `check-offset` compares the sizer's figure with 3 times the simulated sigma of each setting, within the same factor of 1.5, and it fails when the sizing carries no such figure.

| run | samples | sigma | 3 sigma about the mean | hand sigma | simulated over hand |
|---|---|---|---|---|---|
| `signoff run`, whole, 92574c0 | 30 | 3.03 mV | 9.45 mV | 2.58 mV | 1.17 |
| `make mc`, work tree of 6300b7a | 300 | 2.45 mV | 7.52 mV | 2.58 mV | 0.95 |
| `signoff run`, whole, ff4af70, judged by `check-offset` at 2e6ecbc | 30 | 3.11 mV | 9.34 mV | 2.82 mV | 1.11 |
| `signoff run`, whole, work tree of 6a1e935 (this design) | 30 | 4.00 mV | 12.00 mV | 3.80 mV | 1.05 |

The source table above is for the design of 6a1e935. Its load is rppd at the kit's minimum width of 0.5 um, which the sizer kept because the offset still met its row with margin, so the load term is nearly twice that of the first sized design's 1 um load. The stretch row allows 15 mV at three sigma, and every run meets it. signoff's own figure for the row is 12.57 mV on the same samples, against 12.00 mV from check-offset's sample sigma. We have not traced the difference.

The AGC decides at every setting, so the `mc` bench also prints the offset with one, two and three taps closed, and `bin/platiq check-offset` gives each, with the step of the offset from one setting to the next in the same sample (DR17). The table below comes from `bin/platiq check-offset tia build/signoff/tia/spec/mc` on the 30 samples of the `signoff run` in the work tree of 6a1e935 (klayout-pex netlist, tt).

| offset | mean | 3 sigma | hand 3 sigma | sizer 3 sigma |
|---|---|---|---|---|
| setting 0 | 0.566 mV | 12.00 mV | 11.39 mV | 11.06 mV |
| setting 1 | 0.324 mV | 11.61 mV | 11.66 mV | 11.31 mV |
| setting 2 | 0.168 mV | 12.26 mV | 11.80 mV | 11.45 mV |
| setting 3 | 0.555 mV | 11.57 mV | 11.89 mV | 11.53 mV |
| step from setting 0 to 1 | -0.242 mV | 5.91 mV | | |
| step from setting 1 to 2 | -0.157 mV | 5.56 mV | | |
| step from setting 2 to 3 | 0.388 mV | 4.20 mV | | |

The samples lie 0.97 to 1.05 times the hand figures and 1.00 to 1.09 times the sizer's. The step from one setting to the next is now 4.2 to 5.9 mV at three sigma, against 0.6 to 0.9 mV for the first sized design, because each closed tap adds a switched load in rhigh, whose sheet matches more than three times worse than rppd's (DR17 found 5.6 to 7.8 mV for rhigh switched loads on the first design). The AGC's choice of VH/VL has to cover this step beside the worst tap ratio and the detector offset.

## Known limits

- klayout-pex's own LVS comparison reads no device from our schematic, so its "Netlists don't match" is not used. The match is signoff's `lvs` check on the klayout-pex netlist.
- `layout/pex.py` sets the tie switch in klayout-pex's LVS runner, which is not an option of its command line. A klayout-pex that renames the runner stops with a Python error, and one that drops the parameter writes taps as devices, which `bin/platiq extract` refuses. `layout/pex-requirements.txt` pins 0.6.12.
- The costs per simulated microsecond are the analysis times of one run each on a shared machine. They are recorded, not checked in CI.

- The gate's pmos can sit more than 2 V below its n-well in the dark at fast (about 2.7 V at vdd 3.6 V), past the tables' last VSB, and there it is looked up at 2 V. It carries almost nothing there. The open switches' capacitance is taken once, at tt.
- The detector offset is an assumption (20 mV) until the detector is built, and the AGC bench will replace it with its measured figure.
- The sizer takes 65 s on two cores, and its walk stops at its bound of 160 evaluations without a candidate that meets the input range row, so a larger bound might find a smaller cell that meets it or show that none does (CI time, section gm/ID tables in the sizer).
- The walk judges the range and 4-PAM rows only at the lowest supply (slow and slow_lowr), where they were worst in every run, and predicts the winner at every corner afterwards, naming any row that it then misses.
- The dominance rules assume that the reach and the 4-PAM error only get worse with less switched-load share, a narrower load switch and a higher VH, which held in the hand probes but is not proved.
- The bandwidth reads 4% to 6% high and the noise 4% to 9% low, because the model leaves out the feedforward through C_gd and R_fb and the resistors' own capacitance.
- The search grid is coarse (gm/ID in steps of 0.5 to 2 /V, three finger widths), so a finer grid may find a smaller cell.
- The sizer's length sensitivity reads 24% low at 0.45 um, because the tables step from 0.45 to 0.6 and 0.8 um where VGS bends hard. Its offset prediction is 5% to 6% below the hand figure from ngspice.
- The input range misses its stretch row at slow and the PSRR at every corner, as given above. They stay in `signoff/pending` with their figures.
