* Stand-in for the TIA in the offset test at every setting: the output offset
* is base_mv plus step_mv for each closed tap.
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Rinput inp vss 10k
Rdummy inn vss 10k
Bcount count vss v = (v(t1) + v(t2) + v(t3)) / v(vdd)
Boutp outp vss v = (base_mv + step_mv * v(count)) * 1m
Voutn outn vss 0
Rsupply vdd vss 1k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
.ends tia
