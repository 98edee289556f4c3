source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set design [platiq::design::load tia $root]

# Runs a deck's text on a stand-in TIA from tests/cases in ngspice and
# returns every name = value line as a dict of lists.
# Parameters for the stand-in go in as name value pairs; lines with Error
# come back under the key error, and a non-zero exit status under exit.
proc run_deck {text standin {parameters {}}} {
    set folder [file join $::scratch deck-[incr ::sandboxes]]
    file mkdir $folder
    set lines [split $text \n]
    set given [list ".param vdd = 3.3"]
    foreach {name value} $parameters {
        lappend given ".param $name = $value"
    }
    set deck [join [list [lindex $lines 0] {*}$given \
        ".include [file join $::cases $standin]" \
        {*}[lrange $lines 1 end]] \n]
    write_text [file join $folder run.sp] $deck
    set figures {}
    try {
        set output [exec env OMP_NUM_THREADS=1 HOME=$folder ngspice -b [file join $folder run.sp] 2>@1]
    } trap CHILDSTATUS {output options} {
        dict set figures exit [lindex [dict get $options -errorcode] 2]
    }
    foreach line [split $output \n] {
        set line [string trim $line]
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} $line -> name value]} {
            dict lappend figures $name $value
        } elseif {[string match -nocase *error* $line]} {
            dict lappend figures error $line
        }
    }
    return $figures
}

# Deck text

test bench-text-1 {each deck starts with its title line} -body {
    lmap name $platiq::bench::names {
        string match "tia_$name: * (written by bin/platiq benches tia from designs/tia/sizing.tcl)" \
            [lindex [split [platiq::bench::${name}_deck $design] \n] 0]
    }
} -result {1 1 1 1 1 1 1}

test bench-text-2 {photodiode capacitance as the tool computes it} -body {
    regexp -line {^\.param cpd = (\S+)$} [platiq::bench::ac_deck $design] -> value
    expr {$value == [platiq::design::photodiode_cap $design]}
} -result 1

test bench-text-3 {the edges need the detector offset} -body {
    platiq::bench::ac_deck [dict remove $design detector_offset_v]
} -returnCodes error -result {the design has no detector_offset_v, so the window edges are not known}

test bench-text-4 {no benches for another cell} -setup {
    set folder [file join $scratch nocell]
} -body {
    list [catch {platiq::bench::write ctle $design $folder} message] $message [file exists $folder]
} -result {1 {no testbenches are written for cell 'ctle'} 0}

test bench-current {committed benches are up to date with the design} -body {
    lmap name $platiq::bench::names {
        expr {[read_text [file join $root benches tia_$name.sp]] eq [platiq::bench::${name}_deck $design]}
    }
} -result {1 1 1 1 1 1 1}

# Measurements on stand-ins with known answers

test bench-op {supply current at each of the four settings} -body {
    set figures [run_deck [platiq::bench::op_deck $design] standin_resistor.spice]
    lmap value [dict get $figures idd_ma] {near $value 3.3 1e-6}
} -result {1 1 1 1}

test bench-ac-1 {Zt, peaking and bandwidth of a second-order response, dark and lit} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_second_order.spice]
    list [lmap value [dict get $figures zt_dbohm] {near $value 60.0 0.01}] \
        [lmap value [dict get $figures peaking_db] {near $value 1.249 0.02}] \
        [lmap value [dict get $figures bw_mhz] {near $value 254.4 2.5}]
} -result {{1 1} {1 1} {1 1}}

test bench-ac-2 {worst bandwidth at the lowest gain, worst peaking at maximum gain} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_taps_slower.spice]
    set first [lindex [dict get $figures bw_mhz] 0]
    set peaking [lindex [dict get $figures peaking_db] 0]
    list [lmap value [dict get $figures bw_worst_tap_mhz] {expr {$value < 0.8 * $first}}] \
        [lmap value [dict get $figures peaking_worst_tap_db] {near $value $peaking 1e-6}]
} -result {{1 1} {1 1}}

