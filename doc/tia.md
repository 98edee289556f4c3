# TIA core

The TIA is two identical common-source shunt-feedback stages, one for the signal photodiode and one for its shielded dummy ("Optical Communication over Plastic Optical Fibers", Sections 6.3 and 7.1.1). Each half is an sg13_hv_nmos input device with an rppd load to vdd and an rppd feedback resistor from drain to gate. The gate sits at one gate-source voltage (0.85 to 1.02 V over the corners, from the `op` testbench) and the bias sets itself through the feedback resistor, so the cell has no bias input and no ideal element. Both halves switch their taps together, so the two outputs match in the dark and the differential output carries only the signal.

| pin | direction | meaning |
|---|---|---|
| inp | in | signal input, photodiode cathode |
| inn | in | dummy input, shielded photodiode |
| outp, outn | out | differential output, outp on the signal side |
| t1, t2, t3 | in | thermometer tap controls (3.3 V logic), high closes a tap |
| vdd, vss | supply | 3.3 V and ground, vss also ties the substrate |

This document gives the hand sizing that `designs/tia/design.tcl` holds until the sizer replaces it. The numbers were worked from the book's equations with the tt operating point of the input device, then the resistor values were trimmed in ngspice at the five corners.

## Gain taps and the input range

Each half has three more feedback paths, each an rppd in series with a CMOS transmission gate. The resistor sits on the input side and the gate on the output side, where the node moves between about 0.9 V and 1.6 V with the average photocurrent. A thermometer code on `t1` to `t3` closes them one by one, and three inverters in the cell make the gate complements `t1_b` to `t3_b` for both halves. The transmission gates are sized in proportion to the conductance of their tap resistor (2, 4 and 8 um of nmos), so the switch adds about the same share to every tap and the steps stay near 6 dB at every corner.

The photocurrent is drawn through the load and comes out of the input device's current. Closing a feedback tap lowers the output excursion but does not give the device more current, so each tap also closes a switched load: an rppd of 6.75 kOhm from the output to an sg13_hv_pmos switch to vdd, driven by the same `tk_b`. Each closed tap adds about 0.27 mA per half at tt, and the supply current stays below 5 mA at every tap and corner (see the results below). We chose switched loads over a DC cancellation source at `inp`, because a cancellation loop driven from the averaged output would remove the very level that the AGC window reads.

## Hand sizing

The photodiode capacitance follows from the 300 um diameter and 0.0158 fF/um2 of Table 5.1, C_PD = pi (150 um)^2 x 0.0158 fF/um2 = 1.1168 pF. The tool computes this value and writes it into every testbench.

**Feedback resistor.** At low frequency equation 6.2 gives Zt = Rfb A0/(A0+1). The transimpedance row asks for 72 dBOhm (3981 Ohm) at every corner, and rppd is lowest at the two low-resistor corners. With the kit's sheet resistance (234 instead of 260 Ohm/sq) and 170 ppm/K, rppd is 0.889 of nominal at fast (-40 C) and 0.909 at slow_lowr (85 C). With A0/(A0+1) near 0.86 this needs Rfb >= 3981 / (0.889 x 0.86) = 5.2 kOhm. We take 5.85 kOhm, which leaves about 0.9 dB at the worst corner.

**Open-loop gain.** A0 = gm (RL || ro || Rfb). The 72 um input device (6 units of 2 fingers, L = 0.45 um) carries 1.1 mA at tt with gm = 6.66 mS and ro = 5.6 kOhm, and the 2.15 kOhm load gives A0 = 6.66 mS x 1.23 kOhm = 8.2. Then Zt = 5850 x 8.2/9.2 = 5.21 kOhm (74.3 dBOhm).

**Bandwidth.** The input node holds C_PD, the gate capacitance (75 fF) and the Miller capacitance (about 15 fF x 9), so C_T is near 1.35 pF, inside the 1.12 + 0.35 pF budget. Equation 6.4 gives (A0+1)/(2 pi C_T Rfb) = 185 MHz. The amplifier pole is 1/(2 pi x 1.23 kOhm x 205 fF) = 630 MHz with the 150 fF load. The exact second-order response of equation 6.10 with the single-pole amplifier of equation 6.5 has

    omega_n^2 = (A0+1) / (tau_A Rfb C_T),   zeta = (tau_A + Rfb C_T) / (2 sqrt((A0+1) tau_A Rfb C_T))

