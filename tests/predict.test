source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set case [file join $cases range_predicted.tcl]
set design [platiq::design::read_file range_predicted.tcl $case tia]
set spec [platiq::spec::read [file join $root signoff tia.limits.toml]]
set typical [platiq::size::typical [platiq::size::corners $spec]]

# Judgement, just inside and just past each bound

foreach {name figure predicted simulated result} {
    zt-above-inside      zt_dbohm   74.99 74   1
    zt-above-past        zt_dbohm   75.01 74   0
    zt-below-inside      zt_dbohm   73.01 74   1
    zt-below-past        zt_dbohm   72.99 74   0
    peaking-above-inside peaking_db 1.99  1    1
    peaking-above-past   peaking_db 2.01  1    0
    peaking-below-inside peaking_db 0     0.99 1
    peaking-below-past   peaking_db 0     1.01 0
    bw-above-inside      bw_mhz     249.9 200  1
    bw-above-past        bw_mhz     250.1 200  0
    bw-below-inside      bw_mhz     150.1 200  1
    bw-below-past        bw_mhz     149.9 200  0
    bw-doubled           bw_mhz     400   200  0
    bw-halved            bw_mhz     100   200  0
    device-above-inside  device_ff  104.9 100  1
    device-above-past    device_ff  105.1 100  0
    device-below-inside  device_ff  95.1  100  1
    device-below-past    device_ff  94.9  100  0
    device-doubled       device_ff  200   100  0
    device-halved        device_ff  50    100  0
    gain-above-inside    a0         7.86  7.15 1
    gain-above-past      a0         7.87  7.15 0
    gain-below-inside    a0         6.44  7.15 1
    gain-below-past      a0         6.43  7.15 0
    gain-doubled         a0         14.3  7.15 0
    gain-halved          a0         3.575 7.15 0
    vin-above-inside     vin_v      0.992 0.968 1
    vin-above-past       vin_v      0.994 0.968 0
    vin-below-inside     vin_v      0.944 0.968 1
    vin-below-past       vin_v      0.942 0.968 0
    vin-doubled          vin_v      1.936 0.968 0
    vin-halved           vin_v      0.484 0.968 0
    vout-above-inside    vout_v     1.312 1.288 1
    vout-above-past      vout_v     1.314 1.288 0
    vout-below-inside    vout_v     1.264 1.288 1
    vout-below-past      vout_v     1.262 1.288 0
    vout-doubled         vout_v     2.576 1.288 0
    vout-halved          vout_v     0.644 1.288 0
    noise-above-inside   noise_na   37.4  30   1
    noise-above-past     noise_na   37.6  30   0
    noise-below-inside   noise_na   22.6  30   1
    noise-below-past     noise_na   22.4  30   0
    noise-halved         noise_na   15    30   0
    current-above-inside idd_ma     2.74  2.2  1
    current-above-past   idd_ma     2.76  2.2  0
    current-below-inside idd_ma     1.66  2.2  1
    current-below-past   idd_ma     1.64  2.2  0
    current-doubled      idd_ma     4.4   2.2  0
    edge-above-inside    edge_tap0_ua 90.9 83  1
    edge-above-past      edge_tap0_ua 91.4 83  0
    edge-below-inside    edge_tap1_ua 155.3 172.5 1
    edge-below-past      edge_tap1_ua 155.2 172.5 0
    edge-halved          edge_tap2_ua 183.5 367 0
    reach-above-inside   reach_ua   745.8 621.6 1
    reach-above-past     reach_ua   746.1 621.6 0
    reach-below-inside   reach_ua   497.4 621.6 1
    reach-below-past     reach_ua   497.1 621.6 0
    reach-doubled        reach_ua   1243.2 621.6 0
    reach-halved         reach_ua   310.8 621.6 0
    pam4-above-inside    pam4_pct   1.975 1.52  1
    pam4-above-past      pam4_pct   1.977 1.52  0
    pam4-below-inside    pam4_pct   1.065 1.52  1
    pam4-below-past      pam4_pct   1.063 1.52  0
    pam4-doubled         pam4_pct   3.04  1.52  0
    pam4-halved          pam4_pct   0.76  1.52  0
} {
    test predict-judge-$name "$figure predicted $predicted against $simulated" -body {
        lindex [platiq::predict::judge $figure $predicted $simulated] 1
    } -result $result
}