test bench-ac-3 {worst bandwidth at maximum gain, worst peaking at the lowest gain} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_taps_faster.spice]
    set first [lindex [dict get $figures bw_mhz] 0]
    set peaking [lindex [dict get $figures peaking_db] 0]
    list [lmap value [dict get $figures bw_worst_tap_mhz] {near $value $first 1e-6}] \
        [lmap value [dict get $figures peaking_worst_tap_db] {expr {$value > $peaking + 0.3}}]
} -result {{1 1} {1 1}}

test bench-ac-4 {gain range of a stand-in without taps} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_second_order.spice]
    near [dict get $figures gain_range_db] 0.0 1e-6
} -result 1

test bench-noise {input noise of a 10 kOhm resistor over 120 MHz is an rms value} -body {
    set figures [run_deck [platiq::bench::noise_deck $design] standin_resistor.spice]
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * (120e6 - 1) / 10e3) * 1e9}]
    lmap value [dict get $figures in_rms_na] {near $value $expected [expr {0.005 * $expected}]}
} -result {1 1}

# Range on a stand-in whose output is zt I exp(-I/i0): the chord falls 1 dB at
# I = i0 ln(10)/20, and the reach is half of that, or 500 uA at the sweep's end.
proc expected_reach {i0} {
    expr {min(0.5 * $i0 * log(10) / 20, 0.5e-3) * 1e6}
}

proc reaches {figures} {
    lmap tap {0 1 2 3} {dict get $figures reach_tap${tap}_ua}
}

proc compressing {i0s {gains {1 1 1 1}}} {
    set parameters {}
    foreach tap {0 1 2 3} i0 $i0s gain $gains {
        lappend parameters i0_$tap $i0 gain_$tap $gain
    }
    return $parameters
}

test bench-range-1 {reach per setting, greatest at the lowest gain} -body {
    set i0s {1.5e-3 3e-3 6e-3 12e-3}
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing $i0s]]
    list [lmap value [reaches $figures] i0 $i0s {near $value [expected_reach $i0] [expr {0.01 * [expected_reach $i0]}]}] \
        [near [dict get $figures max_input_ua] 500 1e-6] [dict exists $figures foldback_ua]
} -result {{1 1 1 1} 1 0}

test bench-range-2 {greatest reach at setting 1} -body {
    set i0s {1.5e-3 6e-3 3e-3 2e-3}
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing $i0s]]
    near [dict get $figures max_input_ua] [expected_reach 6e-3] [expr {0.01 * [expected_reach 6e-3]}]
} -result 1

test bench-range-data {mean of the outputs at 0 and 1 mA for each setting} -body {
    set i0s {1.5e-3 3e-3 6e-3 12e-3}
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing $i0s]]
    lmap tap {0 1 2 3} i0 $i0s {
        set top [expr {4000 / 2 ** $tap * 1e-3 * exp(-1e-3 / $i0)}]
        near [dict get $figures data_mean_tap${tap}_v] [expr {$top / 2}] [expr {2e-3 * $top}]
    }
} -result {1 1 1 1}

test bench-range-3 {small-signal transimpedance of each setting} -body {
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing {1.5e-3 3e-3 6e-3 12e-3}]]
    lmap tap {0 1 2 3} {
        near [dict get $figures zt_dc_tap${tap}_dbohm] [expr {20 * log10(4000 / 2 ** $tap)}] 1e-3
    }
} -result {1 1 1 1}

# The range block swept to 2 mA, as check-predict runs it: a reach past 500 uA
# is measured, and a chord that holds to 2 mA gives half the sweep
proc range_to {design stop_ma} {
    set text [platiq::bench::title tia_range "range to $stop_ma mA"]
    append text "\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [platiq::bench::circuit $design "dc 0" [platiq::bench::tap_sources]]
    append text "\n.control\nset noaskquit\nset num_threads=1\n[platiq::bench::range_control $design $stop_ma].endc\n.end\n"
}

test bench-range-stop-1 {reach of 700 uA at setting 3, seen only by the longer sweep} -body {
    set i0 [expr {2 * 700e-6 * 20 / log(10)}]
    set parameters [compressing [list 1.5e-3 3e-3 6e-3 $i0]]
    set long [run_deck [range_to $design 2] standin_compressing.spice $parameters]
    set short [run_deck [range_to $design 1] standin_compressing.spice $parameters]
    list [near [dict get $long reach_tap3_ua] 700 7] [near [dict get $short reach_tap3_ua] 500 1e-6] \
        [near [dict get $long reach_tap0_ua] [dict get $short reach_tap0_ua] 1e-6]
} -result {1 1 1}

