source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set case [file join $cases range_predicted.tcl]
set design [platiq::design::read_file range_predicted.tcl $case tia]
set spec [platiq::spec::read [file join $root signoff tia.limits.toml]]
set corner [dict get $spec corners tt]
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
    device-above-inside  device_ff  124.9 100  1
    device-above-past    device_ff  125.1 100  0
    device-below-inside  device_ff  75.1  100  1
    device-below-past    device_ff  74.9  100  0
    noise-above-past     noise_na   37.6  30   0
    noise-below-inside   noise_na   22.6  30   1
    noise-halved         noise_na   15    30   0
    current-above-inside idd_ma     2.74  2.2  1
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

test predict-judge-difference {difference in dB and as a fraction} -body {
    lmap {figure predicted simulated} {zt_dbohm 73.5 74 bw_mhz 150 200} {
        format %.3f [lindex [platiq::predict::judge $figure $predicted $simulated] 0]
    }
} -result {-0.500 -0.250}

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

test predict-expected-1 {sizing at tt} -body {
    set expected [platiq::predict::expected $design tt]
    set cpd [platiq::design::photodiode_cap $design]
    lmap state {dark lit} {
        set values [dict get $expected $state]
        set same [lmap key {zt_dbohm bw_mhz peaking_db ct_pf a0} {
            expr {[dict get $values $key] eq [dict get $design predicted tt $state $key]}
        }]
        list {*}$same [expr {abs([dict get $values device_ff]
            - ([dict get $values ct_pf] * 1e-12 - $cpd) * 1e15) < 1e-9}]
    }
} -result {{1 1 1 1 1 1} {1 1 1 1 1 1}}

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

# Simulated values from a log

set log "id = 1e-3\ngm = 1e-2\ngds = 1e-4\ncgg = 1e-13\ncgd = 1e-14\nvin = 0.96\nvout = 0.96\nidd_ma = 2.2\n"
append log "zt_dbohm = 74\nbw_mhz = 200\npeaking_db = 0\nnoise_na = 31\n"

test predict-simulated-1 {whole log} -body {
    set values [platiq::predict::simulated $log $design $corner]
    list [dict get $values bw_mhz] [expr {[dict get $values a0] > 0}] \
        [expr {[dict get $values device_ff] > 100}]
} -result {200 1 1}

test predict-simulated-2 {log without the bandwidth} -body {
    platiq::predict::simulated [regsub -line {^bw_mhz = .*$} $log {}] $design $corner
} -returnCodes error -result {ngspice printed 0 values of bw_mhz, not one}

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
        [regexp -line {^range  reach_ua +532\.2 +6[0-4]\d\.\d +-1\d\.\d% +20%  ok$} $output] \
        [regexp -line {^pam4   pam4_pct +3\.224 +1\.[3-7]\d* .*MISS$} $output] \
        [regexp -line {^worst 4-PAM level error in ngspice at \S+ uA, setting [0-3]$} $output] \
        [regexp -line {^platiq: 1 predicted values differ from ngspice by more than their bounds$} $output]
} -result {1 14 1 1 1 1}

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