test predict-judge-difference {difference in dB, in V and as a fraction} -body {
    lmap {figure predicted simulated} {zt_dbohm 73.5 74 vin_v 0.9631 0.9683 bw_mhz 150 200} {
        format %.4f [lindex [platiq::predict::judge $figure $predicted $simulated] 0]
    }
} -result {-0.5000 -0.0052 -0.2500}

test predict-bounds-figures {every judged figure has a bound, and every bound is judged} -body {
    set bounds [dict keys $platiq::predict::bounds]
    set judged [concat {*}[dict values $platiq::predict::figures]]
    list [lmap key $bounds {if {$key in $judged} continue; set key}] \
        [lmap key $judged {if {$key in $bounds} continue; set key}]
} -result {{} {}}

foreach {name arguments message} {
    garbled   {zt_dbohm abc 74}     {zt_dbohm: 'abc' is not a number}
    infinite  {bw_mhz 200 Inf}      {bw_mhz: 'Inf' is not a number}
    nan       {peaking_db NaN 0}    {peaking_db: 'NaN' is not a number}
    unknown   {gain_db 74 74}       {no bound is set for gain_db}
    zero      {bw_mhz 200 0}        {bw_mhz: the simulated value 0 is not positive}
    negative  {bw_mhz 200 -150}     {bw_mhz: the simulated value -150 is not positive}
} {
    test predict-judge-$name "judgement refused ($name)" -body {
        platiq::predict::judge {*}$arguments
    } -returnCodes error -result $message
}

# Predicted values from the sizing

# The case's photodiode is 300 um across at 0.0158 fF/um2:
#   pi * 150^2 um2 = 70685.8 um2, times 0.0158 fF/um2 = 1116.84 fF
# so the gate and Miller part of C_T is 1318 - 1116.84 = 201.16 fF dark and
# 1301 - 1116.84 = 184.16 fF lit.
test predict-expected-1 {sizing at tt} -body {
    set expected [platiq::predict::expected $design tt]
    lmap state {dark lit} {
        lmap key {zt_dbohm bw_mhz peaking_db noise_na a0 vin_v vout_v device_ff} {
            format %.6g [dict get $expected $state $key]
        }
    }
} -result {{74.18 197.6 0 30.4 6.87 0.9976 0.9976 201.164} {74.08 184.6 0 30.61 6.298 0.932 1.418 184.164}}

test predict-expected-dark {edges and supply current in the dark} -body {
    set dark [dict get [platiq::predict::expected $design tt] dark]
    lmap key {edge_tap0_ua edge_tap1_ua edge_tap2_ua idd_ma} {dict get $dark $key}
} -result {82.85 172.5 367.1 2.251}

test predict-expected-2 {sizing without its predictions} -body {
    set stripped $design
    dict unset stripped predicted
    platiq::predict::expected $stripped tt
} -returnCodes error -result {designs/tia/sizing.tcl has no predicted tt dark zt_dbohm, run platiq size tia}

test predict-expected-3 {sizing without one predicted value} -body {
    set stripped $design
    dict unset stripped predicted tt lit a0
    platiq::predict::expected $stripped tt
} -returnCodes error -result {designs/tia/sizing.tcl has no predicted tt lit a0, run platiq size tia}

test predict-expected-4 {garbled predicted value} -body {
    set garbled $design
    dict set garbled predicted tt dark zt_dbohm high
    platiq::predict::expected $garbled tt
} -returnCodes error -result {designs/tia/sizing.tcl: 'predicted tt dark zt_dbohm' is 'high', not a finite number}

test predict-expected-5 {sizing with two step-down edges at tt} -body {
    set short $design
    dict set short predicted tt edges_ua {82.9 172.5}
    platiq::predict::expected $short tt
} -returnCodes error -result {designs/tia/sizing.tcl has no predicted tt edges_ua with three edges, run platiq size tia}

test predict-expected-range-1 {reach and 4-PAM error at tt} -body {
    platiq::predict::expected_range $design tt
} -result {range {reach_ua 532.2} pam4 {pam4_pct 3.224}}

foreach key {reach_ua pam4_pct} {
    test predict-expected-range-missing-$key "sizing without $key" -body {
        set stripped $design
        dict unset stripped predicted tt $key
        platiq::predict::expected_range $stripped tt
    } -returnCodes error -result "designs/tia/sizing.tcl has no predicted tt $key, run platiq size tia"
}

