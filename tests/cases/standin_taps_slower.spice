* Stand-in for the TIA in the testbench tests: the second-order stand-in with 300 fF
* more at the output for each closed tap, so the least bandwidth is at the lowest gain
* and the most peaking at maximum gain.
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Vsense inp vss 0
Hgain drive vss Vsense -1k
Rseries drive mid 795.77
Lseries mid outp 633.26n
Cshunt outp vss 850f
Rdummy inn vss 1k
Voutn outn vss 0
Rsupply vdd vss 1k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
Bextra1 far1 vss V = v(outp, vss) * (1 - v(t1, vss) / 3.3)
Cextra1 outp far1 300f
Bextra2 far2 vss V = v(outp, vss) * (1 - v(t2, vss) / 3.3)
Cextra2 outp far2 300f
Bextra3 far3 vss V = v(outp, vss) * (1 - v(t3, vss) / 3.3)
Cextra3 outp far3 300f
.ends tia