test bench-range-stop-2 {a chord that holds to 2 mA gives half the sweep} -body {
    set figures [run_deck [range_to $design 2] standin_compressing.spice [compressing {1.5e-3 3e-3 6e-3 1}]]
    near [dict get $figures reach_tap3_ua] 1000 1e-6
} -result 1

test bench-range-stop-3 {the bench's own block is the 1 mA sweep} -body {
    set title [platiq::bench::title tia_range "input range and fold-back of the TIA from its DC transfer"]
    set bench [platiq::bench::range_deck $design]
    expr {[string map [list $title [platiq::bench::title tia_range "range to 1 mA"]] $bench] eq [range_to $design 1]}
} -result 1

# The chord at 1 mA just inside and just past the 1 dB band
test bench-range-band-1 {0.99 dB at 1 mA holds the whole sweep} -body {
    set i0 [expr {1e-3 * 20 / log(10) / 0.99}]
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing [list 3e-3 3e-3 3e-3 $i0]]]
    near [dict get $figures max_input_ua] 500 1e-6
} -result 1

test bench-range-band-2 {1.01 dB at 1 mA stops short of it} -body {
    set i0 [expr {1e-3 * 20 / log(10) / 1.01}]
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing [list 3e-3 3e-3 3e-3 $i0]]]
    set value [dict get $figures max_input_ua]
    list [expr {$value < 500}] [near $value [expected_reach $i0] 1.0]
} -result {1 1}

# Fold-back of zt I exp(-I/i0) below VH, which it passes only when its peak
# 4000 i0/e is above VH
proc falling_crossing {i0 vh} {
    set low $i0
    set high [expr {20 * $i0}]
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {4000 * $middle * exp(-$middle / $i0) > $vh} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$low * 1e6}
}

test bench-range-foldback-1 {a peak just above VH folds back} -body {
    set vh [dict get $design window_high_v]
    set i0 [expr {1.02 * $vh * exp(1) / 4000}]
    set narrow [dict replace $design detector_offset_v 0.001]
    set figures [run_deck [platiq::bench::range_deck $narrow] standin_compressing.spice [compressing [list $i0 3e-3 6e-3 12e-3]]]
    near [dict get $figures foldback_ua] [falling_crossing $i0 $vh] 1.0
} -result 1

test bench-range-foldback-2 {a peak just below VH has no edge, so an error and no fold-back} -body {
    set vh [dict get $design window_high_v]
    set i0 [expr {0.98 * $vh * exp(1) / 4000}]
    set narrow [dict replace $design detector_offset_v 0.001]
    set figures [run_deck [platiq::bench::range_deck $narrow] standin_compressing.spice [compressing [list $i0 3e-3 6e-3 12e-3]]]
    list [dict exists $figures foldback_ua] [dict exists $figures error]
} -result {0 1}

test bench-range-flat {a setting with no transimpedance gives an error and no range} -body {
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing {1e-3 1e-3 1e-3 1e-3} {1 0 1 1}]]
    list [dict exists $figures max_input_ua] [dict exists $figures error]
} -result {0 1}

# Step-down edges on the compressing stand-in: the first crossing of VH plus
# the detector offset, and of VH less it, solved here by bisection
proc crossing {zt i0 level} {
    set low 0.0
    set high $i0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {$zt * $middle * exp(-$middle / $i0) < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$low * 1e6}
}

proc expected_edges {i0s level} {
    lmap setting {0 1 2} {crossing [expr {4000.0 / 2 ** $setting}] [lindex $i0s $setting] $level}
}

