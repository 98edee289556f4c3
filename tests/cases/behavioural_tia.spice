behavioural TIA: one-pole amplifier of gain -a0 with a feedback resistor
* The buffer keeps the feedback resistor from loading the pole at node x.
.param a0 = 6
.param tau = 1n
.param rfb = 5k
.param ct = 1.32p
.param r1 = 1k

Iin 0 in ac 1
CT in 0 {ct}
RFB out in {rfb}
Gamp x 0 in 0 {a0/r1}
R1 x 0 {r1}
C1 x 0 {tau/r1}
Eout out 0 x 0 1

.control
set noaskquit
set num_threads=1
ac dec 200 1meg 10g
let zt_db = db(mag(v(out)))
let z1 = zt_db[0]
let z3 = z1 - 3
meas ac f3db when zt_db = z3 fall=1
let bw_mhz = f3db / 1e6
let peaking_db = vecmax(zt_db) - z1
print peaking_db
print bw_mhz
.endc
.end
