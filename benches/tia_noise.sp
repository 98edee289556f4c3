tia_noise: input-referred noise current of the TIA at maximum gain (written by bin/platiq benches tia from designs/tia/sizing.tcl)
.param iph = 0

.param cpd = 1.1168361883511716e-12
.param cload = 150e-15

Xdut inp inn outp outn t1 t2 t3 vdd vss tia

* photodiode model and its shielded dummy
Iph inp vss dc {iph} ac 1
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
foreach current 0 100e-6
  alterparam iph = $current
  reset
  noise v(outp, outn) iph dec 20 1 100k
  setplot previous
  let power = vecmax(integ(inoise_spectrum^2))
  set low = "$&power"
  noise v(outp, outn) iph lin 1200 100k 120meg
  setplot previous
  let power = vecmax(integ(inoise_spectrum^2))
  let in_rms_na = sqrt($low + power) * 1e9
  print in_rms_na
end
.endc
.end
