tia_mc: differential output offset of the TIA at every gain setting (written by bin/platiq benches tia from designs/tia/sizing.tcl)
.param tap1 = 0 tap2 = 0 tap3 = 0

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
Vt1 t1 vss {tap1*vdd}
Vt2 t2 vss {tap2*vdd}
Vt3 t3 vss {tap3*vdd}

.control
set noaskquit
set num_threads=1
let offsets = vector(4)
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
  reset
  op
  let offsets[$setting] = (v(outp) - v(outn)) * 1e3
  destroy $curplot
end
let offset_mv = offsets[0]
print offset_mv
let offset_tap0_mv = offsets[0]
let offset_tap1_mv = offsets[1]
let offset_tap2_mv = offsets[2]
let offset_tap3_mv = offsets[3]
print offset_tap0_mv offset_tap1_mv offset_tap2_mv offset_tap3_mv
.endc
.end
