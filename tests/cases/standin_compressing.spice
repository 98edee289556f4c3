* Stand-in for the TIA in the range and 4-PAM tests: the signal output is
* gain zt I exp(-I/i0), so the chord transimpedance falls 1 dB at
* I = 0.1151 i0 and the output folds back past I = i0. Each closed tap halves
* zt. The parameters i0_0 to i0_3 and gain_0 to gain_3 give i0 and gain for
* each setting.
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Vsense inp vss 0
Bcount count vss v = (v(t1) + v(t2) + v(t3)) / v(vdd)
Bout outp vss v = 4000 * pow(2, -v(count)) * (-i(Vsense))
+ * (v(count) < 0.5 ? gain_0 : v(count) < 1.5 ? gain_1 : v(count) < 2.5 ? gain_2 : gain_3)
+ * exp(i(Vsense) / (v(count) < 0.5 ? i0_0 : v(count) < 1.5 ? i0_1 : v(count) < 2.5 ? i0_2 : i0_3))
Voutn outn vss 0
Rdummy inn vss 10k
Rsupply vdd vss 1k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
.ends tia