foreach {name value} {garbled wide nan NaN infinite Inf list {1.5 2}} {
    test predict-expected-range-$name "pam4_pct is $name" -body {
        set garbled $design
        dict set garbled predicted tt pam4_pct $value
        platiq::predict::expected_range $garbled tt
    } -returnCodes error -result "designs/tia/sizing.tcl: 'predicted tt pam4_pct' is '$value', not a finite number"
}

test predict-expected-range-pex {the dark and lit values need no range keys} -body {
    set stripped $design
    dict unset stripped predicted tt reach_ua
    dict get [platiq::predict::expected $stripped tt] lit iph_ua
} -result 82.85

# Simulated values from the logs of the dark and lit decks on the sizing of
# commit c99b777 at tt
#
# Feedback, from the lit op:
#   (1.288275 - 0.9202835) V / 62.71 uA = 5868.1 ohm
# Dark, with the load from the device's current over its drop:
#   0.8956467 mA / (3.3 - 0.9682609) V = 0.384111 mS
#   A0 = 4.917872 mS / (0.1335609 + 0.384111 + 1 / 5.8681) mS = 7.147
#   C = 1.216876 uS / (2 pi 1 MHz) = 193.67 fF
# Lit, with the photocurrent through the load as well:
#   (0.7100484 + 0.06271) mA / (3.3 - 1.288275) V = 0.384127 mS
#   A0 = 4.388615 mS / (0.106014 + 0.384127 + 1 / 5.8681) mS = 6.644
#   C = 1.130753 uS / (2 pi 1 MHz) = 179.96 fF

set dark_log [read_text [file join $cases predict_dark.out]]
set lit_log [read_text [file join $cases predict_lit.out]]

test predict-feedback-1 {feedback resistance from the lit op} -body {
    format %.1f [platiq::predict::feedback $lit_log]
} -result 5868.1

test predict-feedback-dark {the dark op has no current in the feedback} -body {
    platiq::predict::feedback $dark_log
} -returnCodes error -result {the lit deck ran with a photocurrent of 0.000000e+00 A, so the feedback resistance is not measured}

test predict-feedback-reversed {output below the input in the lit op} -body {
    platiq::predict::feedback [string map {{vout_v = 1.288275e+00} {vout_v = 0.9e+00}} $lit_log]
} -returnCodes error -match glob -result {the lit deck gave a feedback resistance of -*}

foreach {state hand} {dark {7.147 193.7 0.9683 0.9683} lit {6.644 180.0 0.9203 1.2883}} {
    test predict-simulated-$state "A0 and gate capacitance from the $state log" -body {
        set values [platiq::predict::simulated [set ${state}_log] $state 5868.1]
        list [format %.3f [dict get $values a0]] [format %.1f [dict get $values device_ff]] \
            [format %.4f [dict get $values vin_v]] [format %.4f [dict get $values vout_v]]
    } -result $hand
}

test predict-simulated-edges {the dark log gives the step-down edges} -body {
    set values [platiq::predict::simulated $dark_log dark 5868.1]
    lmap key {edge_tap0_ua edge_tap1_ua edge_tap2_ua idd_ma} {dict get $values $key}
} -result {6.270706e+01 1.329822e+02 2.884333e+02 1.791293e+00}

test predict-simulated-2 {log without the bandwidth} -body {
    platiq::predict::simulated [regsub -line {^bw_mhz = .*$} $lit_log {}] lit 5868.1
} -returnCodes error -result {ngspice printed 0 values of bw_mhz, not one}

test predict-simulated-gate {log without the gate admittance} -body {
    platiq::predict::simulated [regsub -line {^gate_susceptance = .*$} $lit_log {}] lit 5868.1
} -returnCodes error -result {ngspice printed 0 values of gate_susceptance, not one}

test predict-simulated-supply {output at the supply} -body {
    platiq::predict::simulated [string map {{vout_v = 1.288275e+00} {vout_v = 3.3}} $lit_log] lit 5868.1
} -returnCodes error -result {the lit deck has its output at 3.3 V, not below the supply of 3.300000e+00 V}

# Probe copy of the netlist

set netlist [platiq::netlist::text tia $design]

