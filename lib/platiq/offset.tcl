# Monte Carlo offset against a hand calculation from the kit's mismatch

namespace eval platiq::offset {
    # Largest ratio either way between the simulated and the hand sigma
    variable bound 1.5
}

# A figure (offset_mv unless named) of every sample folder (tt_sample_N)
# under folder, by sample number
proc platiq::offset::samples {folder {name offset_mv}} {
    if {![file isdirectory $folder]} {
        error "$folder not found, run the mc bench first"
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

# One input device diode-connected through the load, as a TIA half sits in
# the dark at maximum gain, and a copy one kit sigma of length longer, fed
# the same current through a current mirror, for the length term
proc platiq::offset::device_deck {design corner} {
    set device [platiq::kit::device nmos]
    set input [dict get $design input]
    set longer [expr {[dict get $input l] + [dict get [platiq::kit::mos_mismatch $device] dl] * 1e6}]
    set size "w=[dict get $input w]u ng=[dict get $input ng] m=[dict get $input m]"
    set load [platiq::size::resistance [dict get $design load] $corner]
    set lines [list \
        "offset: input device at the dark bias (written by bin/platiq check-offset tia)" \
        {*}[platiq::kit::lib_lines [dict create process [dict get $corner process] \
            res [dict get $corner res] cap [dict get $corner cap]]] \
        ".temp [dict get $corner temp]" \
        "Vdd vdd 0 [dict get $corner vdd]" \
        "Vsense vdd top 0" \
        "Rload top gate $load" \
        "Xinput gate gate 0 0 $device $size l=[dict get $input l]u" \
        "Fmirror vdd long Vsense 1" \
        "Xlonger long long 0 0 $device $size l=${longer}u" \
        ".control" \
        "set noaskquit" \
        "set num_threads=1" \
        "op" \
        "let id = i(vsense)" \
        "let vgs = v(gate)" \
        "let vgs_longer = v(long)"]
    foreach name {gm gds} {
        lappend lines "let $name = [join [platiq::kit::probes $device xinput $name] { + }]"
    }
    lappend lines "print id vgs vgs_longer gm gds" ".endc" ".end"
    return [join $lines \n]\n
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

# Hand sigma of the differential offset in mV, at maximum gain in the dark,
# with each term as it reaches the differential output. In the dark no
# current flows in the feedback resistor, so a half's output is the gate
# voltage at which the device takes the load current, and an error e at the
# gate moves it by e gm / (gm + gds + 1/RL). Threshold and mobility follow
# Pelgrom over the gate area. The kit draws dl and dw once per instance, and
# the extracted layout has one instance per finger, so those terms fall with
# the square root of the finger count.
proc platiq::offset::hand {design bias corner} {
    set device [platiq::kit::device nmos]
    set sigma [platiq::kit::mos_mismatch $device]
    set input [dict get $design input]
    set area [expr {[dict get $input m] * [dict get $input w] * [dict get $input l]}]
    set fingers [expr {[dict get $input m] * [dict get $input ng]}]
    set finger_um [expr {double([dict get $input w]) / [dict get $input ng]}]
    foreach name {id vgs vgs_longer gm gds} {
        set value [dict get $bias $name]
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "the input device's $name is '$value', not a positive number"
        }
        set $name $value
    }
    set load [platiq::size::resistance [dict get $design load] $corner]
    set gain [expr {$gm / ($gm + $gds + 1.0 / $load)}]
    set overdrive [expr {$id / $gm}]

    set terms [dict create \
        threshold [expr {[dict get $sigma delvto] / sqrt($area)}] \
        mobility [expr {$overdrive * [dict get $sigma factuo] / sqrt($area)}] \
        length [expr {($vgs_longer - $vgs) / sqrt($fingers)}] \
        width [expr {$overdrive * [dict get $sigma dw] * 1e6 / $finger_um / sqrt($fingers)}] \
        load [expr {$overdrive * [resistor_sigma [dict get $design load]]}]]
    set total 0.0
    dict for {name value} $terms {
        set value [expr {sqrt(2) * $gain * $value * 1e3}]
        dict set terms $name $value
        set total [expr {$total + $value ** 2}]
    }
    return [dict create terms $terms sigma_mv [expr {sqrt($total)}] gain $gain]
}

# Ratio of the simulated to the hand sigma and whether it lies within bound
proc platiq::offset::judge {simulated hand} {
    variable bound
    foreach value [list $simulated $hand] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "sigma '$value' is not a positive number"
        }
    }
    set ratio [expr {double($simulated) / $hand}]
    return [list $ratio [expr {$ratio <= $bound && $ratio >= 1.0 / $bound}]]
}

