source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set design [platiq::design::load tia $root]
set corner [dict get [platiq::spec::read [file join $root signoff tia.limits.toml]] corners tt]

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

test predict-expected-1 {committed sizing at tt} -body {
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

test predict-expected-5 {sizing with two step-down edges at tt} -body {
    set short $design
    dict set short predicted tt edges_ua {82.9 172.5}
    platiq::predict::expected $short tt
} -returnCodes error -result {designs/tia/sizing.tcl has no predicted tt edges_ua with three edges, run platiq size tia}
    set garbled $design
    dict set garbled predicted tt dark zt_dbohm high
    platiq::predict::expected $garbled tt
} -returnCodes error -result {designs/tia/sizing.tcl: 'predicted tt dark zt_dbohm' is 'high', not a number}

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

# Runs of bin/platiq check-predict tia

test predict-run-missing {sizing file missing} -setup {
    set folder [sandbox]
    file delete [file join $folder designs tia sizing.tcl]
} -body {
    set run [platiq_run $folder {} check-predict tia]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {platiq: designs/tia/sizing.tcl not found}}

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