test predict-probe-1 {the input device's gate moves to a node of its own behind a 0 V source} -body {
    set probe [split [platiq::predict::probe $netlist netlists/tia.spice] \n]
    set at [lsearch -glob $probe {XMINP *}]
    list [lindex $probe $at] [lindex $probe $at+1] [expr {$at < [lsearch $probe {.ends tia}]}] \
        [expr {[join [lreplace $probe $at $at+1] \n] eq [regsub -line {^XMINP .*\n} $netlist {}]}]
} -result {{XMINP outp inp_gate vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=5} {Vgate inp inp_gate 0} 1 1}

foreach {name pattern replacement message} {
    none  {^XMINP .*\n}         {}                {netlists/tia.spice has 0 lines of XMINP, not one}
    two   {^(XMINP .*\n)}       {\1\1}            {netlists/tia.spice has 2 lines of XMINP, not one}
    gate  {^XMINP outp inp }    {XMINP outp inn } {netlists/tia.spice has the gate of XMINP on inn, not on inp}
    short {^XMINP outp inp .*$} {XMINP outp}      {netlists/tia.spice has XMINP without its gate}
} {
    test predict-probe-$name "probe refused ($name)" -body {
        platiq::predict::probe [regsub -line $pattern $netlist $replacement] netlists/tia.spice
    } -returnCodes error -result $message
}

# Range and 4-PAM decks

proc sweeps {text} {
    lmap {line stop} [regexp -all -inline -line {^\s*dc Iph 0 (\S+) 2u$} $text] {set stop}
}

test predict-deck-range-1 {the range deck sweeps to 2 mA, past the bench's 1 mA} -body {
    set text [platiq::predict::deck $design $typical range]
    list [lindex [split $text \n] 0] [sweeps $text] [sweeps [platiq::bench::range_deck $design]] \
        [string match {*no fold-back below VH at maximum gain up to 2000 uA*} $text]
} -result {{tia range: predicted figures against ngspice (written by bin/platiq check-predict tia)} 2m 1m 1}

test predict-deck-range-2 {the range deck runs the bench's control block on the schematic at tt} -body {
    set text [platiq::predict::deck $design $typical range]
    list [expr {[string first [platiq::bench::range_control $design 2] $text] > 0}] \
        [regexp -line {^\.include \S+/netlists/tia\.spice$} $text] [regexp -line {^\.temp 27$} $text] \
        [string match "*\n.endc\n.end\n" $text]
} -result {1 1 1 1}

test predict-deck-pam4 {the pam4 deck runs the bench's control block on the schematic at tt} -body {
    set text [platiq::predict::deck $design $typical pam4]
    list [lindex [split $text \n] 0] [expr {[string first [platiq::bench::pam4_control $design] $text] > 0}] \
        [regexp -line {^\.include \S+/netlists/tia\.spice$} $text] [string match "*\n.endc\n.end\n" $text]
} -result {{tia pam4: predicted figures against ngspice (written by bin/platiq check-predict tia)} 1 1 1}

test predict-deck-dark {the dark deck runs on the probe copy and prints the gate admittance} -body {
    set text [platiq::predict::deck $design $typical dark /tmp/predict/tia_probe.spice]
    list [regexp -line {^\.include /tmp/predict/tia_probe\.spice$} $text] \
        [regexp -line {^let gate_susceptance = imag\(i\(v\.xdut\.vgate\)\[0\] / v\(inp\)\[0\]\)$} $text] \
        [regexp -line {^print id gm gds iph supply vin_v vout_v idd_ma$} $text] \
        [regexp -line {^Iph inp vss dc 0 ac 1$} $text]
} -result {1 1 1 1}

test predict-deck-lit {the lit deck runs at the predicted edge of setting 0} -body {
    set text [platiq::predict::deck $design $typical lit /tmp/predict/tia_probe.spice]
    list [regexp -line {^\.include /tmp/predict/tia_probe\.spice$} $text] \
        [regexp -line {^Iph inp vss dc 8\.285e-0?5 ac 1$} $text]
} -result {1 1}

test predict-deck-unprobed {the lit deck refused without the probe copy} -body {
    platiq::predict::deck $design $typical lit
} -returnCodes error -result {the lit deck needs the probe copy of the netlist}

# Figures of one state against their predictions

