tia_pam4: 4-PAM level spacing of the TIA at the setting that the AGC loop holds (written by bin/platiq benches tia from designs/tia/sizing.tcl)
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

* step-down edges of the gain settings
let vh = 0.3
let detector_offset = 0.02
let upper = vh + detector_offset
let lower = vh - detector_offset
let edges = vector(4) * 0 + 500e-6
let early_edges = vector(4) * 0 + 500e-6
foreach setting 0 1 2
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
  dc Iph 0 1m 1u
  let vd = v(outp) - v(outn)
  if vd[0] >= lower
    echo "Error: setting $setting reads above VH less the detector offset with no light"
    quit 1
  end
  if vecmax(vd) < upper
    echo "Error: setting $setting never reaches VH plus the detector offset up to 1 mA"
    quit 1
  end
  meas dc crossing when vd = upper rise = 1
  let edges[$setting] = crossing
  meas dc crossing when vd = lower rise = 1
  let early_edges[$setting] = crossing
  destroy $curplot
end
alterparam tap1 = 0
alterparam tap2 = 0
alterparam tap3 = 0
reset

compose averages values 25e-6 50e-6 75e-6 100e-6 125e-6 150e-6 175e-6 200e-6 225e-6 250e-6 275e-6 300e-6 0 0 0
let averages[12] = edges[0]
let averages[13] = edges[1]
let averages[14] = edges[2]
let point = 0
while point < 15
  let average = averages[point]
  if average le 300e-6
    let setting = (average gt edges[0]) + (average gt edges[1]) + (average gt edges[2])
    alterparam tap1 = 0
    alterparam tap2 = 0
    alterparam tap3 = 0
    if setting > 0.5
      alterparam tap1 = 1
    end
    if setting > 1.5
      alterparam tap2 = 1
    end
    if setting > 2.5
      alterparam tap3 = 1
    end
    reset
    let stop = 7 * average / 3
    let step = 2 * average / 3
    dc Iph 0 $&stop $&step
    let vd = v(outp) - v(outn)
    let mean_step = (vd[3] - vd[0]) / 3
    let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
    let level_error_pct = 100 * spread / mean_step
    let average_ua = average * 1e6
    echo "pam4 at $&average_ua uA average, setting $&setting"
    print level_error_pct
    destroy $curplot
  end
  let point = point + 1
end
.endc
.end
