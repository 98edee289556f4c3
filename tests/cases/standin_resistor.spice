* Stand-in for the TIA in the testbench tests: a 10 kOhm resistor at the input, read
* by a noiseless amplifier, so the input-referred noise is sqrt(4kT B / 10 kOhm).
.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Rinput inp vss 10k
Egain outp vss inp vss -1
Rdummy inn vss 10k
Voutn outn vss 0
Rsupply vdd vss 1k
Rt1 t1 vss 1meg
Rt2 t2 vss 1meg
Rt3 t3 vss 1meg
.ends tia