set predicted {
    dark {zt_dbohm 74.23 bw_mhz 211.3 peaking_db 0 device_ff 196.2 a0 7.114 vin_v 0.9631 vout_v 0.9631
        noise_na 30.77 idd_ma 1.796 edge_tap0_ua 62.71 edge_tap1_ua 133.1 edge_tap2_ua 288.3}
    lit {zt_dbohm 74.15 bw_mhz 200.5 peaking_db 0 device_ff 182.2 a0 6.655 vin_v 0.9151 vout_v 1.283 noise_na 30.95}
}
set lit_values {zt_dbohm 74.11 bw_mhz 190.2 peaking_db 0 device_ff 180.0 a0 6.644 vin_v 0.9203 vout_v 1.2883 noise_na 33.05}

test predict-compare-1 {every lit figure is judged} -body {
    lassign [platiq::predict::compare lit $predicted $lit_values] lines misses
    list [lmap line $lines {lindex $line 1}] $misses [lindex $lines 6]
} -result {{zt_dbohm bw_mhz peaking_db device_ff a0 vin_v vout_v noise_na} 0 {lit    vout_v            1.283      1.288    -5.3 mV    25 mV  ok}}

test predict-compare-miss {a gain of half the prediction is a miss} -body {
    lassign [platiq::predict::compare lit $predicted [dict replace $lit_values a0 3.3]] lines misses
    list $misses [lindex $lines 4]
} -result {1 {lit    a0                6.655        3.3    +101.7%      10%  MISS}}

test predict-compare-unpredicted {a figure without its prediction fails} -body {
    dict unset predicted lit noise_na
    platiq::predict::compare lit $predicted $lit_values
} -returnCodes error -result {lit noise_na has no predicted value}

test predict-compare-unsimulated {a figure without its simulated value fails} -body {
    platiq::predict::compare lit $predicted [dict remove $lit_values device_ff]
} -returnCodes error -result {lit device_ff has no simulated value}

test predict-compare-dark-idd {the dark state judges the supply current} -body {
    set dark [dict get $predicted dark]
    platiq::predict::compare dark [dict create dark [dict remove $dark idd_ma]] $dark
} -returnCodes error -result {dark idd_ma has no predicted value}

test predict-compare-state {an unknown state} -body {
    platiq::predict::compare noise $predicted {}
} -returnCodes error -result {no figures are judged in state 'noise'}

# Reach from the range log

test predict-reach-1 {reach of setting 3} -body {
    platiq::predict::reach "reach_tap2_ua = 4.706441e+02\nreach_tap3_ua = 6.215604e+02\n"
} -result 6.215604e+02

test predict-reach-2 {a chord that leaves the band just before the end of the sweep} -body {
    platiq::predict::reach "reach_tap3_ua = 9.99990e+02\n"
} -result 9.99990e+02

test predict-reach-3 {a chord that never leaves the band} -body {
    platiq::predict::reach "reach_tap3_ua = 1.000000e+03\n"
} -returnCodes error -result {the chord of setting 3 stays within 1 dB up to 2 mA, so its reach is not measured}

test predict-reach-4 {log without the reach of setting 3} -body {
    platiq::predict::reach "reach_tap2_ua = 4.706441e+02\nError: a setting has no positive transimpedance, so the range is not measured\n"
} -returnCodes error -result {ngspice printed 0 values of reach_tap3_ua, not one}

test predict-reach-5 {garbled reach} -body {
    platiq::predict::reach "reach_tap3_ua = nan\n"
} -returnCodes error -result {ngspice printed reach_tap3_ua = nan, which is not a number}

# Worst 4-PAM level error from the pam4 log

proc pam4_log {points} {
    set log ""
    foreach {average setting value} $points {
        append log "pam4 at $average uA average, setting $setting\nlevel_error_pct = $value\n"
        append log "Reset re-loads circuit tia pam4\n"
    }
    return $log
}

test predict-pam4-1 {greatest error last} -body {
    platiq::predict::pam4_worst [pam4_log {25 0 2.262527e-01 300 2 1.201149e+00 82.8166 0 1.521162e+00}]
} -result {1.521162e+00 82.8166 0}

test predict-pam4-2 {greatest error first} -body {
    platiq::predict::pam4_worst [pam4_log {82.8166 0 1.521162e+00 300 2 1.201149e+00 25 0 2.262527e-01}]
} -result {1.521162e+00 82.8166 0}

