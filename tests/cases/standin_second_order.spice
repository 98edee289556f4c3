* Stand-in for the TIA in the testbench tests: 1 kOhm into a second-order low-pass
* with f_n = 200 MHz and Q = 1 (with the bench's 150 fF load), so Zt = 60 dBOhm,
* peaking 1.249 dB and f_3dB = 254.4 MHz.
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
.ends tia
