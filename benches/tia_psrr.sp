tia_psrr: differential supply rejection of the TIA from 1 kHz to 10 MHz (written by bin/platiq benches tia from designs/tia/sizing.tcl)
.param iph = 0
.param tap1 = 0 tap2 = 0 tap3 = 0

.param cpd = 1.1168361883511716e-12
.param cload = 150e-15

Xdut inp inn outp outn t1 t2 t3 vdd vss tia

* photodiode model and its shielded dummy
Iph inp vss dc {iph}
Cpd inp vss {cpd}
Cdummy inn vss {cpd}

* next-stage load
Cloadp outp vss {cload}
Cloadn outn vss {cload}

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vt1 t1 vss {tap1*vdd}
Vt2 t2 vss {tap2*vdd}
Vt3 t3 vss {tap3*vdd}

.control
set noaskquit
set num_threads=1
compose window_top values 100e-6 200e-6 400e-6 500e-6

foreach setting 0 1 2 3
  if $setting = 1
    alterparam tap1 = 1
  end
  if $setting = 2
    alterparam tap2 = 1
  end
  if $setting = 3
    alterparam tap3 = 1
  end
  let top = window_top[$setting]
  foreach current 0 $&top
    alterparam iph = $current
    reset
    ac dec 20 1k 10meg
    let psrr_db = vecmin(-db(mag(v(outp) - v(outn)) + 1e-12))
    print psrr_db
    destroy ac1
  end
end
.endc
.end