test bench-edge-1 {edges of each setting at VH plus and less the detector offset} -body {
    set i0s {1.5e-3 3e-3 6e-3 12e-3}
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice [compressing $i0s]]
    set vh [dict get $design window_high_v]
    set offset [dict get $design detector_offset_v]
    set checks {}
    foreach setting {0 1 2} late [expected_edges $i0s [expr {$vh + $offset}]] \
            early [expected_edges $i0s [expr {$vh - $offset}]] {
        lappend checks [near [dict get $figures edge_tap${setting}_ua] $late 0.05] \
            [near [dict get $figures early_edge_tap${setting}_ua] $early 0.05]
    }
    list [dict exists $figures error] $checks
} -result {0 {1 1 1 1 1 1}}

test bench-edge-2 {a larger detector offset moves the edge up} -body {
    set wide [dict replace $design detector_offset_v 0.05]
    set figures [run_deck [platiq::bench::range_deck $wide] standin_compressing.spice [compressing {1.5e-3 3e-3 6e-3 12e-3}]]
    near [dict get $figures edge_tap0_ua] [crossing 4000.0 1.5e-3 [expr {[dict get $design window_high_v] + 0.05}]] 0.05
} -result 1

test bench-edge-never {a setting that never reaches VH gives an error and no figure} -body {
    set figures [run_deck [platiq::bench::range_deck $design] standin_compressing.spice \
        [compressing {1.5e-3 3e-3 6e-3 12e-3} {1 0.05 1 1}]]
    list [lsearch -glob -inline [dict get $figures error] {*setting 1 never reaches VH*}] \
        [dict exists $figures edge_tap0_ua] [dict exists $figures max_input_ua]
} -match glob -result {{*setting 1 never reaches VH plus the detector offset up to 1 mA*} 0 0}

test bench-edge-dark {an output above the threshold with no light gives an error and no figure} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_offset.spice {outp_mv 500 outn_mv 0}]
    list [lsearch -glob -inline [dict get $figures error] {*setting 0 reads above VH*}] \
        [dict exists $figures zt_dbohm]
} -match glob -result {{*setting 0 reads above VH less the detector offset with no light*} 0}

test bench-ac-lit {lit transimpedance at the step-down edge of maximum gain} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_lit.spice]
    set level [expr {[dict get $design window_high_v] + [dict get $design detector_offset_v]}]
    set edge [expr {[crossing 4000.0 1.5e-3 $level] * 1e-6}]
    set expected [expr {20 * log10(4000 * exp(-$edge / 1.5e-3) * (1 - $edge / 1.5e-3))}]
    lassign [dict get $figures zt_dbohm] dark lit
    list [near $dark [expr {20 * log10(4000)}] 0.01] [near $lit $expected 0.02]
} -result {1 1}

# PSRR of a stand-in whose supply gain is 0.01 (1 + I/100 uA) through a filter
proc expected_psrr {current response} {
    expr {-20 * log10(0.01 * (1 + $current / 100e-6) * $response)}
}

# Lit at each setting's edge, where the output at DC crosses VH plus the
# detector offset, and the last setting at the end of the range
proc psrr_values {edges response} {
    set values {}
    foreach edge $edges {
        lappend values [expected_psrr 0 $response] [expected_psrr [expr {min($edge, 500e-6)}] $response]
    }
    return $values
}

set threshold [expr {[dict get $design window_high_v] + [dict get $design detector_offset_v]}]

test bench-psrr-1 {least PSRR at 1 kHz behind a 10 kHz low-pass, dark and lit} -body {
    set figures [run_deck [platiq::bench::psrr_deck $design] standin_supply_low.spice]
    set edges [lmap setting {0 1 2} {expr {($threshold - 0.033) / (1.0e3 / 2 ** $setting + 0.033 / 100e-6)}}]
    set expected [psrr_values [list {*}$edges 1] [expr {1 / sqrt(1 + 0.1 ** 2)}]]
    lmap value [dict get $figures psrr_db] target $expected {near $value $target 0.01}
} -result {1 1 1 1 1 1 1 1}

test bench-psrr-2 {least PSRR at 10 MHz behind a 1 MHz high-pass, the third edge past the range} -body {
    set figures [run_deck [platiq::bench::psrr_deck $design] standin_supply_high.spice]
    set edges [lmap setting {0 1 2} {expr {$threshold / (2.0e3 / 2 ** $setting)}}]
    set expected [psrr_values [list {*}$edges 1] [expr {10 / sqrt(1 + 10 ** 2)}]]
    list [expr {[lindex $edges 2] > 500e-6}] \
        [lmap value [dict get $figures psrr_db] target $expected {near $value $target 0.01}]
} -result {1 {1 1 1 1 1 1 1 1}}

