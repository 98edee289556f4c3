# Monte Carlo offset against a hand calculation from the kit's mismatch

namespace eval platiq::offset {
    # Largest ratio either way between the simulated and the hand sigma
    variable bound 1.5

    # Gain settings, the number of closed taps
    variable settings {0 1 2 3}
}

# A figure (offset_mv unless named) of every sample folder (tt_sample_N)
# under folder, by sample number
proc platiq::offset::samples {folder {name offset_mv}} {
    if {![file isdirectory $folder]} {
        error "$folder not found, run the mc bench first (make signoff, or make mc)"
    }
    set numbers {}
    foreach path [glob -nocomplain -types d -directory $folder *] {
        if {![regexp {_sample_([0-9]+)$} [file tail $path] -> number]} {
            error "$path is not a sample folder"
        }
        lappend numbers [scan $number %d] $path
    }
    if {[llength $numbers] == 0} {
        error "$folder holds no sample folders"
    }

    set values {}
    foreach {number path} [lsort -integer -stride 2 -index 0 $numbers] {
        lappend values [Value [file join $path run.log] $name]
    }
    return $values
}

# The one line of a figure in a run's log
proc platiq::offset::Value {log {name offset_mv}} {
    if {![file isfile $log]} {
        error "$log not found"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    # ngspice can print a figure from before the error, so the value is not
    # taken from a run that reported one.
    set errors [platiq::spice::log_errors $text]
    if {[llength $errors]} {
        error "$log: ngspice reported an error: [lindex $errors 0]"
    }
    if {[catch {platiq::tables::figures $text $name} figures]} {
        error "$log: $figures"
    }
    return [dict get $figures $name]
}

# Statistics of the offset at every setting, and of its step from each
# setting to the next, over the samples under folder, as
# {settings {0 STATISTICS ...} steps {1 STATISTICS ...}}, where step k is
# the offset at setting k less that at setting k - 1 in each sample
proc platiq::offset::settings {folder} {
    set offsets {}
    foreach setting {0 1 2 3} {
        dict set offsets $setting [samples $folder offset_tap${setting}_mv]
    }
    set result {}
    foreach setting {0 1 2 3} {
        dict set result settings $setting [statistics [dict get $offsets $setting]]
    }
    foreach setting {1 2 3} {
        set steps [lmap after [dict get $offsets $setting] before [dict get $offsets [expr {$setting - 1}]] {
            expr {$after - $before}
        }]
        dict set result steps $setting [statistics $steps]
    }
    return $result
}

# Count, mean, sample sigma, least and greatest of a list of values
proc platiq::offset::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples are too few for a sigma"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [dict create count $count mean $mean \
        sigma [expr {sqrt($squares / ($count - 1))}] \
        least [tcl::mathfunc::min {*}$values] greatest [tcl::mathfunc::max {*}$values]]
}

