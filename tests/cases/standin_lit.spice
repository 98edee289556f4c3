* Stand-in for the TIA in the lit ac test: the compressing stand-in's DC
* transfer, gain zt I exp(-I/i0) with zt 4 kOhm halved by each closed tap and
* i0 1.5 mA, read through 1 kOhm into 100 fF and the bench load (637 MHz), so the lit
* transimpedance is zt exp(-I/i0) (1 - I/i0) at the step-down edge.
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Vsense inp vss 0
Bcount count vss v = (v(t1) + v(t2) + v(t3)) / v(vdd)
Bcurve curve vss v = 4000 * pow(2, -v(count)) * (-i(Vsense)) * exp(i(Vsense) / 1.5m)
Rfilter curve outp 1k
Cfilter outp vss 100f
Voutn outn vss 0
Rdummy inn vss 10k
Rsupply vdd vss 1k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
.ends tia