# Compares the offset samples under folder with the hand sigma, and writes a
# report when one is named. Returns ok (1 when they agree), the ratio, both
# sigmas in mV and the lines of a summary.
proc platiq::offset::run {cell root folder report} {
    variable bound
    variable Bias
    if {$cell ne "tia"} {
        error "no offset calculation is known for cell '$cell', only for tia"
    }
    set values [samples $folder]
    set simulated [statistics $values]
    set spec [platiq::spec::read [file join $root signoff $cell.limits.toml]]
    set corner [platiq::size::typical [platiq::size::corners $spec]]
    set design [platiq::design::load $cell $root]

    set job [dict create name "$cell input device" deck [device_deck $design $corner]]
    set Bias {}
    platiq::spice::run_all [list $job] [file join $root build offset] 1 platiq::offset::Collected
    set calculated [hand $design $Bias $corner]
    lassign [judge [dict get $simulated sigma] [dict get $calculated sigma_mv]] ratio ok

    set summary [list [format "%s offset at maximum gain, %s: %d samples, mean %.3f mV, sigma %.3f mV, 3 sigma %.2f mV" \
        $cell [dict get $corner name] [dict get $simulated count] [dict get $simulated mean] \
        [dict get $simulated sigma] [expr {3 * [dict get $simulated sigma]}]]]
    dict for {name value} [dict get $calculated terms] {
        lappend summary [format "  hand, %-10s %.3f mV" $name $value]
    }
    lappend summary [format "hand sigma %.3f mV; simulated over hand %.3f (bound %g either way): %s" \
        [dict get $calculated sigma_mv] $ratio $bound [expr {$ok ? "ok" : "MISS"}]]
    set taps [settings $folder]
    dict for {setting statistics} [dict get $taps settings] {
        lappend summary [format "  setting %d: mean %.3f mV, 3 sigma %.2f mV" $setting \
            [dict get $statistics mean] [expr {3 * [dict get $statistics sigma]}]]
    }
    dict for {setting statistics} [dict get $taps steps] {
        lappend summary [format "  step from setting %d to %d: mean %.3f mV, 3 sigma %.2f mV" \
            [expr {$setting - 1}] $setting [dict get $statistics mean] [expr {3 * [dict get $statistics sigma]}]]
    }
    if {$report ne ""} {
        platiq::write_file [file join $root $report] \
            [report $cell $corner $folder $values $simulated $calculated $Bias $ratio $ok $taps]
    }
    return [dict create ok $ok ratio $ratio hand_mv [dict get $calculated sigma_mv] \
        simulated_mv [dict get $simulated sigma] summary $summary]
}

proc platiq::offset::Collected {job folder log} {
    variable Bias
    set Bias [platiq::tables::figures $log {id vgs vgs_longer gm gds}]
}

# A short Markdown report with the distribution in 1 mV bins
proc platiq::offset::report {cell corner folder values simulated calculated bias ratio ok taps} {
    variable bound
    set count [dict get $simulated count]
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
        [format "The simulated sigma is %.3f of the hand figure, %s the bound of %g either way." \
            $ratio [expr {$ok ? "inside" : "outside"}] $bound] "" \
        "The AGC decides at every setting, so the same samples give the offset at each setting and\
        its step from one setting to the next. The hand calculation covers maximum gain only." "" \
        "| offset | mean | 3 sigma |" "|---|---|---|"
    dict for {setting statistics} [dict get $taps settings] {
        lappend lines [format "| setting %d | %.3f mV | %.2f mV |" $setting \
            [dict get $statistics mean] [expr {3 * [dict get $statistics sigma]}]]
    }
    dict for {setting statistics} [dict get $taps steps] {
        lappend lines [format "| step from setting %d to %d | %.3f mV | %.2f mV |" [expr {$setting - 1}] $setting \
            [dict get $statistics mean] [expr {3 * [dict get $statistics sigma]}]]
    }
    return [join $lines \n]\n
}