# The input device of a half at the dark bias of every setting, each on its
# own supply branch: the load, and for every closed tap its switched load in
# series with the load switch, a pmos on at its gate and body as in the TIA.
# A diode-connected copy one kit sigma of length longer takes the same
# current through a current mirror, for the length term.
proc platiq::offset::device_deck {design corner} {
    variable settings
    set device [platiq::kit::device nmos]
    set switch [platiq::kit::device pmos]
    set input [dict get $design input]
    set longer [expr {[dict get $input l] + [dict get [platiq::kit::mos_mismatch $device] dl] * 1e6}]
    set size "w=[dict get $input w]u ng=[dict get $input ng] m=[dict get $input m]"
    set load [platiq::size::resistance [dict get $design load] $corner]
    set lines [list \
        "offset: input device at the dark bias of every setting (written by bin/platiq check-offset tia)" \
        {*}[platiq::kit::lib_lines [dict create process [dict get $corner process] \
            res [dict get $corner res] cap [dict get $corner cap]]] \
        ".temp [dict get $corner temp]" \
        "Vdd vdd 0 [dict get $corner vdd]"]
    set vectors {}
    set probes {}
    foreach setting $settings {
        lappend lines \
            "Rload$setting vdd out$setting $load" \
            "Vsense$setting out$setting drain$setting 0" \
            "Xinput$setting drain$setting out$setting 0 0 $device $size l=[dict get $input l]u" \
            "Fmirror$setting vdd long$setting Vsense$setting 1" \
            "Xlonger$setting long$setting long$setting 0 0 $device $size l=${longer}u"
        lappend probes \
            "let id_$setting = i(vsense$setting)" \
            "let vgs_$setting = v(out$setting)" \
            "let vgs_longer_$setting = v(long$setting)"
        foreach name {gm gds} {
            lappend probes "let ${name}_$setting = [join [platiq::kit::probes $device xinput$setting $name] { + }]"
        }
        lappend vectors id_$setting vgs_$setting vgs_longer_$setting gm_$setting gds_$setting
        for {set tap 1} {$tap <= $setting} {incr tap} {
            set parts [dict get $design taps $tap]
            set loadswitch [dict get $parts loadswitch]
            set node $setting\_$tap
            lappend lines \
                "Rtap$node out$setting load$node [platiq::size::resistance [dict get $parts load] $corner]" \
                "Vswitch$node switch$node load$node 0" \
                "Xswitch$node switch$node 0 vdd vdd $switch w=[dict get $loadswitch w]u l=[dict get $loadswitch l]u\
                    ng=[dict get $loadswitch ng] m=[dict get $loadswitch m]"
            lappend probes "let switch_$node = (v(vdd) - v(switch$node)) / i(vswitch$node)"
            lappend vectors switch_$node
        }
    }
    lappend lines ".control" "set noaskquit" "set num_threads=1" "op" {*}$probes \
        "print [join $vectors]" ".endc" ".end"
    return [join $lines \n]\n
}

# Bias of every setting and the chord resistance of each closed load switch
# from the log of the device deck, as
# {bias {SETTING {id vgs vgs_longer gm gds} ...} switches {SETTING {TAP OHM ...} ...}}
proc platiq::offset::deck_figures {log} {
    variable settings
    set result {}
    foreach setting $settings {
        set names [lmap name {id vgs vgs_longer gm gds} {string cat $name _ $setting}]
        set figures [platiq::tables::figures $log $names]
        foreach name {id vgs vgs_longer gm gds} {
            dict set result bias $setting $name [dict get $figures ${name}_$setting]
        }
        dict set result switches $setting {}
        for {set tap 1} {$tap <= $setting} {incr tap} {
            dict set result switches $setting $tap \
                [dict get [platiq::tables::figures $log switch_$setting\_$tap] switch_$setting\_$tap]
        }
    }
    return $result
}

# Relative sigma of a resistor part {ohm w ?kind?}. r3_cmc varies the sheet
# over the square root of the area and the width and length by their own
# sigmas, and the heads do not vary. It takes the area and the square roots
# from the width that the subcircuit hands it, not from the body's width.
proc platiq::offset::resistor_sigma {part} {
    set kind [platiq::kit::resistor_kind $part]
    set sigma [platiq::kit::resistor_mismatch $kind]
    set ohm [dict get $part ohm]
    set drawn [dict get $part w]
    set length [platiq::kit::resistor_length $kind $ohm $drawn]
    set instance [platiq::kit::resistor_instance_width $kind $drawn]
    set width [platiq::kit::resistor_width $kind $drawn]
    set total [platiq::kit::resistor_ohm $kind $ohm $drawn typ 27]
    set body [expr {$total - [platiq::kit::head_resistance $kind $drawn]}]
    set sheet [expr {[dict get $sigma rsh_percent] / 100.0 / sqrt($instance * $length)}]
    set across [expr {[dict get $sigma w_um] / (sqrt($length) * $width)}]
    set along [expr {[dict get $sigma l_um] / (sqrt($instance) * $length)}]
    return [expr {$body / $total * sqrt($sheet ** 2 + $across ** 2 + $along ** 2)}]
}

