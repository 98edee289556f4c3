source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set design [platiq::design::load tia $root]
set corner [platiq::size::typical [platiq::size::corners [platiq::spec::read [file join $root signoff tia.limits.toml]]]]
set folders 0

# A folder of sample runs as signoff leaves them, one log text per sample
proc sample_folder {logs} {
    set folder [file join $::scratch samples-[incr ::folders]]
    file mkdir $folder
    foreach {name text} $logs {
        write_text [file join $folder $name run.log] $text
    }
    return $folder
}

proc log_of {value} {
    return "No. of Data Rows : 1\noffset_mv = $value\nNote: Simulation executed from .control section\n"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Samples

test offset-samples-1 {values in the order of the sample numbers} -body {
    platiq::offset::samples [sample_folder [list \
        tt_sample_10 [log_of 3.0] tt_sample_2 [log_of -2.5e+00] tt_sample_1 [log_of 1]]]
} -result {1 -2.5e+00 3.0}

test offset-samples-2 {missing folder} -body {
    platiq::offset::samples [file join $scratch nowhere]
} -returnCodes error -match glob -result {*nowhere not found, run the mc bench first}

test offset-samples-3 {no samples} -body {
    platiq::offset::samples [sample_folder {}]
} -returnCodes error -match glob -result {*holds no sample folders}

test offset-samples-4 {a sample without its log} -setup {
    set folder [sample_folder [list tt_sample_1 [log_of 1]]]
    file mkdir [file join $folder tt_sample_2]
} -body {
    platiq::offset::samples $folder
} -returnCodes error -match glob -result {*tt_sample_2/run.log not found}

test offset-samples-5 {a log without the figure} -body {
    platiq::offset::samples [sample_folder [list tt_sample_1 "Error: no such vector offset_mv\n"]]
} -returnCodes error -match glob -result {*run.log: ngspice printed 0 values of offset_mv, not one}

test offset-samples-6 {a log with the figure twice} -body {
    platiq::offset::samples [sample_folder [list tt_sample_1 "[log_of 1][log_of 2]"]]
} -returnCodes error -match glob -result {*run.log: ngspice printed 2 values of offset_mv, not one}

test offset-samples-7 {a garbled value} -body {
    platiq::offset::samples [sample_folder [list tt_sample_1 [log_of 1.2.3]]]
} -returnCodes error -match glob -result {*run.log: ngspice printed offset_mv = 1.2.3, which is not a number}

test offset-samples-8 {a value that is not finite} -body {
    platiq::offset::samples [sample_folder [list tt_sample_1 [log_of nan]]]
} -returnCodes error -match glob -result {*run.log: ngspice printed offset_mv = nan, which is not a number}

test offset-samples-9 {a folder that is not a sample} -body {
    platiq::offset::samples [sample_folder [list tt_nominal [log_of 1]]]
} -returnCodes error -match glob -result {*tt_nominal is not a sample folder}

# Offset at every setting and its steps, from logs that print all four

proc taps_log {offsets} {
    set text "No. of Data Rows : 1\noffset_mv = [lindex $offsets 0]\n"
    foreach setting {0 1 2 3} offset $offsets {
        append text "offset_tap${setting}_mv = $offset\n"
    }
    return $text
}

test offset-settings-1 {offset at each setting and the step to the next} -body {
    set result [platiq::offset::settings [sample_folder [list \
        tt_sample_1 [taps_log {1 2 4 7}] tt_sample_2 [taps_log {3 3 2 0}]]]]
    list [lmap setting {0 1 2 3} {dict get $result settings $setting mean}] \
        [lmap setting {1 2 3} {dict get $result steps $setting mean}] \
        [lmap setting {1 2 3} {dict get $result steps $setting least}] \
        [lmap setting {1 2 3} {dict get $result steps $setting greatest}]
} -result {{2.0 2.5 3.0 3.5} {0.5 0.5 0.5} {0 -1 -2} {1 2 3}}

test offset-settings-2 {a log without the offset at every setting} -body {
    platiq::offset::settings [sample_folder [list tt_sample_1 [log_of 1] tt_sample_2 [log_of 2]]]
} -returnCodes error -match glob -result {*tt_sample_1/run.log: *offset_tap0_mv*}

# Statistics

test offset-statistics-1 {mean and sample sigma} -body {
    set result [platiq::offset::statistics {1 2 3 4}]
    list [dict get $result count] [dict get $result mean] [near [dict get $result sigma] [expr {sqrt(5 / 3.0)}] 1e-12]
} -result {4 2.5 1}

test offset-statistics-2 {least and greatest in both orders} -body {
    lmap values {{4 -1 3 2} {-1 4 2 3}} {
        set result [platiq::offset::statistics $values]
        list [dict get $result least] [dict get $result greatest]
    }
} -result {{-1 4} {-1 4}}

test offset-statistics-3 {one sample gives no sigma} -body {
    platiq::offset::statistics {1.5}
} -returnCodes error -result {1 samples are too few for a sigma}

# Agreement, just inside and just past the factor either way

test offset-judge-1 {bounds} -body {
    lmap ratio {1.49 1.51 0.6711 0.6622 1} {
        lindex [platiq::offset::judge [expr {2.0 * $ratio}] 2.0] 1
    }
} -result {1 0 1 0 1}

test offset-judge-2 {no sigma} -body {
    platiq::offset::judge 0 2.0
} -returnCodes error -result {sigma '0' is not a positive number}

test offset-judge-3 {garbled sigma} -body {
    platiq::offset::judge 1.0 x
} -returnCodes error -result {sigma 'x' is not a positive number}

# Hand terms

# A load rppd of 2082 Ohm is 1 um wide and 7.83 um long. With the kit's
# 1.5% um, 0.01 um and 0.01 um, an instance width of 1.006 um and a body
# width of 1.012 um, the sheet, width and length terms are 0.535%, 0.353% and
# 0.127%, and the body is 0.966 of the total.
test offset-resistor {sigma of the load resistor} -body {
    set value [platiq::offset::resistor_sigma {ohm 2082 w 1.0}]
    near $value 0.00631 0.00003
} -result 1

# The same value as rhigh is 1.30 um long, with an instance width of 0.96 um
# and a body width of 0.92 um. With 5% um, 0.01 um and 0.01 um the terms are
# 4.476%, 0.953% and 0.785%, and the body is 0.923 of the total.
test offset-resistor-rhigh {sigma of the load resistor as rhigh} -body {
    set value [platiq::offset::resistor_sigma {ohm 2082 w 1.0 kind rhigh}]
    near $value 0.04286 0.00005
} -result 1

test offset-resistor-kind {a garbled kind} -body {
    platiq::offset::resistor_sigma {ohm 2082 w 1.0 kind rpoly}
} -returnCodes error -match glob -result {resistor {ohm 2082 w 1.0 kind rpoly}: kind 'rpoly' is not a resistor*}

set bias {id 1e-3 vgs 1.0 vgs_longer 1.003 gm 5e-3 gds 1e-4}

test offset-hand-1 {each term and the gate gain} -body {
    set result [platiq::offset::hand $design $bias $corner]
    set load [platiq::size::resistance [dict get $design load] $corner]
    set gain [expr {5e-3 / (5e-3 + 1e-4 + 1 / $load)}]
    set scale [expr {sqrt(2) * $gain * 1e3}]
    set input [dict get $design input]
    set area [expr {[dict get $input m] * [dict get $input w] * [dict get $input l]}]
    set fingers [expr {[dict get $input m] * [dict get $input ng]}]
    set expected [dict create \
        threshold [expr {$scale * 0.007 / sqrt($area)}] \
        mobility [expr {$scale * 0.2 * 0.005 / sqrt($area)}] \
        length [expr {$scale * 0.003 / sqrt($fingers)}] \
        width [expr {$scale * 0.2 * 0.003 / ([dict get $input w] / double([dict get $input ng])) / sqrt($fingers)}] \
        load [expr {$scale * 0.2 * [platiq::offset::resistor_sigma [dict get $design load]]}]]
    set checks [lmap name [dict keys $expected] {
        near [dict get $result terms $name] [dict get $expected $name] 1e-9
    }]
    set total [expr {sqrt([tcl::mathop::+ {*}[lmap value [dict values $expected] {expr {$value ** 2}}]])}]
    list $checks [near [dict get $result sigma_mv] $total 1e-9] [near [dict get $result gain] $gain 1e-12]
} -result {{1 1 1 1 1} 1 1}

foreach {name value} {id -1e-3 gm 0 gds x vgs_longer nan} {
    test offset-hand-$name "bias with $name = $value" -body {
        platiq::offset::hand $design [dict replace $bias $name $value] $corner
    } -returnCodes error -result "the input device's $name is '$value', not a positive number"
}

test offset-hand-missing {bias without gm} -body {
    platiq::offset::hand $design [dict remove $bias gm] $corner
} -returnCodes error -match glob -result {key "gm" not known in dictionary}

test offset-deck {the copy for the length term is one kit sigma longer} -body {
    set deck [platiq::offset::device_deck $design $corner]
    list [string match "offset: *(written by bin/platiq check-offset tia)" [lindex [split $deck \n] 0]] \
        [regexp -line {^Xlonger long long 0 0 sg13_hv_nmos .* l=0\.453u$} $deck]
} -result {1 1}

# Runs of bin/platiq check-offset with samples whose sigma is a chosen multiple
# of the hand figure

proc samples_at {sigma} {
    set half [expr {$sigma / sqrt(2)}]
    set low [expr {-$half}]
    sample_folder [list tt_sample_1 [taps_log [list $half $half $half $half]] \
        tt_sample_2 [taps_log [list $low $low $low $low]]]
}

set folder [sandbox]
set hand [dict get [platiq::offset::run tia $folder [samples_at 1.0] {}] hand_mv]

test offset-run-1 {the same sigma as the hand figure, with a report} -body {
    set report [file join $scratch report.md]
    set run [platiq_run $folder {} check-offset tia [samples_at $hand] $report]
    list [dict get $run status] [string match "<!-- Written by bin/platiq check-offset tia *" [read_text $report]]
} -result {0 1}

test offset-run-2 {twice the hand sigma fails} -body {
    set run [platiq_run $folder {} check-offset tia [samples_at [expr {2 * $hand}]]]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {platiq: the simulated offset differs from the hand calculation by more than a factor of 1.5}}

test offset-run-3 {half the hand sigma fails} -body {
    dict get [platiq_run $folder {} check-offset tia [samples_at [expr {0.5 * $hand}]]] status
} -result 1

test offset-run-4 {no samples folder} -body {
    platiq_run $folder {} check-offset tia [file join $scratch none]
} -match glob -result {status 1 stderr {platiq: *none not found, run the mc bench first}}

test offset-run-5 {cell name only} -body {
    dict get [platiq_run $folder {} check-offset tia] stderr
} -result {platiq: check-offset needs CELL FOLDER, for example: platiq check-offset tia build/signoff/tia/spec/mc}

finish