test predict-pam4-3 {greatest error in the middle, at a later setting} -body {
    platiq::predict::pam4_worst [pam4_log {25 0 0.2 300 2 3.1 82.8166 0 1.5}]
} -result {3.1 300 2}

test predict-pam4-empty {log without any level error} -body {
    platiq::predict::pam4_worst "Note: Simulation executed from .control section\n"
} -returnCodes error -result {ngspice printed no level_error_pct}

test predict-pam4-lost {an average without its value} -body {
    set log [pam4_log {25 0 0.2}]
    append log "pam4 at 50 uA average, setting 0\n"
    append log [pam4_log {75 0 1.2}]
    platiq::predict::pam4_worst $log
} -returnCodes error -result {ngspice printed no level_error_pct at 50 uA}

test predict-pam4-last {the last average without its value} -body {
    platiq::predict::pam4_worst "[pam4_log {25 0 0.2}]pam4 at 82.8166 uA average, setting 0\n"
} -returnCodes error -result {ngspice printed no level_error_pct at 82.8166 uA}

test predict-pam4-orphan {a value without its average} -body {
    platiq::predict::pam4_worst "level_error_pct = 0.5\n[pam4_log {25 0 0.2}]"
} -returnCodes error -result {ngspice printed level_error_pct = 0.5 without its average}

test predict-pam4-nan {a level error that is not a number} -body {
    platiq::predict::pam4_worst [pam4_log {25 0 0.2 50 0 nan 75 0 1.2}]
} -returnCodes error -result {ngspice printed level_error_pct = nan at 50 uA, which is not a number}

# Runs of bin/platiq check-predict tia

test predict-run-missing {sizing file missing} -setup {
    set folder [sandbox]
    file delete [file join $folder designs tia sizing.tcl]
} -body {
    set run [platiq_run $folder {} check-predict tia]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {platiq: designs/tia/sizing.tcl not found}}

test predict-run-range-missing {sizing without the reach of setting 3} -setup {
    set folder [sandbox]
    set stripped $design
    dict unset stripped predicted tt reach_ua
    write_text [file join $folder designs tia sizing.tcl] "set design [list $stripped]\n"
    set before [snapshot $folder]
} -body {
    set run [platiq_run $folder {} check-predict tia]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: designs/tia/sizing.tcl has no predicted tt reach_ua, run platiq size tia} 1}

# The whole check on the case, the first sized design with a 4-PAM error
# from a scratch model of the sizer, about twice what ngspice gives
test predict-run-case {every state runs, and the 4-PAM error is a miss} -setup {
    set folder [sandbox]
    file copy -force $case [file join $folder designs tia sizing.tcl]
    exec [info nameofexecutable] [file join $folder bin platiq] netlist tia
} -body {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $folder bin platiq] check-predict tia 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regexp -all -line {^(dark|lit) .* ok$} $output] \
        [regexp -line {^dark   device_ff +201\.2 +19\d\.\d +\+\d\.\d% +5%  ok$} $output] \
        [regexp -line {^lit    a0 +6\.298 +6\.\d+ +[-+]\d\.\d% +10%  ok$} $output] \
        [regexp -line {^feedback resistance 58\d\d ohm from the lit op, for A0 dark and lit$} $output] \
        [regexp -line {^range  reach_ua +532\.2 +6[0-4]\d\.\d +-1\d\.\d% +20%  ok$} $output] \
        [regexp -line {^pam4   pam4_pct +3\.224 +1\.[3-7]\d* .*MISS$} $output] \
        [regexp -line {^worst 4-PAM level error in ngspice at \S+ uA, setting [0-3]$} $output] \
        [regexp -line {^platiq: 1 predicted values differ from ngspice by more than their bounds$} $output]
} -result {1 20 1 1 1 1 1 1 1}

test predict-run-stripped {sizing without its predictions} -setup {
    set folder [sandbox]
    set stripped $design
    dict unset stripped predicted
    write_text [file join $folder designs tia sizing.tcl] "set design [list $stripped]\n"
    set before [snapshot $folder]
} -body {
    set run [platiq_run $folder {} check-predict tia]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: designs/tia/sizing.tcl has no predicted tt dark zt_dbohm, run platiq size tia} 1}

finish