# Hand sigma of the differential offset in mV at a gain setting, in the
# dark. No current flows in the feedback paths, so a half's output is the
# gate voltage at which the input device takes the current of its load
# network, of conductance G (the load, and for every closed tap its switched
# load in series with the load switch's resistance in Ohm from switches, a
# dict of tap to Ohm). An error e at the gate moves the output by
# e gm / (gm + gds + G), and each term is that times the square root of two
# for the two halves. bias holds the input device's id, gm, gds and slope,
# the rise of VGS with length at constant current and VDS in V per m.
#
# Threshold and mobility follow Pelgrom over the gate area. The kit draws dl
# and dw once per instance, and the extracted layout has one instance per
# finger, so those terms fall with the square root of the finger count. The
# feedback resistors and tap switches carry no current, so their mismatch
# does not enter.
#
# The load switch's own mismatch is left out. The committed design's 4 um
# switch is 1,242 Ohm in ngspice, and with the kit's sigmas it varies by
# about 0.9%, mostly from dl over its 0.4 um. It is a sixth of its path, so
# it widens the load term at setting 3 by only 0.5%.
proc platiq::offset::sigma {design setting bias switches corner} {
    variable settings
    if {$setting ni $settings} {
        error "setting '$setting' is not one of [join $settings {, }]"
    }
    foreach name {id gm gds slope} {
        if {![dict exists $bias $name]} {
            error "the input device's bias gives no $name"
        }
        set value [dict get $bias $name]
        if {![platiq::finite $value] || $value <= 0} {
            error "the input device's $name is '$value', not a positive number"
        }
        set $name $value
    }

    # Load network
    set parts [list [list [dict get $design load] 0.0]]
    for {set tap 1} {$tap <= $setting} {incr tap} {
        if {![dict exists $switches $tap]} {
            error "setting $setting closes tap $tap, but its load switch has no resistance"
        }
        set switch [dict get $switches $tap]
        if {![platiq::finite $switch] || $switch <= 0} {
            error "the load switch of tap $tap is '$switch' Ohm, not a positive number"
        }
        lappend parts [list [dict get $design taps $tap load] $switch]
    }
    set conductance 0.0
    set spread 0.0
    foreach pair $parts {
        lassign $pair part switch
        set ohm [platiq::size::resistance $part $corner]
        set path [expr {1.0 / ($ohm + $switch)}]
        set conductance [expr {$conductance + $path}]
        set spread [expr {$spread + ($path * [resistor_sigma $part] * $ohm / ($ohm + $switch)) ** 2}]
    }
    set spread [expr {sqrt($spread)}]

    # Terms at the gate
    set mismatch [platiq::kit::mos_mismatch [platiq::kit::device nmos]]
    set input [dict get $design input]
    set area [expr {[dict get $input m] * [dict get $input w] * [dict get $input l]}]
    set fingers [expr {[dict get $input m] * [dict get $input ng]}]
    set finger_um [expr {double([dict get $input w]) / [dict get $input ng]}]
    set overdrive [expr {$id / $gm}]
    set terms [dict create \
        threshold [expr {[dict get $mismatch delvto] / sqrt($area)}] \
        mobility [expr {$overdrive * [dict get $mismatch factuo] / sqrt($area)}] \
        length [expr {$slope * [dict get $mismatch dl] / sqrt($fingers)}] \
        width [expr {$overdrive * [dict get $mismatch dw] * 1e6 / $finger_um / sqrt($fingers)}] \
        load [expr {$overdrive * $spread / $conductance}]]

    # At the differential output
    set gain [expr {$gm / ($gm + $gds + $conductance)}]
    set total 0.0
    dict for {name value} $terms {
        set value [expr {sqrt(2) * $gain * $value * 1e3}]
        dict set terms $name $value
        set total [expr {$total + $value ** 2}]
    }
    return [dict create terms $terms sigma_mv [expr {sqrt($total)}] gain $gain conductance $conductance]
}

