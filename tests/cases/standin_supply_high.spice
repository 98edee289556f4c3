* Stand-in for the TIA in the PSRR tests: the supply reaches the signal output
* with gain 0.01 (1 + I/100 uA) through a 1 MHz high-pass, so the least PSRR is
* at 10 MHz. At DC the output is 2 kOhm times I, halved by each closed tap.
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Vsense inp vss 0
Bcount count vss v = (v(t1) + v(t2) + v(t3)) / 3.3
Bcouple couple vss v = 0.01 * (1 - i(Vsense) / 100u) * v(vdd)
Cfilter couple outp 159.15494p
Rfilter outp level 1k
Blevel level vss v = -2k * pow(2, -v(count)) * i(Vsense)
Voutn outn vss 0
Rdummy inn vss 10k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
.ends tia
