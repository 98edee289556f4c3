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

# Samples

test offset-samples-1 {values in the order of the sample numbers} -body {
    platiq::offset::samples [sample_folder [list \
        tt_sample_10 [log_of 3.0] tt_sample_2 [log_of -2.5e+00] tt_sample_1 [log_of 1]]]
} -result {1 -2.5e+00 3.0}

test offset-samples-2 {missing folder} -body {
    platiq::offset::samples [file join $scratch nowhere]
} -returnCodes error -match glob -result {*nowhere not found, run the mc bench first (make signoff, or make mc)}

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
    platiq::offset::samples [sample_folder [list tt_sample_1 "No. of Data Rows : 1\n"]]
} -returnCodes error -match glob -result {*run.log: ngspice printed 0 values of offset_mv, not one}

test offset-samples-error {a log that prints its figure and then an error} -body {
    platiq::offset::samples [sample_folder [list tt_sample_1 [log_of 1] \
        tt_sample_2 "[log_of 2]doAnalyses: Too many iterations without convergence\nrun simulation(s) aborted\n"]]
} -returnCodes error -match glob \
    -result {*/tt_sample_2/run.log: ngspice reported an error: doAnalyses: Too many iterations without convergence}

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

# A half with a 4 um by 0.45 um input in two fingers and a 2082 Ohm rppd
# load, at setting 0. The copy is diode-connected, so its 3 mV step over
# 3 nm is taken back to constant VDS by (5 + 0.1) / 5, a slope of 1.02 mV
# per nm. The load is 2081.66 Ohm at tt and 0.6312% (offset-resistor), so
# the gate gain is 5 / (5 + 0.1 + 0.480386) = 0.895995, and each term is
# times sqrt(2) 0.895995 = 1.267129 at the output:
#   threshold  7 mV um / sqrt(1.8 um2)      = 5.21749 mV -> 6.6112
#   mobility   0.2 V 0.5% um / sqrt(1.8 um2) = 0.74536 mV -> 0.9445
#   length     1.02 mV/nm 3 nm / sqrt(2)    = 2.16375 mV -> 2.7417
#   width      0.2 V 3 nm / 2 um / sqrt(2)  = 0.21213 mV -> 0.2688
#   load       0.2 V 0.6312%                = 1.26240 mV -> 1.5996
# The total is 7.3992 mV.
test offset-hand-1 {each term and the gate gain against the hand working} -body {
    set half {input {w 4 l 0.45 ng 2 m 1} load {ohm 2082 w 1.0}}
    set result [platiq::offset::hand $half $bias $corner]
    set expected {threshold 6.6112 mobility 0.9445 length 2.7417 width 0.2688 load 1.5996}
    list [lmap {name value} $expected {near [dict get $result terms $name] $value 0.0002}] \
        [near [dict get $result sigma_mv] 7.3992 0.0002] [near [dict get $result gain] 0.895995 0.000001]
} -result {{1 1 1 1 1} 1 1}

foreach {name value} {id -1e-3 gm 0 gds x vgs_longer nan} {
    test offset-hand-$name "bias with $name = $value" -body {
        platiq::offset::hand $design [dict replace $bias $name $value] $corner
    } -returnCodes error -result "the input device's $name is '$value', not a positive number"
}

test offset-hand-missing {bias without gm} -body {
    platiq::offset::hand $design [dict remove $bias gm] $corner
} -returnCodes error -match glob -result {key "gm" not known in dictionary}

