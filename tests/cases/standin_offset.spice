* Stand-in for the TIA in the offset test: outputs fixed by the parameters
* outp_mv and outn_mv.
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Rinput inp vss 10k
Rdummy inn vss 10k
Voutp outp vss {outp_mv * 1m}
Voutn outn vss {outn_mv * 1m}
Rsupply vdd vss 1k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
.ends tia
