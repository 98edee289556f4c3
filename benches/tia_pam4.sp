tia_pam4: 4-PAM level spacing of the TIA at the setting that the AGC picks (written by bin/platiq benches tia from designs/tia/sizing.tcl)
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
alterparam tap1 = 0
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 58.3333u 16.6667u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 25 uA average, setting 0"
print level_error_pct

alterparam tap1 = 0
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 116.667u 33.3333u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 50 uA average, setting 0"
print level_error_pct

alterparam tap1 = 0
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 175u 50u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 75 uA average, setting 0"
print level_error_pct

alterparam tap1 = 0
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 233.333u 66.6667u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 100 uA average, setting 0"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 291.667u 83.3333u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 125 uA average, setting 1"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 350u 100u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 150 uA average, setting 1"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 408.333u 116.667u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 175 uA average, setting 1"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 0
alterparam tap3 = 0
reset
dc Iph 0 466.667u 133.333u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 200 uA average, setting 1"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 1
alterparam tap3 = 0
reset
dc Iph 0 525u 150u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 225 uA average, setting 2"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 1
alterparam tap3 = 0
reset
dc Iph 0 583.333u 166.667u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 250 uA average, setting 2"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 1
alterparam tap3 = 0
reset
dc Iph 0 641.667u 183.333u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 275 uA average, setting 2"
print level_error_pct

alterparam tap1 = 1
alterparam tap2 = 1
alterparam tap3 = 0
reset
dc Iph 0 700u 200u
let vd = v(outp) - v(outn)
let mean_step = (vd[3] - vd[0]) / 3
let spread = vecmax(abs(vd[1,3] - vd[0,2] - mean_step))
let level_error_pct = 100 * spread / mean_step
echo "pam4 at 300 uA average, setting 2"
print level_error_pct

.endc
.end