test offset-hand-shorter {a longer copy that needs less VGS} -body {
    platiq::offset::hand $design [dict replace $bias vgs_longer 0.999] $corner
} -returnCodes error -match glob -result {the input device's slope is '-*', not a positive number}

# Hand sigma at a setting, for a made-up half: a 4 um by 0.45 um input in
# two fingers, a 2082 Ohm rppd load, switched loads of 2082 Ohm (tap 1),
# 4164 Ohm (tap 2) and a 2082 Ohm rhigh (tap 3), all 1 um wide, with load
# switches of 300, 600 and 100 Ohm. At setting 2 taps 1 and 2 are closed.
#
# At tt the loads are 2081.66 and 4165.26 Ohm, and resistor_sigma (checked
# on its own above) gives 0.6312% and 0.4457%. The three paths are
#   1 / 2081.66           = 4.80386e-4 S
#   1 / (2081.66 + 300)   = 4.19875e-4 S
#   1 / (4165.26 + 600)   = 2.09852e-4 S
# so G = 1.110113e-3 S and the gate gain is 5 / (5 + 0.1 + 1.110113) = 0.805139.
# Each term at the gate, times sqrt(2) 0.805139 = 1.138637 at the output:
#   threshold  7 mV um / sqrt(1.8 um2)                     = 5.21749 mV -> 5.9408
#   mobility   0.2 V 0.5% um / sqrt(1.8 um2)                = 0.74536 mV -> 0.8487
#   length     1 mV/nm 3 nm / sqrt(2)                       = 2.12132 mV -> 2.4154
#   width      0.2 V 3 nm / 2 um / sqrt(2)                  = 0.21213 mV -> 0.2415
#   load       0.2 V sigma(G) / G                           = 0.70300 mV -> 0.8005
# where sigma(G) is the power sum of
#   4.80386e-4 0.6312%                                      = 3.03196e-6
#   4.19875e-4 0.6312% 2081.66 / 2381.66                    = 2.31622e-6
#   2.09852e-4 0.4457% 4165.26 / 4765.26                    = 8.17514e-7
# that is 3.90205e-6 S, or 0.35150% of G. The total is 6.5228 mV.
set made_up {
    input {w 4 l 0.45 ng 2 m 1}
    load {ohm 2082 w 1.0}
    taps {
        1 {load {ohm 2082 w 1.0}}
        2 {load {ohm 4164 w 1.0}}
        3 {load {ohm 2082 w 1.0 kind rhigh}}
    }
}
set made_up_bias {id 1e-3 gm 5e-3 gds 1e-4 slope 1e6}
set made_up_switches {1 300.0 2 600.0 3 100.0}

test offset-sigma-1 {every term at setting 2 against the hand working} -body {
    set result [platiq::offset::sigma $made_up 2 $made_up_bias $made_up_switches $corner]
    set expected {threshold 5.9408 mobility 0.8487 length 2.4154 width 0.2415 load 0.8005}
    list [lmap {name value} $expected {near [dict get $result terms $name] $value 0.0002}] \
        [near [dict get $result sigma_mv] 6.5228 0.0002] [near [dict get $result gain] 0.80514 0.00001] \
        [near [dict get $result conductance] 1.110113e-3 1e-9]
} -result {{1 1 1 1 1} 1 1 1}

test offset-sigma-2 {the switches of taps 1 and 2 swapped give another figure} -body {
    set result [platiq::offset::sigma $made_up 2 $made_up_bias {1 600.0 2 300.0} $corner]
    expr {abs([dict get $result sigma_mv] - 6.5228) > 0.01}
} -result 1

test offset-sigma-3 {setting 0 has the main load alone and needs no switch} -body {
    set result [platiq::offset::sigma $made_up 0 $made_up_bias {} $corner]
    list [near [dict get $result conductance] 4.80386e-4 1e-9] \
        [near [dict get $result gain] [expr {5.0 / (5.1 + 0.480386)}] 1e-5]
} -result {1 1}

# Switched loads of the same ohm and width as rhigh and as rppd, in both
# orders over taps 1 and 2
proc switched {first second} {
    dict create input {w 10 l 0.45 ng 2 m 5} load {ohm 2046 w 1.0} taps [dict create \
        1 [dict create load [dict create ohm 6394 w 0.5 kind $first]] \
        2 [dict create load [dict create ohm 6394 w 0.5 kind $second]] \
        3 {load {ohm 6394 w 0.5}}]
}

proc load_term {design setting} {
    dict get [platiq::offset::sigma $design $setting $::made_up_bias {1 1250.0 2 1250.0 3 1250.0} $::corner] \
        terms load
}

test offset-sigma-rhigh-1 {a closed rhigh load spreads more than rppd, in both orders} -body {
    lmap {one other} [list [switched rhigh rppd] [switched rppd rhigh] [switched rppd rhigh] [switched rhigh rppd]] {
        expr {[load_term $one 1] > [load_term $other 1] ? "first" : "second"}
    }
} -result {first second}

test offset-sigma-rhigh-2 {both closed, the order of the taps does not matter} -body {
    near [load_term [switched rhigh rppd] 2] [load_term [switched rppd rhigh] 2] 1e-12
} -result 1

test offset-sigma-rhigh-3 {every switched load rhigh against every one rppd at setting 3} -body {
    set rhigh [switched rhigh rhigh]
    dict set rhigh taps 3 load kind rhigh
    expr {[load_term $rhigh 3] > [load_term [switched rppd rppd] 3]}
} -result 1

foreach {name value} {id 0 gm -5e-3 gds 0 slope -1e6 slope x gds Inf} {
    test offset-sigma-$name-$value "bias with $name = $value" -body {
        platiq::offset::sigma $made_up 1 [dict replace $made_up_bias $name $value] $made_up_switches $corner
    } -returnCodes error -result "the input device's $name is '$value', not a positive number"
}

foreach name {id gm gds slope} {
    test offset-sigma-no-$name "bias without $name" -body {
        platiq::offset::sigma $made_up 1 [dict remove $made_up_bias $name] $made_up_switches $corner
    } -returnCodes error -result "the input device's bias gives no $name"
}

foreach setting {-1 4 1.0 x} {
    test offset-sigma-setting-$setting "setting $setting" -body {
        platiq::offset::sigma $made_up $setting $made_up_bias $made_up_switches $corner
    } -returnCodes error -result "setting '$setting' is not one of 0, 1, 2, 3"
}

test offset-sigma-switch-missing {setting 3 with a switch resistance for taps 1 and 2 only} -body {
    platiq::offset::sigma $made_up 3 $made_up_bias {1 300.0 2 600.0} $corner
} -returnCodes error -result {setting 3 closes tap 3, but its load switch has no resistance}

test offset-sigma-switch-zero {a load switch of no resistance} -body {
    platiq::offset::sigma $made_up 1 $made_up_bias {1 0} $corner
} -returnCodes error -result {the load switch of tap 1 is '0' Ohm, not a positive number}

# Slope of VGS with length from the tables

proc slope_vgs {length current vds} {
    set low 0.0
    set high 3.3
    while {$high - $low > 1e-9} {
        set middle [expr {($low + $high) / 2}]
        if {[dict get [platiq::tables::lookup $length $middle $vds 0] id] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# At the committed design's dark bias (VGS = VDS = 0.9976 V at tt), a dc
# sweep in ngspice 45 of 0.45 and 0.453 um devices at that VDS moves VGS by
# 1.095 mV per nm at the same current. The table's quadratic reads 0.835 mV
# per nm, within 30% of it, and the plain difference to 0.6 um, 0.719, is not.
test offset-slope-1 {slope at 0.45 um against ngspice} -body {
    set slope [platiq::offset::length_slope tt 0.45 0.9976 0.9976 0]
    set ratio [expr {$slope / 1.095e6}]
    expr {$ratio > 0.7 && $ratio < 1.3}
} -result 1

test offset-slope-2 {the two shorter neighbours at 3 um} -body {
    set slope [platiq::offset::length_slope tt 3 1.2 1.2 0]
    set current [dict get [platiq::tables::lookup 3 1.2 1.2 0] id]
    set y1 [slope_vgs 1.5 $current 1.2]
    set y2 [slope_vgs 2 $current 1.2]
    # Derivative at 3 of the quadratic through 1.5, 2 and 3 um
    set expected [expr {(1.2 * (6 - 1.5 - 2) / ((3 - 1.5) * (3 - 2)) + $y1 * (3 - 2) / ((1.5 - 3) * (1.5 - 2))
        + $y2 * (3 - 1.5) / ((2 - 3) * (2 - 1.5))) * 1e6}]
    list [expr {$slope > 0}] [near $slope $expected [expr {1e-3 * abs($expected)}]]
} -result {1 1}

test offset-slope-3 {the last length} -body {
    expr {[platiq::offset::length_slope tt 5 1.2 1.2 0] > 0}
} -result 1

test offset-slope-4 {a length just past a listed one} -body {
    platiq::offset::length_slope tt 0.46 0.9976 0.9976 0
} -returnCodes error -result {length '0.46' um is not a length of the gm/ID tables (0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5 um)}

test offset-slope-5 {a garbled length} -body {
    platiq::offset::length_slope tt x 0.9976 0.9976 0
} -returnCodes error -match glob -result {length 'x' um is not a length*}

test offset-slope-6 {the same current needs more VGS than the table holds} -body {
    platiq::offset::length_slope tt 0.45 3.3 1.2 0
} -returnCodes error -match glob -result {VGS * V is outside the table of sg13_hv_nmos at tt*}

test offset-slope-7 {an unknown condition} -body {
    platiq::offset::length_slope nokit 0.45 0.9976 0.9976 0
} -returnCodes error -match glob -result {*nokit*}

# The device deck and its log

test offset-deck-1 {one kit sigma longer, and a load switch per closed tap} -body {
    set deck [platiq::offset::device_deck $design $corner]
    set width [dict get $design taps 1 loadswitch w]
    list [string match "offset: *(written by bin/platiq check-offset tia)" [lindex [split $deck \n] 0]] \
        [regexp -line {^Xlonger0 long0 long0 0 0 sg13_hv_nmos .* l=0\.453u$} $deck] \
        [llength [regexp -all -inline -line "^Xswitch\\d_\\d switch\\d_\\d 0 vdd vdd sg13_hv_pmos w=${width}u " $deck]] \
        [regexp -line {^Xswitch0} $deck]
} -result {1 1 6 0}

proc deck_log {settings} {
    set text "No. of Data Rows : 1\n"
    foreach setting $settings {
        foreach name {id vgs vgs_longer gm gds} value {1e-3 1.0 1.003 5e-3 1e-4} {
            append text "${name}_$setting = $value\n"
        }
        for {set tap 1} {$tap <= $setting} {incr tap} {
            append text "switch_${setting}_$tap = [expr {1000 + 10 * $setting + $tap}]\n"
        }
    }
    return $text
}

test offset-deck-2 {bias and switches of every setting from the log} -body {
    set figures [platiq::offset::deck_figures [deck_log {0 1 2 3}]]
    list [dict get $figures bias 2 vgs_longer] [dict get $figures switches 0] [dict get $figures switches 3]
} -result {1.003 {} {1 1031 2 1032 3 1033}}

test offset-deck-3 {a log without setting 3} -body {
    platiq::offset::deck_figures [deck_log {0 1 2}]
} -returnCodes error -result {ngspice printed 0 values of id_3, not one}

test offset-deck-4 {a log without a switch} -body {
    platiq::offset::deck_figures [string map {"switch_2_2 = 1022\n" ""} [deck_log {0 1 2 3}]]
} -returnCodes error -result {ngspice printed 0 values of switch_2_2, not one}

# The sizer's prediction

test offset-predicted-1 {four values} -body {
    platiq::offset::predicted tia {predicted {tt {offset_setting_mv {8 7.5 7 6.5}}}} tt
} -result {8 7.5 7 6.5}

test offset-predicted-2 {no prediction} -body {
    platiq::offset::predicted tia {predicted {tt {}}} tt
} -returnCodes error -result {designs/tia/sizing.tcl gives no predicted tt offset_setting_mv, run bin/platiq size tia}

test offset-predicted-3 {three values} -body {
    platiq::offset::predicted tia {predicted {tt {offset_setting_mv {8 7.5 7}}}} tt
} -returnCodes error -result {designs/tia/sizing.tcl: predicted tt offset_setting_mv is '8 7.5 7', not 4 values}

test offset-predicted-4 {a value of zero} -body {
    platiq::offset::predicted tia {predicted {tt {offset_setting_mv {8 7.5 0 6.5}}}} tt
} -returnCodes error -result {designs/tia/sizing.tcl: predicted tt offset_setting_mv holds '0', not a positive number}

test offset-failure {messages for each comparison} -body {
    list [platiq::offset::failure {hand {0 2} sizer {}}] [platiq::offset::failure {hand {} sizer 3}] \
        [platiq::offset::failure {hand 1 sizer {1 2}}]
} -result {{the simulated offset differs from the hand calculation at settings 0, 2 by more than a factor of 1.5} {the simulated offset differs from the sizer's prediction at setting 3 by more than a factor of 1.5} {the simulated offset differs from the hand calculation at setting 1 and from the sizer's prediction at settings 1, 2 by more than a factor of 1.5}}

# Runs of bin/platiq check-offset on the case sizing that carries the
# sizer's prediction (setting 2 well above the hand figure), with samples
# whose sigma at each setting is a chosen multiple of the hand figure. The
# samples alternate high and low, with one at zero when the count is odd.

proc samples_at {sigmas {count 30}} {
    set pairs [expr {$count / 2}]
    set high {}
    set low {}
    foreach sigma $sigmas {
        set step [expr {$sigma * sqrt(($count - 1) / (2.0 * $pairs))}]
        lappend high $step
        lappend low [expr {-$step}]
    }
    set logs {}
    for {set number 1} {$number <= $count} {incr number} {
        if {$number == $count && $count % 2} {
            set values {0 0 0 0}
        } else {
            set values [expr {$number % 2 ? $high : $low}]
        }
        lappend logs tt_sample_$number [taps_log $values]
    }
    sample_folder $logs
}

proc hand_times {factors} {
    lmap setting {0 1 2 3} factor $factors {expr {$factor * [lindex $::hands $setting]}}
}

set folder [sandbox]
file copy -force [file join $cases offset_predicted.tcl] [file join $folder designs tia sizing.tcl]
set first [platiq::offset::run tia $folder [samples_at {1 1 1 1}] {}]
set hands [lmap setting {0 1 2 3} {dict get $first settings $setting hand sigma_mv}]

test offset-run-1 {the hand sigma at every setting, with a report} -body {
    set report [file join $scratch report.md]
    set run [platiq_run $folder {} check-offset tia [samples_at [hand_times {1 1 1 1}]] $report]
    set text [read_text $report]
    list [dict get $run status] [string match "<!-- Written by bin/platiq check-offset tia *" $text] \
        [regexp -all -line {^\| [0-3] \| [0-9.]+ mA \|} $text]
} -result {0 1 4}

test offset-run-2 {twice the hand sigma fails both} -body {
    set run [platiq_run $folder {} check-offset tia [samples_at [hand_times {2 2 2 2}]]]
    list [dict get $run status] [dict get $run stderr]
} -result {1 {platiq: the simulated offset differs from the hand calculation at settings 0, 1, 2, 3 and from the sizer's prediction at settings 0, 1, 2, 3 by more than a factor of 1.5}}

test offset-run-report-miss {a run that misses writes no report} -body {
    set report [file join $scratch missed.md]
    set run [platiq_run $folder {} check-offset tia [samples_at [hand_times {2 2 2 2}]] $report]
    list [dict get $run status] [file exists $report]
} -result {1 0}

test offset-run-3 {half the hand sigma fails} -body {
    dict get [platiq_run $folder {} check-offset tia [samples_at [hand_times {0.5 0.5 0.5 0.5}]]] status
} -result 1

test offset-run-4 {no samples folder} -body {
    platiq_run $folder {} check-offset tia [file join $scratch none]
} -match glob -result {status 1 stderr {platiq: *none not found, run the mc bench first (make signoff, or make mc)}}

test offset-run-5 {cell name only} -body {
    dict get [platiq_run $folder {} check-offset tia] stderr
} -result {platiq: check-offset needs CELL FOLDER, for example: platiq check-offset tia build/signoff/tia/spec/mc}

test offset-run-6 {setting 2 just past the hand figure} -body {
    dict get [platiq_run $folder {} check-offset tia [samples_at [hand_times {1 1 1.51 1}]]] stderr
} -result {platiq: the simulated offset differs from the hand calculation at setting 2 by more than a factor of 1.5}

test offset-run-7 {setting 2 inside the hand figure but too far below the sizer's} -body {
    dict get [platiq_run $folder {} check-offset tia [samples_at [hand_times {1 1 0.8 1}]]] stderr
} -result {platiq: the simulated offset differs from the sizer's prediction at setting 2 by more than a factor of 1.5}

test offset-run-count {one sample fewer than the offset row asks for} -body {
    platiq_run $folder {} check-offset tia [samples_at [hand_times {1 1 1 1}] 29]
} -match glob -result {status 1 stderr {platiq: *samples-* holds 29 samples, but signoff/tia.limits.toml asks for 30}}

test offset-run-count-more {one sample more passes} -body {
    dict get [platiq_run $folder {} check-offset tia [samples_at [hand_times {1 1 1 1}] 31]] status
} -result 0

# The same check on a sandbox whose limits have the offset row's samples
# line replaced
proc with_samples_line {line} {
    set limits_folder [sandbox]
    file copy -force [file join $::cases offset_predicted.tcl] [file join $limits_folder designs tia sizing.tcl]
    set limits [file join $limits_folder signoff tia.limits.toml]
    write_text $limits [string map [list "samples = 30\n" $line] [read_text $limits]]
    dict get [platiq_run $limits_folder {} check-offset tia [samples_at [hand_times {1 1 1 1}]]] stderr
}

test offset-run-count-row {the count is read from the offset row} -body {
    with_samples_line "samples = 31\n"
} -match glob -result {platiq: * holds 30 samples, but signoff/tia.limits.toml asks for 31}

test offset-run-count-none {an offset row without a sample count} -body {
    with_samples_line ""
} -result {platiq: signoff/tia.limits.toml: row offset gives no samples}

test offset-run-8 {a sizing without the prediction} -setup {
    set bare [sandbox]
    file copy -force [file join $cases offset_unpredicted.tcl] [file join $bare designs tia sizing.tcl]
} -body {
    platiq_run $bare {} check-offset tia [samples_at [hand_times {1 1 1 1}]]
} -result {status 1 stderr {platiq: designs/tia/sizing.tcl gives no predicted tt offset_setting_mv, run bin/platiq size tia}}

finish
