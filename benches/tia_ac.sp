tia_ac: transimpedance, bandwidth and peaking of the TIA (written by bin/platiq benches tia from designs/tia/sizing.tcl)
.param iph = 0
.param tap1 = 0 tap2 = 0 tap3 = 0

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

let zt_dark = vector(4)
let bw_dark = vector(4)
let bw_lit = vector(4)
let peaking_dark = vector(4)
let peaking_lit = vector(4)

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
  let top = edges[$setting]
  if top > edges[3]
    let top = edges[3]
  end
  foreach current 0 $&top
    alterparam iph = $current
    reset
    ac dec 50 1meg 3g
    let zt_db = db(mag(v(outp) - v(outn)))
    let z1 = zt_db[0]
    let z3 = z1 - 3
    meas ac f3db when zt_db = z3 fall = 1
    let bw_mhz = f3db / 1e6
    let peaking_db = vecmax(zt_db) - z1
    if $current = 0
      let zt_dark[$setting] = z1
      let bw_dark[$setting] = bw_mhz
      let peaking_dark[$setting] = peaking_db
    else
      let bw_lit[$setting] = bw_mhz
      let peaking_lit[$setting] = peaking_db
    end
    if $setting = 0
      let zt_dbohm = z1
      print zt_dbohm bw_mhz peaking_db
    end
    destroy ac1
  end
end

let zt_tap0_dbohm = zt_dark[0]
let zt_tap1_dbohm = zt_dark[1]
let zt_tap2_dbohm = zt_dark[2]
let zt_tap3_dbohm = zt_dark[3]
print zt_tap0_dbohm zt_tap1_dbohm zt_tap2_dbohm zt_tap3_dbohm
let gain_range_db = zt_dark[0] - zt_dark[3]
print gain_range_db
let bw_worst_tap_mhz = vecmin(bw_dark)
let peaking_worst_tap_db = vecmax(peaking_dark)
print bw_worst_tap_mhz peaking_worst_tap_db
let bw_worst_tap_mhz = vecmin(bw_lit)
let peaking_worst_tap_db = vecmax(peaking_lit)
print bw_worst_tap_mhz peaking_worst_tap_db
.endc
.end
