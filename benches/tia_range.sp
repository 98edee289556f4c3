tia_range: input range and fold-back of the TIA from its DC transfer (written by bin/platiq benches tia from designs/tia/sizing.tcl)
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

let edge_tap0_ua = edges[0] * 1e6
let early_edge_tap0_ua = early_edges[0] * 1e6
let edge_tap1_ua = edges[1] * 1e6
let early_edge_tap1_ua = early_edges[1] * 1e6
let edge_tap2_ua = edges[2] * 1e6
let early_edge_tap2_ua = early_edges[2] * 1e6
print edge_tap0_ua early_edge_tap0_ua edge_tap1_ua early_edge_tap1_ua edge_tap2_ua early_edge_tap2_ua
let step = 2e-6
let reach = vector(4)
let slopes = vector(4)
let data_mean = vector(4)
let broken = 0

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
  tf v(outp, outn) Iph
  let slopes[$setting] = transfer_function
  dc Iph 0 1m 2u
  let vd = v(outp) - v(outn)
  let n = length(vd)
  let current = vector(n) * step
  let slope = slopes[$setting]

  * first point where the chord leaves the 1 dB band, between grid points
  let edge = current[n - 1]
  if slope > 0
    let before = 0
    let k = 1
    while k < n
      let error = abs(db((vd[k] - vd[0]) / (current[k] * slope)))
      if error > 1
        let edge = current[k] - step * (error - 1) / (error - before)
        break
      end
      let before = error
      let k = k + 1
    end
  else
    let broken = 1
  end
  let reach[$setting] = edge / 2
  let data_mean[$setting] = (vd[0] + vd[n - 1]) / 2

  if $setting = 0
    let k = 1
    let above = 0
    let foldback = 0
    while k < n
      if above = 0
        if vd[k] >= vh
          let above = 1
        end
      else
        if vd[k] < vh
          let foldback = current[k] - step * (vh - vd[k]) / (vd[k - 1] - vd[k])
          break
        end
      end
      let k = k + 1
    end
    if foldback > 0
      let foldback_ua = foldback * 1e6
      print foldback_ua
    else
      echo "no fold-back below VH at maximum gain up to 1000 uA"
    end
  end
end

if broken = 0
  let zt_dc_tap0_dbohm = db(slopes[0])
  let zt_dc_tap1_dbohm = db(slopes[1])
  let zt_dc_tap2_dbohm = db(slopes[2])
  let zt_dc_tap3_dbohm = db(slopes[3])
  print zt_dc_tap0_dbohm zt_dc_tap1_dbohm zt_dc_tap2_dbohm zt_dc_tap3_dbohm
  let reach_tap0_ua = reach[0] * 1e6
  let reach_tap1_ua = reach[1] * 1e6
  let reach_tap2_ua = reach[2] * 1e6
  let reach_tap3_ua = reach[3] * 1e6
  print reach_tap0_ua reach_tap1_ua reach_tap2_ua reach_tap3_ua
  let data_mean_tap0_v = data_mean[0]
  let data_mean_tap1_v = data_mean[1]
  let data_mean_tap2_v = data_mean[2]
  let data_mean_tap3_v = data_mean[3]
  print data_mean_tap0_v data_mean_tap1_v data_mean_tap2_v data_mean_tap3_v
  let max_input_ua = vecmax(reach) * 1e6
  print max_input_ua
else
  echo "Error: a setting has no positive transimpedance, so the range is not measured"
end
.endc
.end