which gives f_n = 342 MHz and zeta = 0.95, so a -3 dB bandwidth of 235 MHz and no peaking. Note that we use this form and not the damping of equation 6.13, which drops a 1/A0 term and reads low. The slow corner (ss, wcs, 85 C, 3.0 V) binds the bandwidth, because rppd is 11% high there and gm is 25% lower.

**Noise.** Equation 6.26 counted for both halves, because the dummy half's noise appears on `outn`, gives over 120 MHz

| source | share of the noise power |
|---|---|
| both feedback resistors, 2 x 4kT/Rfb | 83% |
| both input devices, channel noise through C_T | 17% |
| both loads | below 1% |

and 28.6 nA in total at tt, against the 60 nA row.

**Supply current.** Each half draws (VDD - V_GS)/RL = (3.3 - 0.93)/2150 = 1.1 mA at maximum gain, 2.2 mA for the core. The switched loads add 0.27 mA per half and tap at tt.

## Sizes

| device | each half | notes |
|---|---|---|
| input nmos | 6 x (W 12 um, 2 fingers), L 0.45 um | the two devices interdigitated in one p+ guard ring |
| feedback rppd | 5850 Ohm, W 1 um | |
| load rppd | 2150 Ohm, W 1 um | |
| tap 1, 2, 3 rppd | 4850, 2540, 1280 Ohm, W 1 um | in parallel with the feedback resistor |
| tap 1, 2, 3 switch | nmos 2, 4, 8 um at L 0.45 um, pmos 4, 8, 16 um at L 0.40 um | |
| switched loads | 6750 Ohm, W 1 um, each with a 4 um pmos switch | |
| inverters (shared) | nmos 1 um, pmos 2 um | |

Resistor lengths follow from the ohm values in `lib/platiq/kit.tcl` (R = 260 Ohm/sq x L / (W + 0.012 um) + 70 Ohm um / W at 27 C).

## Results

The first column comes from `signoff sim signoff/tia.toml BENCH --schematic` on the schematic netlist, the second from `signoff run signoff/tia.toml` (signoff 1.6c) on the extracted layout with its RC parasitics. Both cover the five corners of the specification, dark and at the window-top photocurrent (100 uA at maximum gain).

| figure | schematic | after extraction | worst corner | limit |
|---|---|---|---|---|
| Zt at maximum gain | 73.04 dBOhm | 73.04 dBOhm | slow_lowr, at the window top | at least 72 |
| bandwidth at maximum gain | 140.3 MHz | 139.8 MHz | slow, at the window top | at least 120 |
| peaking at maximum gain | 0 dB | 0 dB | every corner | at most 1.5 |
| input noise, 1 Hz to 120 MHz | 37.8 nA | 38.1 nA | slow_lowr | at most 60 |
| supply current at 3.3 V | 4.45 mA | 4.39 mA | fast, all taps closed | at most 5 |
| core area | | 3489 um2 | | at most 20000 |
| gain range | 18.36 dB | 18.21 dB | slow_lowr | at least 18 |
| least bandwidth over the taps | 140.3 MHz | 139.8 MHz | slow, maximum gain | at least 120 |

The hand figures at tt (Zt 74.3 dBOhm, bandwidth 235 MHz, noise 28.6 nA) compare with 74.3 dBOhm, 209 MHz and 30.9 nA from ngspice at tt in the dark. The hand bandwidth reads 12% high, and the output capacitance (205 fF) is its roughest input.

Peaking is 0 dB at every tap, so the lowest setting, where the feedback pole moves up towards the amplifier pole (Section 6.7), is still overdamped. The closed taps also lower the open-loop gain, because their loads lower the output resistance more than the extra current raises gm.

## Known limits

Two cases of the design review stay open for this hand design. The lowest tap does not hold data that swings from zero to twice a 500 uA average at the slow corner (second review, case 2), and at maximum gain the output folds back at high light (DR7). `doc/design_review.rst` gives the figures, and both belong to the range and AGC benches, which are not built yet.
