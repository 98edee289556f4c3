tia_mc: differential output offset of the TIA at maximum gain (written by bin/platiq benches tia from designs/tia/sizing.tcl)

.param cpd = 1.1168361883511716e-12
.param cload = 150e-15

Xdut inp inn outp outn t1 t2 t3 vdd vss tia

* photodiode model and its shielded dummy
Iph inp vss dc 0
Cpd inp vss {cpd}
Cdummy inn vss {cpd}

* next-stage load
Cloadp outp vss {cload}
Cloadn outn vss {cload}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vt1 t1 vss 0
Vt2 t2 vss 0
Vt3 t3 vss 0

.control
set noaskquit
set num_threads=1
op
let offset_mv = (v(outp) - v(outn)) * 1e3
print offset_mv
.endc
.end