# Hand sigma at a setting from the ngspice figures of the device deck: id,
# vgs, vgs_longer, gm and gds of the input device, and the load switches'
# resistances. The longer copy is diode-connected, so its drain rises with
# its gate, and (gm + gds) / gm takes its step back to constant VDS. At the
# committed design's bias the copy gives 1.066 mV per nm and a run at
# constant VDS 1.095 mV per nm, against 1.096 after the factor.
proc platiq::offset::hand {design bias corner {setting 0} {switches {}}} {
    foreach name {id vgs vgs_longer gm gds} {
        set value [dict get $bias $name]
        if {![platiq::finite $value] || $value <= 0} {
            error "the input device's $name is '$value', not a positive number"
        }
        set $name $value
    }
    set dl [dict get [platiq::kit::mos_mismatch [platiq::kit::device nmos]] dl]
    set slope [expr {($vgs_longer - $vgs) / $dl * ($gm + $gds) / $gm}]
    return [sigma $design $setting [dict create id $id gm $gm gds $gds slope $slope] $switches $corner]
}

# Rise of VGS with length in V per m at constant current and VDS, from the
# nmos table of a condition (tt, ss or ff), for the sizer. The table is
# selected here and stays loaded on return. The current at length and vgs
# is found again at the next two listed lengths, and the quadratic through
# the three VGS is differentiated at length. The last two lengths lack two
# longer ones and take the two shorter ones before them instead (1.5 and
# 2 um for 3 um, 2 and 3 um for 5 um). The slope does not depend on width,
# since the table scales every current alike.
#
# VGS bends hard near the minimum length, so the table's steps understate
# the slope there. At 0.45 um and the committed design's dark bias (VGS and
# VDS 0.998 V) the quadratic gives 0.835 mV per nm and the plain difference
# to 0.6 um 0.719, while ngspice gives 1.095 at constant VDS over 3 nm.
proc platiq::offset::length_slope {condition length vgs vds vsb} {
    set device [platiq::kit::device nmos]
    platiq::tables::select $device $condition
    set lengths [platiq::tables::lengths $device]
    set index -1
    if {[string is double -strict $length]} {
        for {set listed 0} {$listed < [llength $lengths]} {incr listed} {
            if {abs([lindex $lengths $listed] - $length) < 1e-9} {
                set index $listed
                break
            }
        }
    }
    if {$index < 0} {
        error "length '$length' um is not a length of the gm/ID tables ([join $lengths {, }] um)"
    }
    if {$index + 2 < [llength $lengths]} {
        set others [lrange $lengths $index+1 $index+2]
    } else {
        set others [lrange $lengths $index-2 $index-1]
    }

    set point [platiq::tables::lookup $length $vgs $vds $vsb]
    set current [dict get $point id]
    if {!($current > 0)} {
        error "the table gives no current at L $length um, VGS $vgs V"
    }
    set points [list $length $vgs]
    foreach other $others {
        lappend points $other [SameCurrent $other $current $vgs $vds $vsb]
    }

    # Derivative at x0 of the quadratic through three points
    lassign $points x0 y0 x1 y1 x2 y2
    set slope [expr {$y0 * (2 * $x0 - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))
        + $y1 * ($x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))
        + $y2 * ($x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
    return [expr {$slope * 1e6}]
}

# VGS at which the loaded table gives current at a listed length. The
# Newton step takes the table's gm, which is close to the slope of the
# current that the lookup interpolates, and settles in a few steps.
proc platiq::offset::SameCurrent {length current vgs vds vsb} {
    for {set step 0} {$step < 50} {incr step} {
        set point [platiq::tables::lookup $length $vgs $vds $vsb]
        set gm [dict get $point gm]
        if {!($gm > 0)} {
            error "the table gives no gm at L $length um, VGS $vgs V"
        }
        set change [expr {([dict get $point id] - $current) / $gm}]
        set vgs [expr {$vgs - $change}]
        if {abs($change) < 1e-7} {
            return $vgs
        }
    }
    error "VGS for [format %.4g $current] A at L $length um did not settle in 50 steps"
}

# Ratio of the simulated to the hand sigma and whether it lies within bound
proc platiq::offset::judge {simulated hand} {
    variable bound
    foreach value [list $simulated $hand] {
        if {![platiq::finite $value] || $value <= 0} {
            error "sigma '$value' is not a positive number"
        }
    }
    set ratio [expr {double($simulated) / $hand}]
    return [list $ratio [expr {$ratio <= $bound && $ratio >= 1.0 / $bound}]]
}

# Compares the offset samples under folder with the hand sigma at every
# setting, and 3 sigma with the sizer's prediction, and writes a report when
# one is named and every comparison agrees. Returns ok (1 when all agree),
# the settings that miss each comparison, the ratio and both sigmas in mV at
# maximum gain, the figures of every setting and the lines of a summary.
proc platiq::offset::run {cell root folder report} {
    variable bound
    variable settings
    variable Figures
    if {$cell ne "tia"} {
        error "no offset calculation is known for cell '$cell', only for tia"
    }
    set values [samples $folder]
    set spec [platiq::spec::read [file join $root signoff $cell.limits.toml]]
    set wanted [sample_count $spec signoff/$cell.limits.toml]
    if {[llength $values] < $wanted} {
        error "$folder holds [llength $values] samples, but signoff/$cell.limits.toml asks for $wanted"
    }
    set simulated [statistics $values]
    set taps [settings $folder]
    set corner [platiq::size::typical [platiq::size::corners $spec]]
    set design [platiq::design::load $cell $root]
    set predicted [predicted $cell $design [dict get $corner name]]

    set job [dict create name "$cell input device" deck [device_deck $design $corner]]
    set Figures {}
    platiq::spice::run_all [list $job] [file join $root build offset] 1 platiq::offset::Collected

    # Every setting against the hand and the sizer
    set rows {}
    set misses {hand {} sizer {}}
    foreach setting $settings {
        set calculated [hand $design [dict get $Figures bias $setting] $corner $setting \
            [dict get $Figures switches $setting]]
        set sampled [dict get $taps settings $setting sigma]
        lassign [judge $sampled [dict get $calculated sigma_mv]] hand_ratio hand_ok
        set sizer [lindex $predicted $setting]
        lassign [judge [expr {3 * $sampled}] $sizer] sizer_ratio sizer_ok
        dict set rows $setting [dict create simulated [dict get $taps settings $setting] \
            hand $calculated hand_ratio $hand_ratio hand_ok $hand_ok \
            sizer_mv $sizer sizer_ratio $sizer_ratio sizer_ok $sizer_ok \
            bias [dict get $Figures bias $setting] switches [dict get $Figures switches $setting]]
        foreach {check ok} [list hand $hand_ok sizer $sizer_ok] {
            if {!$ok} {
                dict lappend misses $check $setting
            }
        }
    }
    set calculated [dict get $rows 0 hand]
    lassign [judge [dict get $simulated sigma] [dict get $calculated sigma_mv]] ratio

    set summary [list [format "%s offset at maximum gain, %s: %d samples, mean %.3f mV, sigma %.3f mV, 3 sigma %.2f mV" \
        $cell [dict get $corner name] [dict get $simulated count] [dict get $simulated mean] \
        [dict get $simulated sigma] [expr {3 * [dict get $simulated sigma]}]]]
    dict for {name value} [dict get $calculated terms] {
        lappend summary [format "  hand, %-10s %.3f mV" $name $value]
    }
    lappend summary [format "hand sigma %.3f mV; simulated over hand %.3f (bound %g either way): %s" \
        [dict get $calculated sigma_mv] $ratio $bound [expr {[dict get $rows 0 hand_ok] ? "ok" : "MISS"}]]
    dict for {setting row} $rows {
        lappend summary [format "  setting %d: mean %.3f mV, sigma %.3f mV, hand %.3f mV (%.3f %s),\
            3 sigma %.2f mV, sizer %.2f mV (%.3f %s)" $setting \
            [dict get $row simulated mean] [dict get $row simulated sigma] \
            [dict get $row hand sigma_mv] [dict get $row hand_ratio] [expr {[dict get $row hand_ok] ? "ok" : "MISS"}] \
            [expr {3 * [dict get $row simulated sigma]}] [dict get $row sizer_mv] \
            [dict get $row sizer_ratio] [expr {[dict get $row sizer_ok] ? "ok" : "MISS"}]]
    }
    dict for {setting statistics} [dict get $taps steps] {
        lappend summary [format "  step from setting %d to %d: mean %.3f mV, 3 sigma %.2f mV" \
            [expr {$setting - 1}] $setting [dict get $statistics mean] [expr {3 * [dict get $statistics sigma]}]]
    }

    # A run that misses writes no report, so a report on file always agrees
    set ok [expr {[llength [dict get $misses hand]] == 0 && [llength [dict get $misses sizer]] == 0}]
    if {$ok && $report ne ""} {
        platiq::write_file [file join $root $report] \
            [report $cell $corner $folder $values $simulated $ratio $rows $taps]
    }
    return [dict create ok $ok misses $misses ratio $ratio hand_mv [dict get $calculated sigma_mv] \
        simulated_mv [dict get $simulated sigma] settings $rows summary $summary]
}

# Sample count of the offset row. A run that stopped early leaves fewer
# samples and must fail. More are accepted, because make mc runs 300.
proc platiq::offset::sample_count {spec path} {
    set row [platiq::spec::row $spec mc.offset_mv]
    if {![dict exists $row samples]} {
        error "$path: row [dict get $row name] gives no samples"
    }
    set count [dict get $row samples]
    if {![string is integer -strict $count] || $count < 2} {
        error "$path: row [dict get $row name] has samples '$count', not a whole number of two or more"
    }
    return $count
}

proc platiq::offset::Collected {job folder log} {
    variable Figures
    set Figures [deck_figures $log]
}

# The sizer's hand 3 sigma in mV at every setting, from the sizing
proc platiq::offset::predicted {cell design corner} {
    variable settings
    set path designs/$cell/sizing.tcl
    if {![dict exists $design predicted $corner offset_setting_mv]} {
        error "$path gives no predicted $corner offset_setting_mv, run bin/platiq size $cell"
    }
    set values [dict get $design predicted $corner offset_setting_mv]
    if {[catch {llength $values} count] || $count != [llength $settings]} {
        error "$path: predicted $corner offset_setting_mv is '$values', not [llength $settings] values"
    }
    foreach value $values {
        if {![platiq::finite $value] || $value <= 0} {
            error "$path: predicted $corner offset_setting_mv holds '$value', not a positive number"
        }
    }
    return $values
}

# The error of a run that misses, naming the settings of each comparison
proc platiq::offset::failure {misses} {
    variable bound
    set parts {}
    foreach {check what} {hand "the hand calculation" sizer "the sizer's prediction"} {
        set missed [dict get $misses $check]
        if {[llength $missed]} {
            lappend parts "$what at setting[expr {[llength $missed] > 1 ? "s" : ""}] [join $missed {, }]"
        }
    }
    return "the simulated offset differs from [join $parts { and from }] by more than a factor of $bound"
}

# A short Markdown report with the distribution in 1 mV bins
proc platiq::offset::report {cell corner folder values simulated ratio rows taps} {
    variable bound
    set count [dict get $simulated count]
    set calculated [dict get $rows 0 hand]
    set bias [dict get $rows 0 bias]
    set lines [list \
        "<!-- Written by bin/platiq check-offset $cell $folder (make mc); do not edit -->" \
        "# Offset of the $cell over $count mismatch samples" "" \
        "The differential output offset at maximum gain in the dark, at [dict get $corner name],\
        from the mc bench on the extracted layout. signoff numbers the samples 1 to $count and\
        gives each its number as the ngspice seed." "" \
        "| samples | mean | sigma | 3 sigma | least | greatest |" \
        "|---|---|---|---|---|---|" \
        [format "| %d | %.3f mV | %.3f mV | %.2f mV | %.2f mV | %.2f mV |" $count \
            [dict get $simulated mean] [dict get $simulated sigma] [expr {3 * [dict get $simulated sigma]}] \
            [dict get $simulated least] [dict get $simulated greatest]] "" \
        "| offset | samples |" "|---|---|"]
    set low [expr {int(floor([dict get $simulated least]))}]
    set high [expr {int(floor([dict get $simulated greatest]))}]
    for {set bin $low} {$bin <= $high} {incr bin} {
        set inside 0
        foreach value $values {
            if {$value >= $bin && $value < $bin + 1} {
                incr inside
            }
        }
        lappend lines [format "| %d to %d mV | %d |" $bin [expr {$bin + 1}] $inside]
    }
    lappend lines "" \
        [format "The hand calculation takes the kit's mismatch parameters and the input device's bias\
        from an ngspice operating point (I_D %.3f mA, gm %.3f mS, gate gain %.3f). Each term is its\
        sigma at the differential output." [expr {[dict get $bias id] * 1e3}] \
            [expr {[dict get $bias gm] * 1e3}] [dict get $calculated gain]] "" \
        "| term | sigma |" "|---|---|"
    dict for {name value} [dict get $calculated terms] {
        lappend lines [format "| %s | %.3f mV |" $name $value]
    }
    lappend lines [format "| total | %.3f mV |" [dict get $calculated sigma_mv]] "" \
        [format "The simulated sigma is %.3f of the hand figure, inside the bound of %g either way." \
            $ratio $bound] "" \
        "The AGC decides at every setting, so the same samples give the offset at each setting and\
        its step from one setting to the next. The hand calculation is repeated at each setting with\
        the input device solved at that setting's load network, and the sizer's 3 sigma comes from\
        its own gm/ID tables. Each must lie within a factor of $bound of the samples." "" \
        "| setting | I_D | mean | sigma | hand sigma | simulated over hand | 3 sigma | sizer 3 sigma | simulated over sizer |" \
        "|---|---|---|---|---|---|---|---|---|"
    dict for {setting row} $rows {
        lappend lines [format "| %d | %.3f mA | %.3f mV | %.3f mV | %.3f mV | %.3f | %.2f mV | %.2f mV | %.3f |" \
            $setting [expr {[dict get $row bias id] * 1e3}] [dict get $row simulated mean] \
            [dict get $row simulated sigma] [dict get $row hand sigma_mv] [dict get $row hand_ratio] \
            [expr {3 * [dict get $row simulated sigma]}] [dict get $row sizer_mv] [dict get $row sizer_ratio]]
    }
    lappend lines "" "The hand terms at each setting, in mV at the differential output:" "" \
        "| setting | [join [dict keys [dict get $calculated terms]] { | }] | total |" \
        "|---|[string repeat ---| [expr {[dict size [dict get $calculated terms]] + 1}]]"
    dict for {setting row} $rows {
        set cells [lmap value [dict values [dict get $row hand terms]] {format %.3f $value}]
        lappend lines "| $setting | [join $cells { | }] | [format %.3f [dict get $row hand sigma_mv]] |"
    }
    lappend lines "" "| step | mean | 3 sigma |" "|---|---|---|"
    dict for {setting statistics} [dict get $taps steps] {
        lappend lines [format "| setting %d to %d | %.3f mV | %.2f mV |" [expr {$setting - 1}] $setting \
            [dict get $statistics mean] [expr {3 * [dict get $statistics sigma]}]]
    }
    return [join $lines \n]\n
}