# 4-PAM at the settings that the loop holds: the 25 uA grid, then the edges
# up to 300 uA, each on the setting whose edge it does not pass
proc expected_pam4 {i0s level} {
    set edges [lmap value [expected_edges $i0s $level] {expr {$value * 1e-6}}]
    set points {}
    for {set average 25} {$average <= 300} {incr average 25} {
        lappend points [expr {$average * 1e-6}]
    }
    foreach edge $edges {
        if {$edge <= 300e-6} {
            lappend points $edge
        }
    }
    set result {}
    foreach average $points {
        set setting 0
        foreach edge $edges {
            if {$average > $edge} {
                incr setting
            }
        }
        lappend result $average $setting
    }
    return $result
}

proc expected_level_error {average zt i0} {
    set levels {}
    foreach step {0 1 2 3} {
        set current [expr {$step * 2 * $average / 3.0}]
        lappend levels [expr {$zt * $current * exp(-$current / $i0)}]
    }
    set mean [expr {([lindex $levels 3] - [lindex $levels 0]) / 3}]
    set worst 0
    foreach step {1 2 3} {
        set size [expr {[lindex $levels $step] - [lindex $levels $step-1]}]
        set worst [expr {max($worst, abs($size - $mean))}]
    }
    expr {100 * $worst / $mean}
}

test bench-pam4-1 {level error at each average and the setting that the loop holds} -body {
    set i0s {1.5e-3 3e-3 6e-3 12e-3}
    set figures [run_deck [platiq::bench::pam4_deck $design] standin_compressing.spice [compressing $i0s]]
    set values [dict get $figures level_error_pct]
    set checks {}
    set points [expected_pam4 $i0s $threshold]
    foreach {average setting} $points value $values {
        set expected [expected_level_error $average [expr {4000 / 2 ** $setting}] [lindex $i0s $setting]]
        lappend checks [near $value $expected [expr {0.01 + 0.002 * $expected}]]
    }
    list [llength $values] [expr {[llength $points] / 2}] [lsort -unique $checks]
} -result {14 14 1}

test bench-pam4-2 {a falling transfer has no edge, so an error and no figure} -body {
    set figures [run_deck [platiq::bench::pam4_deck $design] standin_compressing.spice [compressing {1.5e-3 3e-3 6e-3 12e-3} {-1 -1 -1 -1}]]
    list [llength [dict get $figures error]] [dict exists $figures level_error_pct]
} -result {1 0}

# Offset sign in both orders
test bench-mc-1 {offset is outp minus outn} -body {
    list [dict get [run_deck [platiq::bench::mc_deck $design] standin_offset.spice {outp_mv 5 outn_mv 2}] offset_mv] \
        [dict get [run_deck [platiq::bench::mc_deck $design] standin_offset.spice {outp_mv 2 outn_mv 5}] offset_mv]
} -match regexp -result {^3(\.0+)?(e\+?0+)? -3(\.0+)?(e\+?0+)?$}

test bench-mc-2 {offset at every setting, rising and falling with the taps} -body {
    lmap step {2 -2} {
        set figures [run_deck [platiq::bench::mc_deck $design] standin_tap_offset.spice [list base_mv 1 step_mv $step]]
        list [dict get $figures offset_mv] {*}[lmap tap {0 1 2 3} {dict get $figures offset_tap${tap}_mv}]
    }
} -match regexp -result {^\{1(\.0+)?(e\+?0+)? 1\S* 3\S* 5\S* 7\S*\} \{1\S* 1\S* -1\S* -3\S* -5\S*\}$}

test bench-broken {a stand-in that ngspice cannot read stops the run} -body {
    set figures [dict merge {exit 0 error {}} [run_deck [platiq::bench::ac_deck $design] no_such_standin.spice]]
    list [dict get $figures exit] [lsearch -inline -glob [dict get $figures error] {*include file*}]
} -result [list 1 "Error: Could not find include file [file join $cases no_such_standin.spice]"]

finish
