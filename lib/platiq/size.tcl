# TIA sizer: the book's shunt-feedback equations over the gm/ID tables

# Each half is modelled as the book's single-pole amplifier (equation 6.5)
# with its feedback resistor (equation 6.10). The amplifier's gain is
# gm (RL || ro || Rfb), its pole is set by that resistance and the output
# capacitance, and C_T is the photodiode plus the gate and Miller capacitance.
# Every value comes from a table lookup at the half's own operating point.
namespace eval platiq::size {
    variable boltzmann 1.380649e-23
    variable nmos sg13_hv_nmos
    variable pmos sg13_hv_pmos
    variable noise_band 120e6
    variable settings {0 1 2 3}

    # Figures of the limits file that the sizer predicts, and how the worst
    # over corners and states is taken
    variable figures {
        ac.zt_dbohm              {key zt_dbohm worst min}
        ac.bw_mhz                {key bw_mhz worst min}
        ac.peaking_db            {key peaking_db worst max}
        noise.in_rms_na          {key noise_na worst max}
        op.idd_ma                {key idd_ma worst max}
        tia.area_um2             {key area_um2 worst max}
        ac.bw_worst_tap_mhz      {key bw_worst_tap_mhz worst min}
        ac.peaking_worst_tap_db  {key peaking_worst_tap_db worst max}
        ac.gain_range_db         {key gain_range_db worst min}
        range.max_input_ua       {key reach_ua worst min costly 1}
        pam4.level_error_pct     {key pam4_pct worst max costly 1}
        mc.offset_mv             {key offset_mv worst max costly 1}
    }

    # Resistor roles of the design file: the main feedback, the main load,
    # the taps' feedback paths and the switched loads
    variable roles {feedback load tap switched_load}
}

# Design choices under designs/<cell>/design.tcl

proc platiq::size::choices {cell root} {
    set path [file join designs $cell design.tcl]
    set choices [platiq::design::evaluate $path [file join $root $path]]
    CheckChoices $choices $cell $path
    return $choices
}

proc platiq::size::CheckChoices {choices cell path} {
    set name [platiq::design::Value $choices cell $path]
    if {$name ne $cell} {
        error "$path: cell is '$name', expected '$cell'"
    }
    platiq::design::Dictionary $choices margins $path
    dict for {row margin} [dict get $choices margins] {
        if {[llength $margin] != 2 || ![platiq::finite [lindex $margin 0]]
                || [lindex $margin 0] < 0 || [lindex $margin 1] ni {dB %}} {
            error "$path: margin of $row is '$margin', not a number and dB or %"
        }
    }
    foreach key {lengths gm_id finger_um} {
        set values [platiq::design::Value $choices [list search $key] $path]
        if {[llength $values] == 0} {
            error "$path: 'search $key' lists nothing"
        }
        foreach value $values {
            if {![platiq::design::Positive $value]} {
                error "$path: 'search $key' holds '$value', [platiq::design::refusal $value]"
            }
        }
    }
    platiq::design::Count $choices {search evaluations} $path
    platiq::design::Number $choices {search settle_percent} $path
    set extra [platiq::design::Value $choices {search extra_units} $path]
    if {![string is integer -strict $extra] || $extra < 0} {
        error "$path: 'search extra_units' is '$extra', not a whole number"
    }
    foreach key {load_share load_switch_um window_high_v} {
        set values [platiq::design::Value $choices [list search $key] $path]
        if {[llength $values] == 0} {
            error "$path: 'search $key' lists nothing"
        }
        foreach value $values {
            if {![platiq::design::Positive $value] || ($key eq "load_share" && $value >= 1)} {
                set reason [platiq::design::refusal $value]
                if {$key eq "load_share" && $reason eq "not a positive number"} {
                    append reason " below 1"
                }
                error "$path: 'search $key' holds '$value', $reason"
            }
        }
    }
    set profiles [platiq::design::Value $choices {search step_weights} $path]
    if {[llength $profiles] == 0} {
        error "$path: 'search step_weights' lists nothing"
    }
    foreach profile $profiles {
        set numbers 0
        foreach weight $profile {
            incr numbers [platiq::design::Positive $weight]
        }
        if {[llength $profile] != 3 || $numbers != 3} {
            error "$path: 'search step_weights' holds '$profile', not three positive numbers"
        }
    }
    variable roles
    foreach role $roles {
        platiq::design::Dictionary $choices [list resistors $role] $path
        set kinds [platiq::design::Value $choices [list resistors $role kinds] $path]
        set widths [platiq::design::Value $choices [list resistors $role w] $path]
        if {[llength $kinds] == 0 || [llength $widths] == 0} {
            error "$path: 'resistors $role' lists no kind or no width"
        }
        foreach kind $kinds {
            if {$kind ni $platiq::design::resistors} {
                error "$path: 'resistors $role kinds' holds '$kind', not [join $platiq::design::resistors { or }]"
            }
        }
        foreach width $widths {
            if {![platiq::design::Positive $width]} {
                error "$path: 'resistors $role w' holds '$width', [platiq::design::refusal $width]"
            }
        }
    }
    platiq::design::Count $choices {input ng} $path
    foreach key {l finger_um share} {
        platiq::design::Number $choices [list taps nswitch $key] $path
    }
    foreach key {l ratio} {
        platiq::design::Number $choices [list taps pswitch $key] $path
    }
    foreach key {l finger_um} {
        platiq::design::Number $choices [list taps loadswitch $key] $path
    }
    platiq::design::Transistor $choices {inverter nmos} $path
    platiq::design::Transistor $choices {inverter pmos} $path
    platiq::design::Number $choices {photodiode diameter_um} $path
    platiq::design::Number $choices {photodiode cap_ff_per_um2} $path
    platiq::design::Number $choices output_load_ff $path
    platiq::design::Number $choices detector_offset_v $path
}

# Corners and bounds

# The specification's corners, each with the table condition of its MOS
# process and temperature
proc platiq::size::corners {spec} {
    set result {}
    dict for {name corner} [dict get $spec corners] {
        set found {}
        dict for {condition facts} $platiq::tables::conditions {
            if {[dict get $facts process] eq [dict get $corner process]
                    && [dict get $facts temp] == [dict get $corner temp]} {
                set found $condition
            }
        }
        if {$found eq ""} {
            error "corner $name ([dict get $corner process], [dict get $corner temp] C) has no gm/ID table condition"
        }
        dict set corner condition $found
        dict set result $name $corner
    }
    return $result
}

# Rows that the sizer predicts, each with its bound tightened by the design's margin
proc platiq::size::targets {spec choices} {
    variable figures
    set margins [dict get $choices margins]
    set targets {}
    dict for {name row} [dict get $spec rows] {
        set figure [dict get $row figure]
        if {![dict exists $figures $figure]} {
            continue
        }
        if {![dict exists $margins $name]} {
            error "designs/tia/design.tcl gives no margin for row $name"
        }
        lassign [dict get $margins $name] amount unit
        if {[dict exists $row min]} {
            set limit [dict get $row min]
            set bound [expr {$unit eq "%" ? $limit * (1 + $amount / 100.0) : $limit + $amount}]
            set sense min
        } else {
            set limit [dict get $row max]
            set bound [expr {$unit eq "%" ? $limit * (1 - $amount / 100.0) : $limit - $amount}]
            set sense max
        }
        set costly [expr {[dict exists $figures $figure costly] && [dict get $figures $figure costly]}]
        dict set targets $name [dict create figure $figure key [dict get $figures $figure key] \
            sense $sense limit $limit bound $bound unit [dict get $row unit] \
            stretch [dict get $row stretch] costly $costly]
    }
    foreach figure {ac.zt_dbohm ac.bw_mhz ac.peaking_db ac.gain_range_db} {
        platiq::spec::row $spec $figure
    }
    return $targets
}

proc platiq::size::Target {targets figure} {
    dict for {name target} $targets {
        if {[dict get $target figure] eq $figure} {
            return $target
        }
    }
    error "no target for $figure"
}

# The exact second-order response

# Zt(s) = Zt(0) / (1 + a1 s + a2 s^2) for the single-pole amplifier of
# equation 6.5 in equation 6.10, with a1 = (tau + Rfb C_T)/(A0 + 1) and
# a2 = tau Rfb C_T/(A0 + 1). Returns the -3 dB bandwidth in Hz and the
# peaking above Zt(0) in dB.
proc platiq::size::response {a0 tau rfb ct} {
    set a1 [expr {($tau + $rfb * $ct) / ($a0 + 1.0)}]
    set a2 [expr {$tau * $rfb * $ct / ($a0 + 1.0)}]
    set pi [expr {acos(-1)}]
    if {$a2 <= 0} {
        return [list [expr {1.0 / (2 * $pi * $a1)}] 0.0]
    }

    # |1 + a1 jw - a2 w^2|^2 = a2^2 x^2 + (a1^2 - 2 a2) x + 1 with x = w^2
    set b [expr {$a1 ** 2 - 2 * $a2}]
    set c [expr {$a2 ** 2}]
    set x [expr {(-$b + sqrt($b ** 2 + 4 * $c)) / (2 * $c)}]
    set bandwidth [expr {sqrt($x) / (2 * $pi)}]
    set peaking 0.0
    if {$b < 0} {
        set least [expr {1 - $b ** 2 / (4 * $c)}]
        set peaking [expr {max(0.0, -10 * log10($least))}]
    }
    return [list $bandwidth $peaking]
}

# Damping of the exact response, for the design document
proc platiq::size::damping {a0 tau rfb ct} {
    return [expr {($tau + $rfb * $ct) / (2 * sqrt(($a0 + 1.0) * $tau * $rfb * $ct))}]
}

# Resistors at a corner

proc platiq::size::resistance {part corner} {
    set kind [platiq::kit::resistor_kind $part]
    return [platiq::kit::resistor_ohm $kind [dict get $part ohm] [dict get $part w] \
        [dict get $corner res] [dict get $corner temp]]
}

# Operating point and small-signal figures of one half

# The table that is loaded is kept, so loops over candidates inside one
# condition load it once.
proc platiq::size::Use {device condition} {
    platiq::tables::select $device $condition
}

# Feedback and load of a half at a gain setting, at a corner. The closed
# switches count with their resistance for the DC solution (dc, the chord
# V/I at their operating point) or for small signals (ac, 1/gds there).
proc platiq::size::Network {sizing switches corner setting {use dc}} {
    set feedback [expr {1.0 / [resistance [dict get $sizing feedback] $corner]}]
    set load [expr {1.0 / [resistance [dict get $sizing load] $corner]}]
    set suffix [expr {$use eq "ac" ? "_ac" : ""}]
    for {set tap 1} {$tap <= $setting} {incr tap} {
        set parts [dict get $sizing taps $tap]
        set path [expr {[resistance [dict get $parts feedback] $corner] + [dict get $switches tap$suffix $tap]}]
        set feedback [expr {$feedback + 1.0 / $path}]
        set path [expr {[resistance [dict get $parts load] $corner] + [dict get $switches load$suffix $tap]}]
        set load [expr {$load + 1.0 / $path}]
    }
    return [list [expr {1.0 / $feedback}] $load]
}

# Solves the input voltage at which the input device carries the load
# current less the photocurrent, by regula falsi on a bracket.
proc platiq::size::Bias {length width rf load vdd photocurrent} {
    set drop [expr {$photocurrent * $rf}]
    set low 0.05
    set high [expr {min($vdd, 3.3) - $drop - 0.01}]
    if {$high <= $low} {
        error "the photocurrent drops $drop V over the feedback, no bias is left"
    }
    set f_low [Balance $length $width $low $drop $load $vdd $photocurrent]
    set f_high [Balance $length $width $high $drop $load $vdd $photocurrent]
    if {$f_low > 0 || $f_high < 0} {
        error "no bias point between $low and $high V"
    }
    set side 0
    for {set step 0} {$step < 60} {incr step} {
        set vin [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        set f [Balance $length $width $vin $drop $load $vdd $photocurrent]
        if {abs($f) < 1e-12 || $high - $low < 1e-7} {
            return [list $vin [expr {$vin + $drop}]]
        }
        # Illinois step: halve the stale end so the bracket keeps shrinking
        if {$f > 0} {
            set high $vin
            set f_high $f
            if {$side == 1} {
                set f_low [expr {$f_low / 2}]
            }
            set side 1
        } else {
            set low $vin
            set f_low $f
            if {$side == -1} {
                set f_high [expr {$f_high / 2}]
            }
            set side -1
        }
    }
    error "bias did not settle in 60 steps"
}

proc platiq::size::Balance {length width vin drop load vdd photocurrent} {
    set vout [expr {$vin + $drop}]
    set point [platiq::tables::lookup $length $vin $vout 0 $width]
    return [expr {[dict get $point id] + $photocurrent - ($vdd - $vout) * $load}]
}

# One half at one corner, gain setting and photocurrent. The nmos table of
# the corner's condition must be loaded.
proc platiq::size::Half {sizing switches corner setting photocurrent {vdd {}}} {
    variable boltzmann
    variable noise_band
    if {$vdd eq ""} {
        set vdd [dict get $corner vdd]
    }
    set input [dict get $sizing input]
    set length [dict get $input l]
    set width [expr {[dict get $input w] * [dict get $input m]}]
    lassign [Network $sizing $switches $corner $setting] rf_dc load_dc
    lassign [Bias $length $width $rf_dc $load_dc $vdd $photocurrent] vin vout
    set point [platiq::tables::lookup $length $vin $vout 0 $width]
    lassign [Network $sizing $switches $corner $setting ac] rf load

    set gm [dict get $point gm]
    set rout [expr {1.0 / ($load + [dict get $point gds] + 1.0 / $rf)}]
    set a0 [expr {$gm * $rout}]
    set cpd [platiq::design::photodiode_cap $sizing]
    set cout [expr {[dict get $sizing output_load_ff] * 1e-15 + [dict get $point cdd] + [dict get $switches cout]}]
    set tau [expr {$rout * $cout}]
    set ct [expr {$cpd + [dict get $point cgg] + [dict get $point cgd] * $a0}]
    set zt [expr {$rf * $a0 / ($a0 + 1)}]
    lassign [response $a0 $tau $rf $ct] bandwidth peaking

    # Equation 6.26: the feedback resistor, and the drain noise of the device
    # and the load referred to the gate, seen through 1/Rf and the input
    # capacitance. Flicker noise is taken as 1/f from 1 Hz.
    set kt4 [expr {4 * $boltzmann * ([dict get $corner temp] + 273.15)}]
    set thermal [expr {([dict get $point sid] + $kt4 * $load) / $gm ** 2}]
    set flicker [expr {[dict get $point sfl] / $gm ** 2}]
    set cin [expr {$cpd + [dict get $point cgg]}]
    set band $noise_band
    set omega2 [expr {(2 * acos(-1) * $cin) ** 2}]
    set power [expr {$kt4 / $rf * ($band - 1)
        + $thermal * (($band - 1) / $rf ** 2 + $omega2 * ($band ** 3 - 1) / 3)
        + $flicker * (log($band) / $rf ** 2 + $omega2 * ($band ** 2 - 1) / 2)}]

    return [dict create vdd $vdd vin $vin vout $vout id [dict get $point id] gm $gm gds [dict get $point gds] a0 $a0 \
        rf $rf tau $tau ct $ct zt_ohm $zt bandwidth $bandwidth peaking $peaking \
        noise_power $power idd [expr {($vdd - $vout) * $load_dc}]]
}

# Switches

proc platiq::size::Width {size} {
    return [expr {[dict get $size w] * [dict get $size m]}]
}

# Evaluation over corners, settings and photocurrents

# Predictions for each sizing: per corner, every setting dark and at its
# window top, the supply current at 3.3 V, and the noise at maximum gain.
# The sizings go through one condition at a time, so each table is loaded
# once per call. A sizing that leaves the tables gets an error entry.
proc platiq::size::evaluate {sizings corners} {
    variable nmos
    variable settings
    set results {}
    foreach sizing $sizings {
        if {[dict exists $sizing prepare_error]} {
            lappend results [dict create corners {} error [dict get $sizing prepare_error]]
        } else {
            lappend results [dict create corners {}]
        }
    }

    set conditions {}
    dict for {name corner} $corners {
        dict lappend conditions [dict get $corner condition] $name
    }
    dict for {condition names} $conditions {
        Use $nmos $condition
        set index 0
        foreach sizing $sizings {
            set result [lindex $results $index]
            if {![dict exists $result error]} {
                if {[catch {
                    foreach name $names {
                        dict set result corners $name [Corner $sizing [dict get $corners $name]]
                    }
                } message]} {
                    dict set result error $message
                }
            }
            lset results $index $result
            incr index
        }
    }

    set final {}
    foreach sizing $sizings result $results {
        if {![dict exists $result error]} {
            dict set result area_um2 [area $sizing]
            set result [Summary $result]
        }
        lappend final $result
    }
    return $final
}

proc platiq::size::Corner {sizing corner} {
    variable settings
    set threshold [expr {[dict get $sizing window_high_v] + [dict get $sizing detector_offset_v]}]
    set end [expr {[dict get $sizing range_end_ua] * 1e-6}]
    set states {}
    set edges {}
    set switches [dict get $sizing switches]

    # The lowest gain runs out of bias first, so it is solved first
    foreach setting [lreverse $settings] {
        lassign [Operating $sizing $corner $setting 0 {} $switches] dark switches
        dict set states $setting dark $dark
        dict set states $setting supply [lindex [Operating $sizing $corner $setting 0 3.3 $switches] 0]

        # Each setting is judged lit at its step-down edge, within the
        # supported range, and the last at the end of that range
        set edge Inf
        if {$setting < [lindex $settings end]} {
            lassign [Edge $sizing $corner $setting $dark $switches $threshold] edge lit
            set edges [linsert $edges 0 [expr {$edge * 1e6}]]
        }
        if {$edge > $end} {
            set lit [lindex [Operating $sizing $corner $setting $end {} $switches] 0]
        }
        dict set states $setting lit $lit
    }

    # The dummy half stays dark, and its noise adds in power
    set dummy [dict get $states 0 dark noise_power]
    set figures {}
    foreach state {dark lit} {
        set half [dict get $states 0 $state]
        dict set figures $state [dict create \
            zt_dbohm [expr {20 * log10([dict get $half zt_ohm])}] \
            bw_mhz [expr {[dict get $half bandwidth] / 1e6}] \
            peaking_db [dict get $half peaking] \
            noise_na [expr {sqrt([dict get $half noise_power] + $dummy) * 1e9}] \
            ct_pf [expr {[dict get $half ct] * 1e12}] \
            a0 [dict get $half a0] \
            vin_v [dict get $half vin] vout_v [dict get $half vout] \
            iph_ua [expr {[dict get $half photocurrent] * 1e6}]]
    }
    set zt {}
    set bandwidths {}
    set peakings {}
    set currents {}
    foreach setting $settings {
        lappend zt [expr {20 * log10([dict get $states $setting dark zt_ohm])}]
        foreach state {dark lit} {
            lappend bandwidths [expr {[dict get $states $setting $state bandwidth] / 1e6}]
            lappend peakings [dict get $states $setting $state peaking]
        }
        lappend currents [expr {2e3 * [dict get $states $setting supply idd]}]
    }
    dict set figures edges_ua $edges
    dict set figures zt_setting_dbohm $zt
    dict set figures idd_setting_ma $currents
    dict set figures idd_ma [tcl::mathfunc::max {*}$currents]
    dict set figures gain_range_db [expr {[lindex $zt 0] - [lindex $zt end]}]
    dict set figures bw_worst_tap_mhz [tcl::mathfunc::min {*}$bandwidths]
    dict set figures peaking_worst_tap_db [tcl::mathfunc::max {*}$peakings]
    return $figures
}

# A half with every closed switch at its own operating point: the half is
# solved with the switches' last resistances, the switches are looked up at
# the voltages and currents that gives, and this repeats until no switch
# moves by more than 0.2%. Returns the half and the switches. The nmos
# table of the corner is loaded on return.
proc platiq::size::Operating {sizing corner setting photocurrent vdd switches} {
    for {set pass 0} {$pass < 8} {incr pass} {
        if {[catch {Half $sizing $switches $corner $setting $photocurrent $vdd} half]} {
            error [format "setting %d at %.1f uA at %s: %s" $setting [expr {$photocurrent * 1e6}] \
                [dict get $corner name] $half]
        }
        set next [Switches $sizing $corner $setting $half $switches]
        if {[Settled $switches $next $setting]} {
            dict set half photocurrent $photocurrent
            return [list $half $next]
        }
        set switches $next
    }
    error "the switch resistances of setting $setting at [format %.4g [expr {$photocurrent * 1e6}]] uA did not settle in 8 passes"
}

proc platiq::size::Settled {before after setting} {
    for {set tap 1} {$tap <= $setting} {incr tap} {
        foreach kind {tap load tap_ac load_ac} {
            set old [dict get $before $kind $tap]
            set new [dict get $after $kind $tap]
            if {abs($new - $old) > 0.002 * $new} {
                return 0
            }
        }
    }
    return 1
}

# Resistances of the closed switches of a setting at the operating point of
# a half, from the currents that the last resistances give. A tap's nmos
# switch sits between the output and its resistor, with its gate at vdd, so
# the path current drops across it from the output side. A load switch is a
# pmos with its source and gate fully on at vdd. Each gives its chord V/I
# for the DC solution and 1/gds for small signals. The tables start at a
# VDS of 50 mV, below which a switch is taken at 50 mV. Each device of a
# transmission gate is looked up at its own VSB (the nmos source near the
# output, the pmos source that far below vdd), clamped at its table's last
# VSB.
proc platiq::size::Switches {sizing corner setting half switches} {
    variable nmos
    variable pmos
    set vdd [dict get $half vdd]
    set vin [dict get $half vin]
    set vout [dict get $half vout]
    set condition [dict get $corner condition]
    set gate [expr {min($vdd, 3.3)}]

    for {set tap 1} {$tap <= $setting} {incr tap} {
        set parts [dict get $sizing taps $tap]
        set size [dict get $parts nswitch]
        set resistor [resistance [dict get $parts feedback] $corner]
        set current [expr {($vout - $vin) / ($resistor + [dict get $switches tap $tap])}]
        set drop [expr {$current * [dict get $switches tap $tap]}]
        lassign [Transmission $size [dict get $parts pswitch] $condition $vdd $vout $drop] chord small
        dict set switches tap $tap $chord
        dict set switches tap_ac $tap $small

        set size [dict get $parts loadswitch]
        set resistor [resistance [dict get $parts load] $corner]
        set current [expr {($vdd - $vout) / ($resistor + [dict get $switches load $tap])}]
        set drop [expr {$current * [dict get $switches load $tap]}]
        lassign [Chord $pmos $condition $size $gate $drop 0] chord small
        dict set switches load $tap $chord
        dict set switches load_ac $tap $small
    }
    Use $nmos $condition
    return $switches
}

# Chord resistance and 1/gds of a closed transmission gate whose output
# side sits at vout, with drop across it towards the other side
proc platiq::size::Transmission {nswitch pswitch condition vdd vout drop} {
    variable nmos
    variable pmos
    set source [expr {$vout - $drop}]

    # Body clamps at the loaded table's last VSB, so each device's table is selected first
    Use $nmos $condition
    lassign [Chord $nmos $condition $nswitch [expr {min($vdd - $source, 3.3)}] $drop [Body $source]] nchord nsmall
    Use $pmos $condition
    lassign [Chord $pmos $condition $pswitch [expr {min($vout, 3.3)}] $drop [Body [expr {$vdd - $vout}]]] pchord psmall
    return [list [expr {1.0 / (1.0 / $nchord + 1.0 / $pchord)}] [expr {1.0 / (1.0 / $nsmall + 1.0 / $psmall)}]]
}

# Chord resistance of a closed transmission gate with both sides at a
# voltage and no current through it, as in the dark. The nmos table is
# loaded on return.
proc platiq::size::Gate {nswitch pswitch condition vdd voltage} {
    variable nmos
    set resistance [lindex [Transmission $nswitch $pswitch $condition $vdd $voltage 0] 0]
    Use $nmos $condition
    return $resistance
}

# Chord resistance and 1/gds of a switch at a VGS, VDS and VSB. A closed
# switch sits in triode, where its current bends over the coarse VDS steps
# of the table and a straight line between them reads up to 15% low, so the
# conductance I/V, which is close to straight there, is interpolated instead.
proc platiq::size::Chord {device condition size vgs vds vsb} {
    Use $device $condition
    set vds [expr {max(abs($vds), 0.05)}]
    set length [dict get $size l]
    set width [Width $size]
    set point [platiq::tables::lookup $length $vgs $vds $vsb $width]
    set axis [platiq::tables::axis vds]
    set above [lsearch -bisect -real $axis $vds]
    if {$above < 0 || $above >= [llength $axis] - 1 || [lindex $axis $above] == $vds} {
        return [list [expr {$vds / [dict get $point id]}] [expr {1.0 / [dict get $point gds]}]]
    }
    set low [lindex $axis $above]
    set high [lindex $axis $above+1]
    set low_g [expr {[dict get [platiq::tables::lookup $length $vgs $low $vsb $width] id] / $low}]
    set high_g [expr {[dict get [platiq::tables::lookup $length $vgs $high $vsb $width] id] / $high}]
    set conductance [expr {$low_g + ($high_g - $low_g) * ($vds - $low) / ($high - $low)}]
    return [list [expr {1.0 / $conductance}] [expr {1.0 / [dict get $point gds]}]]
}

# Step-down edge of a setting: the photocurrent at which the differential
# output, the signal half against the dark dummy, first reaches the
# threshold. The search brackets the crossing from the dark and solves it by
# regula falsi with the Illinois step; the switches follow the operating
# point as the search goes. Returns the edge and the settled half there.
proc platiq::size::Edge {sizing corner setting dark switches threshold} {
    set reference [dict get $dark vout]
    set low 0.0
    set f_low [expr {-$threshold}]
    set high [expr {1.2 * $threshold / [dict get $dark zt_ohm]}]

    # Past the last bias point the bracket closes back towards the last
    # current that had one
    set limit Inf
    for {set tries 0} {1} {incr tries} {
        if {$high > 1e-3} {
            error [format "setting %d never reaches VH plus the detector offset (%.3f V) up to 1 mA at %s" \
                $setting $threshold [dict get $corner name]]
        }
        if {[catch {Half $sizing $switches $corner $setting $high} half]} {
            set limit $high
            if {$limit - $low < 1e-7 || $tries > 100} {
                error [format "setting %d at %s has no bias point past %.1f uA, below VH plus the detector offset (%s)" \
                    $setting [dict get $corner name] [expr {$low * 1e6}] $half]
            }
            set high [expr {($low + $high) / 2}]
            continue
        }
        set switches [Switches $sizing $corner $setting $half $switches]
        set f_high [expr {[dict get $half vout] - $reference - $threshold}]
        if {$f_high >= 0} {
            break
        }
        set low $high
        set f_low $f_high
        if {$limit - $low < 1e-7 || $tries > 100} {
            error [format "setting %d at %s has no bias point past %.1f uA, below VH plus the detector offset" \
                $setting [dict get $corner name] [expr {$low * 1e6}]]
        }
        set high [expr {min(1.5 * $high, ($high + $limit) / 2, 1.0001e-3)}]
    }

    set side 0
    for {set step 0} {$step < 40} {incr step} {
        set current [expr {$high - $f_high * ($high - $low) / ($f_high - $f_low)}]
        set half [Half $sizing $switches $corner $setting $current]
        set switches [Switches $sizing $corner $setting $half $switches]
        set f [expr {[dict get $half vout] - $reference - $threshold}]
        if {abs($f) < 1e-5 || $high - $low < 1e-9} {
            lassign [Operating $sizing $corner $setting $current {} $switches] half
            return [list $current $half]
        }
        if {$f > 0} {
            set high $current
            set f_high $f
            if {$side == 1} {
                set f_low [expr {$f_low / 2}]
            }
            set side 1
        } else {
            set low $current
            set f_low $f
            if {$side == -1} {
                set f_high [expr {$f_high / 2}]
            }
            set side -1
        }
    }
    error "the step-down edge of setting $setting at [dict get $corner name] did not settle in 40 steps"
}

# Worst value of each figure over corners and states, with where it falls
proc platiq::size::Summary {result} {
    variable figures
    set worst {}
    dict for {figure facts} $figures {
        set key [dict get $facts key]
        set pick [dict get $facts worst]
        if {$key eq "area_um2"} {
            dict set worst $key [list [dict get $result area_um2] layout]
            continue
        }
        set best {}
        dict for {name values} [dict get $result corners] {
            foreach state {dark lit {}} {
                set path [expr {$state eq "" ? [list $key] : [list $state $key]}]
                if {![dict exists $values {*}$path]} {
                    continue
                }
                set value [dict get $values {*}$path]
                set where [string trim "$name $state"]
                if {$best eq "" || ($pick eq "min" ? $value < [lindex $best 0] : $value > [lindex $best 0])} {
                    set best [list $value $where]
                }
            }
        }
        dict set worst $key $best
    }
    dict set result worst $worst
    return $result
}

# Least and greatest step-down edge of each setting over the corners, as
# {least corner greatest corner} in uA; a tie goes to the earlier corner
proc platiq::size::edge_extremes {result} {
    set extremes {}
    dict for {name figures} [dict get $result corners] {
        set setting 0
        foreach edge [dict get $figures edges_ua] {
            if {![dict exists $extremes $setting]} {
                dict set extremes $setting [list $edge $name $edge $name]
            } else {
                lassign [dict get $extremes $setting] least low greatest high
                if {$edge < $least} {
                    set least $edge
                    set low $name
                }
                if {$edge > $greatest} {
                    set greatest $edge
                    set high $name
                }
                dict set extremes $setting [list $least $low $greatest $high]
            }
            incr setting
        }
    }
    return $extremes
}

# Rows a result fails against the targets, each as {row value bound where}
proc platiq::size::failures {result targets} {
    if {[dict exists $result error]} {
        return [list [list model [dict get $result error] {} {}]]
    }
    set failed {}
    dict for {name target} $targets {
        lassign [dict get $result worst [dict get $target key]] value where
        set bound [dict get $target bound]
        if {$value eq ""} {
            lappend failed [list $name {} $bound {}]
            continue
        }
        set fails [expr {[dict get $target sense] eq "min" ? $value < $bound : $value > $bound}]
        if {$fails} {
            lappend failed [list $name $value $bound $where]
        }
    }
    return $failed
}

# Shortfall of the worst failed row as a fraction of its bound, for naming
# the candidate that came closest
proc platiq::size::Shortfall {failed} {
    set worst 0.0
    foreach failure $failed {
        lassign $failure name value bound
        if {$name eq "model"} {
            return Inf
        }
        set miss [expr {abs($value - $bound) / max(abs($bound), 1e-9)}]
        set worst [expr {max($worst, $miss)}]
    }
    return $worst
}

# Area

# Cell area in um2 from the floorplan that layout/tia.py draws: the input
# pair in its ring on the axis, the resistor columns and switches of each
# half beside it, and the switch and inverter rows above the resistor band.
# The band is raised to the ring's height when the resistors are shorter, so
# that the substrate rail clears the ring, and a main load longer than the
# band above the outp bus hangs below the ring. A sizing that the generator
# cannot draw is refused with an error that names the part: an input finger
# under 3 um, a finger without contacts, or a resistor narrower or shorter
# than 0.5 um.
proc platiq::size::area {sizing} {
    set input [dict get $sizing input]
    set finger [DrawnFinger input $input]
    if {$finger < 3.0} {
        error "input: a finger of $finger um leaves no room for two drain lanes, which need 3 um"
    }
    set n_finger 0.0
    set p_finger 0.0
    foreach tap {1 2 3} {
        foreach kind {nswitch pswitch loadswitch} {
            set size [DrawnFinger "taps $tap $kind" [dict get $sizing taps $tap $kind]]
            if {$kind eq "nswitch"} {
                set n_finger [expr {max($n_finger, $size)}]
            } else {
                set p_finger [expr {max($p_finger, $size)}]
            }
        }
    }
    set n_finger [expr {max($n_finger, [DrawnFinger "inverter nmos" [dict get $sizing inverter nmos]])}]
    set p_finger [expr {max($p_finger, [DrawnFinger "inverter pmos" [dict get $sizing inverter pmos]])}]
    foreach name {feedback load} {
        set resistor($name) [DrawnResistor $name [dict get $sizing $name]]
    }
    foreach tap {1 2 3} {
        foreach name {feedback load} {
            set resistor($tap,$name) [DrawnResistor "taps $tap $name" [dict get $sizing taps $tap $name]]
        }
    }

    # Widths
    set unit [MosWidth [dict get $input w] [dict get $input l] [dict get $input ng]]
    set step [Snap [expr {[dict get $input ng] % 2 == 0 ? $unit - 0.3 : $unit + 0.5}]]
    set pair [Snap [expr {$step * (2 * [dict get $input m] - 1) + $unit}]]
    set ring [Snap [expr {[Snap [expr {$pair / 2}]] + 0.6}]]
    set start [Snap [expr {$ring + 0.8}]]

    set resistor_w [dict get $sizing feedback w]
    set column [Snap [expr {$start + 0.9 + $resistor_w / 2}]]
    set previous $resistor_w
    set edge $column
    set tap_columns {}
    foreach tap {3 2 1} {
        set parts [dict get $sizing taps $tap]
        set width [dict get $parts feedback w]
        set column [Snap [expr {max($column + ($previous + $width) / 2 + 1.0, $edge + 0.63)}]]
        set left [Snap [expr {$column + 0.38}]]
        set switch_width 0.0
        foreach kind {nswitch pswitch} {
            set size [dict get $parts $kind]
            set switch_width [expr {max($switch_width, [MosWidth [Width $size] [dict get $size l] \
                [expr {[dict get $size ng] * [dict get $size m]}]])}]
        }
        set right [Snap [expr {$left + $switch_width + 0.38}]]
        set previous $width
        set edge [expr {$right + 0.13}]
        dict set tap_columns $tap [list $column $width $right]
    }
    lassign [dict get $tap_columns 1] column width right
    set riser [Snap [expr {max($right, $column + $width / 2 + 0.9)}]]
    set load_w [dict get $sizing load w]
    set column [Snap [expr {$riser + 1.2 + $load_w / 2}]]
    set previous $load_w
    set edge [expr {$column + 0.45}]
    foreach tap {1 2 3} {
        set parts [dict get $sizing taps $tap]
        set size [dict get $parts loadswitch]
        set device [MosWidth [Width $size] [dict get $size l] [expr {[dict get $size ng] * [dict get $size m]}]]
        set width [dict get $parts load w]
        set column [Snap [expr {max($column + ($previous + $width) / 2 + 1.0, $edge - 0.07 + $device + 0.38)}]]
        set previous $width
        set edge [expr {$column + 0.48}]
    }
    set half_width [Snap [expr {$column + $previous / 2 + 1.0}]]

    # Heights
    # The feedback and tap resistors stand with their lower head centred on
    # the inp lane (y = -0.79), the switched loads on the outp lane, and the
    # rows above add a fixed stack. Each reach runs from the lower head's
    # centre to the top of the upper head.
    set outp_lane [Snap [expr {$finger / 2 - 1.1}]]
    set res_top [expr {-0.79 + $resistor(feedback)}]
    foreach tap {1 2 3} {
        set res_top [expr {max($res_top, -0.79 + $resistor($tap,feedback), $outp_lane + $resistor($tap,load))}]
    }
    set ring_top [Snap [expr {$finger + 0.6}]]
    set res_top [expr {max($res_top, $ring_top - 0.615)}]

    # the main load hangs from the band's top, 0.33 um of its cell below its
    # lower head centre
    set floor [expr {min(-3.1, $res_top - $resistor(load) - 0.33)}]
    set height [expr {$res_top + 11.115 + $n_finger + $p_finger - $floor}]
    return [expr {2 * $half_width * $height}]
}

proc platiq::size::Snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc platiq::size::MosWidth {w l ng} {
    return [Snap [expr {0.3 + $ng * [Snap [expr {0.38 + $l}]]}]]
}

proc platiq::size::Finger {size} {
    return [expr {double([dict get $size w]) / [dict get $size ng]}]
}

# The PCell draws a finger below 0.3 um or off the 10 nm grid without contacts
proc platiq::size::DrawnFinger {name size} {
    set finger [Finger $size]
    set grid [expr {$finger * 100}]
    if {$finger < 0.3 || abs($grid - round($grid)) > 1e-6} {
        error "$name: a finger of [format %g $finger] um (w [dict get $size w], ng [dict get $size ng])\
            gets no contacts, it must be at least 0.3 um and on the 10 nm grid"
    }
    return [expr {round($grid) / 100.0}]
}

proc platiq::size::Length {part} {
    set kind [platiq::kit::resistor_kind $part]
    return [platiq::kit::resistor_length $kind [dict get $part ohm] [dict get $part w]]
}

# Reach in um of a resistor from its lower head's centre to the top of its
# upper head, as the kit's PCells draw it. The body must be at least as
# wide and long as the PCell's own rules allow (0.5 um each for rppd, and
# 0.96 um long for rhigh).
proc platiq::size::DrawnResistor {name part} {
    set heads {rppd 0.71 rhigh 0.69}
    if {[catch {Length $part} length]} {
        error "$name: $length"
    }
    set kind [platiq::kit::resistor_kind $part]
    if {![dict exists $heads $kind]} {
        error "$name: no head geometry is known for a $kind resistor"
    }
    set width [dict get $part w]
    foreach what {length width} value [list $length $width] least [platiq::kit::resistor_minimum $kind] {
        if {$value < $least} {
            error "$name: a $kind body $value um in $what cannot be drawn, the kit's PCell wants at least $least um"
        }
    }
    return [expr {$length + [dict get $heads $kind]}]
}

# Search

# Sizes the cell and writes designs/<cell>/sizing.tcl, or stops with the
# rows that the closest candidate missed and writes nothing.
proc platiq::size::run {cell root} {
    if {$cell ne "tia"} {
        error "no sizer is known for cell '$cell', only for tia"
    }
    set spec [platiq::spec::read [file join $root signoff $cell.limits.toml]]
    set choices [choices $cell $root]
    dict set choices range_end_ua [range_end $spec]
    set corners [corners $spec]
    set targets [targets $spec $choices]

    set outcome [search $choices $corners $targets]
    set path [file join designs $cell sizing.tcl]
    platiq::write_file [file join $root $path] [text $cell $outcome $targets]
    set chosen [dict get $outcome chosen]
    puts [format "size: wrote %s, L %s um, gm/ID %s /V, %d x %s um, area %.0f um2" \
        $path [dict get $chosen length] [dict get $chosen gm_id] [dict get $chosen units] \
        [dict get $chosen unit_um] [lindex [dict get $outcome result worst area_um2] 0]]
    puts [format "size: %d sizings of taps for %d candidates and their successors, %d glanced at in area order, %d evaluated, %d passed over as dominated by one evaluated, %d meet the binding rows" \
        [dict get $outcome prepared] [dict get $outcome space] [dict get $outcome glances] \
        [dict get $outcome evaluated] [dict get $outcome skipped] [dict get $outcome passing]]
    if {[dict get $outcome unpredicted]} {
        puts "size: [dict get $outcome unpredicted] candidates had no prediction (taps not sized, not drawable, no bias point or no edge at some corner)"
    }
    foreach line [Notes $outcome $targets] {
        puts "size: $line"
    }
    set spans {}
    dict for {setting extremes} [edge_extremes [dict get $outcome result]] {
        lassign $extremes least low greatest high
        lappend spans [format "setting %d %.1f (%s) to %.1f (%s)" $setting $least $low $greatest $high]
    }
    puts "size: step-down edges in uA over the corners, [join $spans {, }]"
    return $path
}

# Lines on a reached bound and on stretch rows that no candidate met
proc platiq::size::Notes {outcome targets} {
    set lines {}
    set left [dict get $outcome left]
    if {[dict size $left]} {
        lappend lines [format "the search stopped at its bound of %d evaluations; %d candidates from %.0f um2 up were not evaluated" \
            [dict get $outcome limit] [dict get $left count] [dict get $left area_um2]]
    }
    foreach failure [dict get $outcome missed] {
        lassign $failure name value bound where
        lappend lines [format "the row %s reads %.4g %s at %s, a corner where the walk did not judge it, against %.4g with margin" \
            $name $value [dict get $targets $name unit] $where $bound]
    }
    dict for {name best} [dict get $outcome aside] {
        lassign $best value where area
        set target [dict get $targets $name]
        lappend lines [format "the row %s is met by no candidate that meets the binding rows; its best is %.4g %s at %s (%.0f um2), so the least area without it was taken" \
            $name $value [dict get $target unit] $where $area]
    }
    return $lines
}

proc platiq::size::search {choices corners targets} {
    variable nmos
    set typical [typical $corners]

    # A lookup would refuse these too; this message names the design file
    set listed [platiq::tables::lengths $nmos]
    foreach length [dict get $choices search lengths] {
        if {[lsearch -real $listed $length] < 0} {
            error "search length $length um is not a length of the gm/ID tables ([join $listed {, }] um)"
        }
    }
    set limit [dict get $choices search evaluations]
    set binding [dict filter $targets script {name target} {expr {![dict get $target costly]}}]
    set costly [dict filter $targets script {name target} {dict get $target costly}]
    # The taps are sized at tt, and at the slow corners the switches' higher
    # resistance takes up to about 0.9 dB off the range, so the steps aim
    # 1 dB above the bound
    set step [expr {([dict get [Target $targets ac.gain_range_db] bound] + 1.0) / 3.0}]

    # Input device and main resistors for each kind of main load and feedback,
    # then every variant of taps, switched loads and resistor kinds
    set products [Starts $choices $typical]
    set rejected [dict get $products rejected]
    set groups {}
    set space 0
    foreach load_kind [dict get $choices resistors load kinds] {
        set load [dict create kind $load_kind w [lindex [dict get $choices resistors load w] 0]]
        set per_um [PerUm [dict get $products starts] $corners $load]
        lappend rejected {*}[dict get $per_um rejected]
        foreach feedback_kind [dict get $choices resistors feedback kinds] {
            set feedback [dict create kind $feedback_kind w [lindex [dict get $choices resistors feedback w] 0]]
            foreach start [dict get $per_um starts] {
                if {[catch {Settle $start $choices $corners $binding $feedback} sized]} {
                    lappend rejected [list [dict get $start length] [dict get $start gm_id] \
                        "$feedback_kind feedback, $load_kind load: $sized"]
                    continue
                }
                dict set sized typical [dict get $typical name]
                foreach core [Candidates $sized $choices $step $feedback $load] {
                    if {[catch {Screen $core $choices $corners $typical} core]} {
                        lappend rejected [list [dict get $sized length] [dict get $sized gm_id] $core]
                        continue
                    }
                    foreach group [Variants $core $choices] {
                        lassign $group floor sizings
                        lappend groups [list $floor group $sizings]
                        incr space [llength $sizings]
                    }
                }
            }
        }
    }
    if {[llength $groups] == 0} {
        error "no candidate is left to evaluate:\n[Rejections $rejected]"
    }

    set steps [dict create \
        prepare [list apply {{typical sizings} {platiq::size::prepare $sizings $typical 1}} $typical] \
        judge [list apply {{corners targets sizing area} {platiq::size::Judge $sizing $area $corners $targets}} \
            $corners $binding] \
        costly [list apply {{corners typical targets names sizing result} {
            platiq::size::Costly $sizing $result $corners $typical $targets $names}} \
            $corners $typical $costly [Deciding $corners]] \
        successors [list apply {{choices sizing failed targets} {platiq::size::Successors $sizing $failed $targets $choices}} \
            $choices] \
        area platiq::size::area \
        current [dict keys [dict filter $costly script {name target} {
            expr {[dict get $target key] in {reach_ua pam4_pct}}}]]]
    # First the candidates that may meet a row of current. When none of
    # them does, the rest are walked with what is left of the bound, for the
    # least area that meets the binding rows and the offset.
    set current [dict filter $costly script {name target} {expr {$name in [dict get $steps current]}}]
    dict set steps glance [list apply {{corner rows sizing} {
        platiq::size::Use $platiq::size::nmos [dict get $corner condition]
        if {[catch {platiq::size::Glance $sizing $corner $rows} failed]} {
            return {}
        }
        return $failed
    }} [Lowest $corners] $current]
    set walked [walk [lsort -real -index 0 $groups] $limit $binding $costly $steps]
    unset groups
    dict with walked {}
    set met 0
    foreach candidate $passers {
        foreach name [dict keys $current] {
            set met [expr {$met || [Holds $candidate $name $costly]}]
        }
    }
    if {$winner eq "" && !$met && [llength $deferred] && $evaluations < $limit} {
        dict unset steps glance
        set again [walk $deferred [expr {$limit - $evaluations}] $binding $costly $steps]
        foreach key {evaluations skipped prepared unpredicted} {
            incr $key [dict get $again $key]
        }
        lappend passers {*}[dict get $again passers]
        set queue [dict get $again queue]
        set winner [dict get $again winner]
        if {$closest eq "" || ([dict get $again closest] ne ""
                && [lindex [dict get $again closest] 2] < [lindex $closest 2])} {
            set closest [dict get $again closest]
        }
    } else {
        set queue [lsort -real -index 0 [concat $queue $deferred]]
    }

    # A reached bound leaves the rest of the queue unexplored
    set left {}
    if {$winner eq "" && [llength $queue]} {
        set count 0
        foreach entry $queue {
            incr count [expr {[lindex $entry 1] eq "group" ? [llength [lindex $entry 2]] : 1}]
        }
        set left [dict create count $count area_um2 [lindex $queue 0 0]]
    }

    set aside {}
    if {$winner eq ""} {
        if {[llength $passers] == 0} {
            if {$closest eq ""} {
                error "no candidate could be sized:\n[Rejections $rejected]"
            }
            lassign $closest candidate failed
            set message "no candidate of $evaluations evaluated meets every binding row with margin; the closest,\
                [Describe $candidate], misses:"
            foreach failure $failed {
                append message "\n  [Failure $failure $targets]"
            }
            if {[dict size $left]} {
                append message "\nthe search stopped at its bound of $limit evaluations with [dict get $left count]\
                    candidates left, from [format %.0f [dict get $left area_um2]] um2 up"
            }
            if {[llength $rejected]} {
                append message "\nrejected before evaluation:\n[Rejections $rejected]"
            }
            error $message
        }
        lassign [Fallback $passers $costly $targets] winner aside
    }

    # The walk judged the range and 4-PAM rows at the lowest supply, where
    # they are worst, and the winner is predicted at every corner for the
    # record. A row that it then misses elsewhere is named in the output.
    set complete [Costly $winner [dict remove [dict get $winner result] error] $corners $typical $costly]
    set missed {}
    foreach failure [failures $complete $costly] {
        lassign $failure name value bound where
        if {$name ni [dict keys $aside] && $value ne ""} {
            lappend missed $failure
        }
    }
    dict set winner result $complete
    return [dict create sizing [dict remove $winner result area_um2 switches chosen plan] \
        switches [dict get $winner switches] result [dict get $winner result] \
        chosen [dict get $winner chosen] passing [llength $passers] skipped $skipped glances $glances \
        evaluated $evaluations prepared $prepared space $space unpredicted $unpredicted \
        left $left aside $aside limit $limit missed $missed]
}

# Walks a queue of {area kind payload} entries in order of area until a
# sizing meets every row or limit sizings have been evaluated. A group
# entry holds sizings whose taps are not sized yet, at the floor of their
# area, and is replaced by its members at their drawn areas, so the first
# sizing to meet every row has the least area of all. Those that meet the
# binding rows go on to the costly rows. A failed sizing queues its
# successors, and one that runs out of bias passes over the sizings that it
# dominates. steps holds the command prefixes prepare, judge, costly and
# successors and area, which the sizer fills with its own procs, and
# current, the costly rows that only get worse with less current. A sizing
# that misses only those rows passes over the later sizings that it
# dominates: they miss the same rows and, being larger, never win over it.
# An optional glance gives the rows of current that a sizing surely misses,
# before it is judged. One that misses them all is set aside unjudged in
# the deferred list, in order of area, and its successors are queued.
proc platiq::size::walk {queue limit binding costly steps} {
    set evaluations 0
    set skipped 0
    set starved {}
    set lacking {}
    set glances 0
    set deferred {}
    set prepared 0
    set unpredicted 0
    set passers {}
    set closest {}
    set winner {}
    set seen {}
    while {[llength $queue]} {
        lassign [lindex $queue 0] area kind payload
        if {$kind eq "group"} {
            set queue [lreplace $queue[set queue {}] 0 0]
            incr prepared [llength $payload]
            foreach sizing [{*}[dict get $steps prepare] $payload] {
                Enter queue $sizing unpredicted [dict get $steps area]
            }
            continue
        }
        if {$evaluations >= $limit} {
            break
        }
        set queue [lreplace $queue[set queue {}] 0 0]
        if {[Dominated $payload $starved] || [Dominated $payload $lacking]} {
            incr skipped
            continue
        }
        if {[dict exists $steps glance]} {
            incr glances
            set failed [{*}[dict get $steps glance] $payload]
            if {[llength $failed] && [llength $failed] == [llength [dict get $steps current]]} {
                lappend deferred [list $area sizing $payload]
                Follow $payload $failed $costly $steps
                continue
            }
        }
        incr evaluations
        set result [{*}[dict get $steps judge] $payload $area]
        set failed [failures $result $binding]
        if {[dict exists $result error] && [string match "*has no bias point*" [dict get $result error]]} {
            lappend starved [Supply $payload]
        }
        set targets $binding
        if {[llength $failed] == 0} {
            set result [{*}[dict get $steps costly] $payload $result]
            set candidate [dict merge $payload [dict create result $result area_um2 $area]]
            lappend passers $candidate
            set failed [failures $result $costly]
            if {[llength $failed] == 0} {
                set winner $candidate
                break
            }
            set current 1
            foreach failure $failed {
                if {[lindex $failure 0] ni [dict get $steps current] || [lindex $failure 1] eq ""} {
                    set current 0
                }
            }
            if {$current} {
                lappend lacking [Supply $payload]
            }
            set targets $costly
        } else {
            if {[dict exists $result error]} {
                incr unpredicted
            }
            if {$closest eq "" || [Shortfall $failed] < [lindex $closest 2]} {
                set closest [list $payload $failed [Shortfall $failed]]
            }
        }
        Follow $payload $failed $targets $steps
    }
    return [dict create queue $queue evaluations $evaluations skipped $skipped prepared $prepared \
        unpredicted $unpredicted passers $passers closest $closest winner $winner \
        glances $glances deferred $deferred]
}

# Queues the successors of a sizing that missed rows, each once, for the
# walk that calls it
proc platiq::size::Follow {sizing failed targets steps} {
    upvar 1 queue queue seen seen prepared prepared unpredicted unpredicted
    foreach next [{*}[dict get $steps successors] $sizing $failed $targets] {
        set key [Key $next]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            incr prepared
            Enter queue [lindex [{*}[dict get $steps prepare] [list $next]] 0] unpredicted [dict get $steps area]
        }
    }
}

# Predictions for one sizing, corner by corner, stopping at the first
# corner after which a row fails. The lowest supply runs out of bias first,
# so the corners go in order of supply. The result lists the corners in the
# limits file's order.
proc platiq::size::Judge {sizing area corners targets} {
    variable nmos
    set result [dict create corners {} area_um2 $area]
    set order [lsort -real -index 1 [lmap name [dict keys $corners] {list $name [dict get $corners $name vdd]}]]
    foreach pair $order {
        set name [lindex $pair 0]
        set corner [dict get $corners $name]
        Use $nmos [dict get $corner condition]
        if {[catch {Corner $sizing $corner} figures]} {
            dict set result error $figures
            return $result
        }
        dict set result corners $name $figures
        set result [Summary $result]
        if {[llength [failures $result $targets]]} {
            return $result
        }
    }
    set ordered {}
    foreach name [dict keys $corners] {
        dict set ordered $name [dict get $result corners $name]
    }
    dict set result corners $ordered
    return [Summary $result]
}

# The corner with the lowest supply, the first of them in the limits file
proc platiq::size::Lowest {corners} {
    set lowest {}
    dict for {name corner} $corners {
        if {$lowest eq "" || [dict get $corner vdd] < [dict get $lowest vdd]} {
            set lowest $corner
        }
    }
    return $lowest
}

# Corners at which the walk judges the range and 4-PAM rows: those of the
# lowest supply, where the lowest setting has the least current
proc platiq::size::Deciding {corners} {
    set lowest [dict get [Lowest $corners] vdd]
    return [dict keys [dict filter $corners script {name corner} {expr {[dict get $corner vdd] == $lowest}}]]
}

# Puts a prepared sizing into the queue at its drawn area, or counts it as
# unpredicted when its taps could not be sized or it cannot be drawn
proc platiq::size::Enter {name sizing counter {measure platiq::size::area}} {
    upvar 1 $name queue $counter unpredicted
    if {[dict exists $sizing prepare_error] || [catch {{*}$measure $sizing} area]} {
        incr unpredicted
        return
    }
    set index [lsearch -bisect -real -index 0 $queue $area]
    set queue [linsert $queue[set queue {}] [expr {$index + 1}] [list $area sizing $sizing]]
}

# What sets the load current at the window edges of a sizing, as
# {core other share switch threshold}: the share, the load switch width
# and VH, and the rest that must be equal
proc platiq::size::Supply {sizing} {
    set plan [dict get $sizing plan]
    return [list [list [dict get $sizing input] [dict get $sizing feedback] [dict get $sizing load]] \
        [list [dict get $plan weights] [dict get $plan parts] [dict get $plan step]] \
        [dict get $plan share] [dict get $plan loadswitch w] [dict get $sizing window_high_v]]
}

# Whether a sizing runs out of bias like one that already did: the same
# core and taps with no larger share, no wider load switch and no lower
# threshold draw less current where they need more, so they would fail too.
proc platiq::size::Dominated {sizing records} {
    lassign [Supply $sizing] core other share switch threshold
    foreach record $records {
        lassign $record starved_core starved_other starved_share starved_switch starved_threshold
        if {$core eq $starved_core && $other eq $starved_other && $share <= $starved_share
                && $switch <= $starved_switch && $threshold >= $starved_threshold} {
            return 1
        }
    }
    return 0
}

# Identity of a sizing for the search, without what is computed from it
proc platiq::size::Key {sizing} {
    return [list [dict get $sizing input] [dict get $sizing feedback] [dict get $sizing load] \
        [dict get $sizing window_high_v] [dict remove [dict get $sizing plan] mends]]
}

# Sizings that may meet the rows that one missed: the mends of Mend for
# the binding rows, the next threshold when a lit figure or the 4-PAM
# spacing misses, and the next wider load or switched loads when the offset
# misses. Each changes one step along one axis.
proc platiq::size::Successors {sizing failed targets choices} {
    set next {}
    set figures {}
    set lit 0
    foreach failure $failed {
        lassign $failure name value bound where
        if {$name ne "model" && $value ne ""} {
            lappend figures [dict get $targets $name figure]
            if {[lindex $where 1] eq "lit"} {
                set lit 1
            }
        }
    }
    set bare [dict remove $sizing switches result area_um2]

    if {[dict get $sizing plan mends] < 3} {
        set mended [Mend $bare $failed $targets]
        if {$mended ne ""} {
            dict set mended plan mends [expr {[dict get $sizing plan mends] + 1}]
            lappend next $mended
        }
    }
    set thresholds [dict get $choices search window_high_v]
    set index [dict get $sizing plan threshold]
    if {($lit || "pam4.level_error_pct" in $figures) && $index + 1 < [llength $thresholds]} {
        set other $bare
        dict set other plan threshold [incr index]
        dict set other window_high_v [lindex $thresholds $index]
        lappend next $other
    }
    if {"mc.offset_mv" in $figures} {
        foreach role {load switched_load} {
            set widths [dict get $choices resistors $role w]
            set index [dict get $sizing plan widths $role]
            if {$index + 1 < [llength $widths]} {
                set other $bare
                dict set other plan widths $role [incr index]
                set width [lindex $widths $index]
                if {$role eq "load"} {
                    dict set other load w $width
                } else {
                    dict set other plan parts switched_load w $width
                }
                lappend next $other
            }
        }
    }
    return $next
}

# The costly rows

# Offset, input range and 4-PAM spacing of a sizing that meets the binding
# rows, added to its result: the offset at every setting at the typical
# corner, then the range and the 4-PAM figure at the corners named, every
# corner unless told. The offset costs a few lookups and the others some
# hundreds of solves, so a sizing that misses the offset row gets no range
# or 4-PAM figure.
proc platiq::size::Costly {sizing result corners typical targets {names {}}} {
    variable nmos
    set switches [dict get $sizing switches]
    if {$names eq ""} {
        set names [dict keys $corners]
    }
    if {[catch {
        Use $nmos [dict get $typical condition]
        set offsets [Offsets $sizing $typical $switches]
        dict set result corners [dict get $typical name] offset_setting_mv $offsets
        dict set result corners [dict get $typical name] offset_mv [tcl::mathfunc::max {*}$offsets]
        set result [Summary $result]
        set offset [dict filter $targets script {name target} {expr {[dict get $target key] eq "offset_mv"}}]
        if {[llength [failures $result $offset]] == 0} {
            foreach name $names {
                set corner [dict get $corners $name]
                Use $nmos [dict get $corner condition]
                set figures [dict get $result corners $name]
                dict set figures reach_ua [Reach $sizing $corner $switches]
                dict set figures pam4_pct [Pam4 $sizing $corner $switches [dict get $figures edges_ua]]
                dict set result corners $name $figures
            }
        }
    } message]} {
        dict set result error $message
        return $result
    }
    return [Summary $result]
}

# Reach of the lowest gain setting in uA: half the photocurrent at which the
# chord transimpedance from the dark first leaves the 1 dB band around the
# small-signal transimpedance, as the range bench reads it. The lowest
# setting reaches furthest, because its output moves least. The small-signal
# figure is the DC solution's own slope over the first 1 uA, because the
# switches' chord and 1/gds differ near zero current. A current at which the
# half has no bias point counts as outside the band. The search stops at
# 2 mA, so a reach of 1000 uA means at least that.
proc platiq::size::Reach {sizing corner switches} {
    variable settings
    set setting [lindex $settings end]
    lassign [Origin $sizing $corner $setting $switches] reference slope switches
    set top 2e-3
    if {[Inside $sizing $corner $setting $top $switches $slope $reference]} {
        return 1000.0
    }
    set low 0.0
    set high $top
    for {set step 0} {$step < 11} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[Inside $sizing $corner $setting $middle $switches $slope $reference]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 4 * 1e6}]
}

# Dark output of a setting and its DC slope over the first 1 uA, with the
# switches settled in the dark, as {reference slope switches}
proc platiq::size::Origin {sizing corner setting switches} {
    lassign [Operating $sizing $corner $setting 0 {} $switches] dark switches
    set reference [dict get $dark vout]
    set small [lindex [Operating $sizing $corner $setting 1e-6 {} $switches] 0]
    return [list $reference [expr {([dict get $small vout] - $reference) / 1e-6}] $switches]
}

proc platiq::size::Inside {sizing corner setting current switches slope reference} {
    if {[catch {Operating $sizing $corner $setting $current {} $switches} solved]} {
        if {[string match "*no bias*" $solved]} {
            return 0
        }
        error $solved
    }
    set vout [dict get [lindex $solved 0] vout]
    set chord [expr {($vout - $reference) / $current}]
    return [expr {$chord > 0 && abs(20 * log10($chord / $slope)) <= 1}]
}

# Largest deviation in % of a 4-PAM level step from the mean step, for
# averages up to 300 uA on a 25 uA grid and at every step-down edge up to
# 300 uA, each at the setting that the loop holds there, as the pam4 bench
# reads it: four levels from the dark to twice the average, against the
# dummy half in the dark at the same setting.
proc platiq::size::Pam4 {sizing corner switches edges} {
    set averages {}
    for {set average 25} {$average <= 300} {incr average 25} {
        lappend averages [expr {double($average)}]
    }
    foreach edge $edges {
        if {$edge <= 300} {
            lappend averages $edge
        }
    }
    set worst 0.0
    foreach average $averages {
        set setting 0
        foreach edge $edges {
            incr setting [expr {$average > $edge}]
        }
        set worst [expr {max($worst, [Levels $sizing $corner $switches $setting $average])}]
    }
    return $worst
}

# 4-PAM level error in % at one average in uA on one setting
proc platiq::size::Levels {sizing corner switches setting average} {
    lassign [Operating $sizing $corner $setting 0 {} $switches] dark closed
    set levels [list [dict get $dark vout]]
    foreach fraction {2 4 6} {
        set current [expr {$average * $fraction / 3.0 * 1e-6}]
        lappend levels [dict get [lindex [Operating $sizing $corner $setting $current {} $closed] 0] vout]
    }
    set mean [expr {([lindex $levels 3] - [lindex $levels 0]) / 3.0}]
    set spread 0.0
    for {set k 0} {$k < 3} {incr k} {
        set spread [expr {max($spread, abs([lindex $levels $k+1] - [lindex $levels $k] - $mean))}]
    }
    return [expr {100 * $spread / $mean}]
}

# A quick look at the costly rows before a sizing is judged: at the given
# corner, whether the lowest setting's chord holds over twice the range
# row's bound, and the 4-PAM level error at 300 uA on the setting that the
# loop holds there, each a point that the full figure includes. Returns
# the rows that surely miss, as failures.
proc platiq::size::Glance {sizing corner rows} {
    variable settings
    set switches [dict get $sizing switches]
    set failed {}
    dict for {name row} $rows {
        switch -- [dict get $row key] {
            reach_ua {
                set setting [lindex $settings end]
                lassign [Origin $sizing $corner $setting $switches] reference slope
                set current [expr {2e-6 * [dict get $row bound]}]
                if {![Inside $sizing $corner $setting $current $switches $slope $reference]} {
                    lappend failed [list $name 0 [dict get $row bound] [dict get $corner name]]
                }
            }
            pam4_pct {
                set threshold [expr {[dict get $sizing window_high_v] + [dict get $sizing detector_offset_v]}]
                set setting [lindex $settings end]
                foreach edge_setting [lrange [lreverse $settings] 1 end] {
                    lassign [Operating $sizing $corner $edge_setting 0 {} $switches] dark closed
                    set edge [lindex [Edge $sizing $corner $edge_setting $dark $closed $threshold] 0]
                    if {$edge < 300e-6} {
                        break
                    }
                    set setting $edge_setting
                }
                set error [Levels $sizing $corner $switches $setting 300.0]
                if {$error > [dict get $row bound]} {
                    lappend failed [list $name $error [dict get $row bound] [dict get $corner name]]
                }
            }
        }
    }
    return $failed
}

# Three sigma of the differential offset in mV at every setting, in the
# dark, from the kit's mismatch parameters with each setting's own bias
proc platiq::size::Offsets {sizing corner switches} {
    variable nmos
    variable settings
    set condition [dict get $corner condition]
    set length [dict get $sizing input l]
    set offsets {}
    foreach setting $settings {
        Use $nmos $condition
        lassign [Operating $sizing $corner $setting 0 {} $switches] half closed
        set slope [platiq::offset::length_slope $condition $length [dict get $half vin] [dict get $half vout] 0]
        set bias [dict create id [dict get $half id] gm [dict get $half gm] gds [dict get $half gds] slope $slope]
        set hand [platiq::offset::sigma $sizing $setting $bias [dict get $closed load] $corner]
        lappend offsets [expr {3 * [dict get $hand sigma_mv]}]
    }
    return $offsets
}

# Winner when no candidate meets every costly row: a stretch row that no
# candidate meets is set aside with its best figure, and the least area
# that meets the rest wins. When no candidate meets the rest together, the
# last of them in the limits file's order is set aside next.
proc platiq::size::Fallback {passers costly targets} {
    set held {}
    set aside {}
    dict for {name target} $costly {
        set met 0
        foreach candidate $passers {
            if {[Holds $candidate $name $costly]} {
                set met 1
                break
            }
        }
        if {$met} {
            lappend held $name
        } elseif {[dict get $target stretch]} {
            dict set aside $name [Best $passers $name $costly]
        } else {
            error "no candidate that meets the binding rows meets $name; the best is\
                [lindex [Best $passers $name $costly] 0] [dict get $target unit]"
        }
    }
    while {1} {
        foreach candidate $passers {
            set ok 1
            foreach name $held {
                if {![Holds $candidate $name $costly]} {
                    set ok 0
                    break
                }
            }
            if {$ok} {
                return [list $candidate $aside]
            }
        }
        set name [lindex $held end]
        set held [lrange $held 0 end-1]
        set holding {}
        foreach candidate $passers {
            set ok 1
            foreach other $held {
                set ok [expr {$ok && [Holds $candidate $other $costly]}]
            }
            if {$ok} {
                lappend holding $candidate
            }
        }
        dict set aside $name [Best $holding $name $costly]
    }
}

proc platiq::size::Holds {candidate name targets} {
    foreach failure [failures [dict get $candidate result] $targets] {
        if {[lindex $failure 0] in [list $name model]} {
            return 0
        }
    }
    return 1
}

# Best worst-case figure of a row over the candidates, with its corner and
# the candidate's area, as {value where area}
proc platiq::size::Best {passers name targets} {
    set target [dict get $targets $name]
    set best {}
    foreach candidate $passers {
        set result [dict get $candidate result]
        if {[dict exists $result error]} {
            continue
        }
        lassign [dict get $result worst [dict get $target key]] value where
        if {$value eq ""} {
            continue
        }
        if {$best eq "" || ([dict get $target sense] eq "min" ? $value > [lindex $best 0] : $value < [lindex $best 0])} {
            set best [list $value $where [dict get $candidate area_um2]]
        }
    }
    return $best
}

# End of the supported input range in uA, the input range row's limit
proc platiq::size::range_end {spec} {
    return [dict get [platiq::spec::row $spec range.max_input_ua] min]
}

proc platiq::size::typical {corners} {
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "tt" && [dict get $corner res] eq "typ"} {
            return $corner
        }
    }
    error "the specification has no typical corner (process tt, typical resistors)"
}

proc platiq::size::Describe {candidate} {
    set chosen [dict get $candidate chosen]
    return "L [dict get $chosen length] um, gm/ID [dict get $chosen gm_id] /V,\
        [dict get $chosen units] x [dict get $chosen unit_um] um, Rfb [dict get $candidate feedback ohm] Ohm"
}

proc platiq::size::Failure {failure targets} {
    lassign $failure name value bound where
    if {$name eq "model"} {
        return "no prediction: $value"
    }
    set target [dict get $targets $name]
    set unit [dict get $target unit]
    set need [expr {[dict get $target sense] eq "min" ? "at least" : "at most"}]
    return [format "%s is %.4g %s at %s, needs %s %.4g %s with margin (limit %s), short by %.3g %s" \
        $name $value $unit $where $need $bound $unit [dict get $target limit] \
        [expr {abs($bound - $value)}] $unit]
}

proc platiq::size::Rejections {rejected} {
    set lines {}
    foreach rejection $rejected {
        lassign $rejection length gm_id reason
        lappend lines "  L $length um, gm/ID $gm_id /V: $reason"
    }
    return [join $lines \n]
}

# Resistance at a corner over its drawn value, for a resistor near ohm
proc platiq::size::Ratio {ohm width corner {kind {}}} {
    if {$kind eq ""} {
        set kind [platiq::kit::default_resistor]
    }
    return [expr {[platiq::kit::resistor_ohm $kind $ohm $width [dict get $corner res] [dict get $corner temp]] / double($ohm)}]
}

# Load resistance times device width for each length and gm/ID, at the
# dark bias at tt
proc platiq::size::Starts {choices typical} {
    variable nmos
    set vdd [dict get $typical vdd]
    set starts {}
    set rejected {}
    Use $nmos [dict get $typical condition]
    foreach length [dict get $choices search lengths] {
        foreach gm_id [dict get $choices search gm_id] {
            # gate and drain meet at the dark bias, so VDS follows VGS
            if {[catch {
                set vds 1.0
                for {set step 0} {$step < 6} {incr step} {
                    set point [platiq::tables::bias $length $gm_id $vds 0]
                    set vds [dict get $point vgs]
                }
            } message]} {
                lappend rejected [list $length $gm_id $message]
                continue
            }
            set product [expr {($vdd - $vds) / [dict get $point id_density]}]
            lappend starts [dict create length $length gm_id $gm_id product $product per_um {}]
        }
    }
    return [dict create starts $starts rejected $rejected]
}

# Dark bias per um of width at every corner, with the load part's kind and
# width at that corner
proc platiq::size::PerUm {starts corners load} {
    variable nmos
    set rejected {}
    set conditions {}
    dict for {name corner} $corners {
        dict lappend conditions [dict get $corner condition] $name
    }
    dict for {condition names} $conditions {
        Use $nmos $condition
        set kept {}
        foreach start $starts {
            if {[catch {
                foreach name $names {
                    set corner [dict get $corners $name]
                    set ratio [Ratio 2000 [dict get $load w] $corner [dict get $load kind]]
                    set conductance [expr {1.0 / ([dict get $start product] * $ratio)}]
                    lassign [Bias [dict get $start length] 1.0 1e9 $conductance [dict get $corner vdd] 0] vin
                    set point [platiq::tables::lookup [dict get $start length] $vin $vin 0 1.0]
                    dict set start per_um $name [dict merge $point [dict create load $conductance]]
                }
            } message]} {
                lappend rejected [list [dict get $start length] [dict get $start gm_id] $message]
                continue
            }
            lappend kept $start
        }
        set starts $kept
    }
    return [dict create starts $starts rejected $rejected]
}

# Width and feedback resistor for one start. Rfb meets the Zt bound at the
# low-resistor corners, and the width is the least whose exact response meets
# the bandwidth and peaking bounds at the high-resistor corners, with the
# gate and Miller capacitance of that width in C_T. Rfb loads the amplifier,
# so the two are repeated until C_T settles.
proc platiq::size::Settle {start choices corners targets feedback} {
    set zt [expr {10 ** ([dict get [Target $targets ac.zt_dbohm] bound] / 20.0)}]
    set bounds [dict create \
        bandwidth [expr {[dict get [Target $targets ac.bw_mhz] bound] * 1e6}] \
        peaking [dict get [Target $targets ac.peaking_db] bound] \
        cpd [platiq::design::photodiode_cap $choices] \
        cload [expr {[dict get $choices output_load_ff] * 1e-15}]]
    set resistor_w [dict get $feedback w]
    set kind [dict get $feedback kind]
    set settle [expr {[dict get $choices search settle_percent] / 100.0}]

    set low {}
    set high {}
    dict for {name corner} $corners {
        if {[dict get $corner res] eq "bcs"} {
            lappend low $name
        } elseif {[dict get $corner res] eq "wcs"} {
            lappend high $name
        }
    }
    if {[llength $low] == 0 || [llength $high] == 0} {
        error "the specification needs corners with low (bcs) and high (wcs) resistors"
    }

    set width 50.0
    set rfb $zt
    set ct 0.0
    for {set step 1} {$step <= 40} {incr step} {
        # Rfb from the Zt bound at each low-resistor corner
        set needed 0.0
        foreach name $low {
            set ratio [Ratio 5000 $resistor_w [dict get $corners $name] $kind]
            set a0 [Gain [dict get $start per_um $name] $width [expr {$rfb * $ratio}]]
            set needed [expr {max($needed, $zt / ($ratio * $a0 / ($a0 + 1)))}]
        }
        set rfb $needed

        # least width for the bandwidth at each high-resistor corner
        set widest 0.0
        foreach name $high {
            set rf [expr {$rfb * [Ratio 5000 $resistor_w [dict get $corners $name] $kind]}]
            set widest [expr {max($widest, [LeastWidth [dict get $start per_um $name] $rf $bounds $name])}]
        }
        set largest 0.0
        foreach name $high {
            set rf [expr {$rfb * [Ratio 5000 $resistor_w [dict get $corners $name] $kind]}]
            set largest [expr {max($largest, [lindex [Loop [dict get $start per_um $name] $widest $rf $bounds] 2])}]
        }
        if {$ct > 0 && abs($largest - $ct) / $ct < $settle && abs($widest - $width) / $width < $settle} {
            return [dict merge $start [dict create width $widest feedback $rfb ct $largest steps $step]]
        }
        set width $widest
        set ct $largest
    }
    error "C_T did not settle in 40 steps"
}

proc platiq::size::Gain {per_um width rf} {
    set gm [expr {[dict get $per_um gm] * $width}]
    set conductance [expr {([dict get $per_um gds] + [dict get $per_um load]) * $width + 1.0 / $rf}]
    return [expr {$gm / $conductance}]
}

# A0, tau and C_T of a half of the given width
proc platiq::size::Loop {per_um width rf bounds} {
    set a0 [Gain $per_um $width $rf]
    set conductance [expr {([dict get $per_um gds] + [dict get $per_um load]) * $width + 1.0 / $rf}]
    set tau [expr {([dict get $bounds cload] + [dict get $per_um cdd] * $width) / $conductance}]
    set ct [expr {[dict get $bounds cpd] + $width * ([dict get $per_um cgg] + [dict get $per_um cgd] * $a0)}]
    return [list $a0 $tau $ct]
}

proc platiq::size::Meets {per_um width rf bounds} {
    lassign [Loop $per_um $width $rf $bounds] a0 tau ct
    lassign [response $a0 $tau $rf $ct] bandwidth peaking
    return [expr {$bandwidth >= [dict get $bounds bandwidth] && $peaking <= [dict get $bounds peaking]}]
}

# Least width whose exact response meets the bounds, on a 5% ladder from
# 0.5 um and then halved down to 0.1%
proc platiq::size::LeastWidth {per_um rf bounds corner} {
    set below {}
    set best {0 0}
    for {set width 0.5} {$width < 5000} {set width [expr {$width * 1.05}]} {
        if {[Meets $per_um $width $rf $bounds]} {
            if {$below eq ""} {
                return $width
            }
            set above $width
            for {set step 0} {$step < 8} {incr step} {
                set middle [expr {($below + $above) / 2}]
                if {[Meets $per_um $middle $rf $bounds]} {
                    set above $middle
                } else {
                    set below $middle
                }
            }
            return $above
        }
        set below $width
        lassign [Loop $per_um $width $rf $bounds] a0 tau ct
        set reached [lindex [response $a0 $tau $rf $ct] 0]
        if {$reached > [lindex $best 0]} {
            set best [list $reached $width $a0 $ct]
        }
    }
    lassign $best reached width a0 ct
    error [format "bw_3db at %s: the most that any width reaches is %.1f MHz at %.4g um, needs at least %.1f MHz with margin, short by %.3g MHz (A0 %.2f, C_T %.3f pF, equation 6.4 gives %.1f MHz)" \
        $corner [expr {$reached / 1e6}] $width [expr {[dict get $bounds bandwidth] / 1e6}] \
        [expr {([dict get $bounds bandwidth] - $reached) / 1e6}] $a0 [expr {$ct * 1e12}] \
        [expr {($a0 + 1) / (2 * acos(-1) * $rf * $ct) / 1e6}]]
}

# Sizings for one settled start: each finger width, with the least number
# of units that reaches the width and extra_units more. The taps, the
# switched loads and the threshold come later, from Variants.
proc platiq::size::Candidates {sized choices step feedback load} {
    set fingers [dict get $choices input ng]
    set least_width [expr {max([dict get $sized width], [WindowWidth $sized $choices $step])}]
    set result {}
    foreach finger [dict get $choices search finger_um] {
        set unit [expr {$fingers * $finger}]
        set least [expr {max(1, int(ceil($least_width / $unit - 1e-9)))}]
        for {set units $least} {$units <= $least + [dict get $choices search extra_units]} {incr units} {
            set width [expr {$unit * $units}]
            set sizing [dict create \
                cell [dict get $choices cell] \
                input [dict create w [Clean $unit] l [dict get $sized length] ng $fingers m $units] \
                feedback [dict merge $feedback [dict create ohm [expr {int(ceil([dict get $sized feedback] / 10.0) * 10)}]]] \
                load [dict merge $load [dict create ohm [expr {int(round([dict get $sized product] / $width))}]]] \
                taps {} \
                inverter [dict get $choices inverter] \
                photodiode [dict get $choices photodiode] \
                output_load_ff [dict get $choices output_load_ff] \
                window_high_v {} \
                detector_offset_v [dict get $choices detector_offset_v] \
                range_end_ua [dict get $choices range_end_ua] \
                chosen [dict create length [dict get $sized length] gm_id [dict get $sized gm_id] \
                    finger_um $finger units $units unit_um [Clean $unit]] \
                plan [dict create product [dict get $sized product] step $step taps [dict get $choices taps] mends 0]]
            lappend result $sizing
        }
    }
    return $result
}

# A core with enough units to hold the second tap's window at tt and at the
# lowest supply, with the most load current and the least step that any
# variant gives. A core that runs out of bias there is given half as many
# units again, at most three times, because every variant of it would fail
# the same way.
proc platiq::size::Screen {core choices corners typical} {
    variable nmos
    set best [dict create \
        share [tcl::mathfunc::max {*}[dict get $choices search load_share]] \
        switch_um [tcl::mathfunc::max {*}[dict get $choices search load_switch_um]] \
        threshold [tcl::mathfunc::min {*}[dict get $choices search window_high_v]]]
    set weights {}
    set drop Inf
    foreach profile [dict get $choices search step_weights] {
        set total [expr {[tcl::mathop::+ {*}$profile] / 3.0}]
        set sum [expr {([lindex $profile 0] + [lindex $profile 1]) / $total}]
        if {$sum < $drop} {
            set drop $sum
            set weights $profile
        }
    }
    set names [list [dict get $typical name]]
    set lowest [dict get [Lowest $corners] name]
    if {$lowest ni $names} {
        lappend names $lowest
    }

    for {set round 0} {$round <= 3} {incr round} {
        set variant [lindex [lindex [Variants $core $choices] 0 1] 0]
        set rules [dict get $choices taps loadswitch]
        dict set variant plan share [dict get $best share]
        dict set variant plan loadswitch [dict create w [dict get $best switch_um] l [dict get $rules l] \
            ng [expr {int(ceil([dict get $best switch_um] / double([dict get $rules finger_um]) - 1e-9))}] m 1]
        dict set variant plan weights $weights
        dict set variant window_high_v [dict get $best threshold]
        set variant [lindex [prepare [list $variant] $typical 1] 0]
        if {[dict exists $variant prepare_error]} {
            error [dict get $variant prepare_error]
        }
        set threshold [expr {[dict get $best threshold] + [dict get $variant detector_offset_v]}]
        set starved ""
        foreach name $names {
            set corner [dict get $corners $name]
            Use $nmos [dict get $corner condition]
            set switches [dict get $variant switches]
            lassign [Operating $variant $corner 2 0 {} $switches] dark switches
            if {[catch {Edge $variant $corner 2 $dark $switches $threshold} message]} {
                if {![string match "*no bias point*" $message]} {
                    error $message
                }
                set starved $message
                break
            }
        }
        if {$starved eq ""} {
            return $core
        }
        set units [dict get $core input m]
        set core [Units $core [expr {$units + max(1, $units / 2)}]]
    }
    error "[dict get $core input m] units still starve: $starved"
}

# Least width at which the input device can carry the top of the second
# tap's window at tt. There the photocurrent is at least the lowest
# threshold over that setting's small-signal Zt, and the load current is at
# most the dark current with every switched load of the largest share, so a
# narrower device runs out of bias before its edge whatever the taps.
proc platiq::size::WindowWidth {sized choices step} {
    set typical [dict get $sized typical]
    set per_um [dict get $sized per_um $typical]
    set threshold [expr {[tcl::mathfunc::min {*}[dict get $choices search window_high_v]]
        + [dict get $choices detector_offset_v]}]
    set drop Inf
    foreach weights [dict get $choices search step_weights] {
        set total [expr {[tcl::mathop::+ {*}$weights] / 3.0}]
        set drop [expr {min($drop, $step * ([lindex $weights 0] + [lindex $weights 1]) / $total)}]
    }
    set share [tcl::mathfunc::max {*}[dict get $choices search load_share]]
    set rfb [dict get $sized feedback]
    set a0 [Gain $per_um [dict get $sized width] $rfb]
    set zt [expr {$rfb * $a0 / ($a0 + 1) / 10 ** ($drop / 20.0)}]
    return [expr {$threshold / $zt / ([dict get $per_um id] * (1 + 2 * $share))}]
}

# Every combination of switched-load share, load switch, step weights and
# the kinds of the tap and switched-load resistors for one sizing, each at
# the narrowest width of its role and the first threshold. Returns groups
# that differ only where the area floor does not look (step weights and the
# tap resistors' kind), each as {floor sizings}.
proc platiq::size::Variants {sizing choices} {
    set rules [dict get $choices taps loadswitch]
    set groups {}
    foreach share [dict get $choices search load_share] {
        foreach switch_um [dict get $choices search load_switch_um] {
            set count [expr {int(ceil($switch_um / double([dict get $rules finger_um]) - 1e-9))}]
            set loadswitch [dict create w $switch_um l [dict get $rules l] ng $count m 1]
            foreach switched [dict get $choices resistors switched_load kinds] {
                set group {}
                foreach weights [dict get $choices search step_weights] {
                    foreach tap [dict get $choices resistors tap kinds] {
                        set variant $sizing
                        dict set variant plan share $share
                        dict set variant plan loadswitch $loadswitch
                        dict set variant plan weights $weights
                        dict set variant plan parts tap [dict create kind $tap w [lindex [dict get $choices resistors tap w] 0]]
                        dict set variant plan parts switched_load [dict create kind $switched \
                            w [lindex [dict get $choices resistors switched_load w] 0]]
                        dict set variant plan widths {load 0 switched_load 0}
                        dict set variant plan threshold 0
                        dict set variant window_high_v [lindex [dict get $choices search window_high_v] 0]
                        dict set variant chosen load_share $share
                        dict set variant chosen load_switch_um $switch_um
                        dict set variant chosen step_weights $weights
                        lappend group $variant
                    }
                }
                lappend groups [list [Floor [LoadTaps [lindex $group 0]]] $group]
            }
        }
    }
    return $groups
}

# Least area that any sizing of a group can have before its taps are sized:
# each tap's feedback resistor as short as the kit draws it and its
# switches one finger of the smallest width
proc platiq::size::Floor {sizing} {
    foreach tap {1 2 3} {
        set part [dict get $sizing taps $tap feedback]
        set kind [dict get $part kind]
        set width [dict get $part w]
        set shortest [lindex [platiq::kit::resistor_minimum $kind] 0]
        dict set sizing taps $tap feedback ohm [expr {[platiq::kit::head_resistance $kind $width]
            + [platiq::kit::sheet_resistance $kind typ] * ($shortest + 0.005) / [platiq::kit::resistor_width $kind $width]}]
        foreach kind {nswitch pswitch} {
            set rule [dict get $sizing plan taps $kind]
            dict set sizing taps $tap $kind [dict create w 0.3 l [dict get $rule l] ng 1 m 1]
        }
    }
    return [area $sizing]
}

proc platiq::size::Clean {value} {
    set text [format %.6g $value]
    return $text
}

# Taps at tt and then every corner, for a list of candidates held in the
# caller's variable; returns the results in the same order
proc platiq::size::Evaluate {name corners typical} {
    upvar 1 $name candidates
    set candidates [prepare $candidates $typical 1]
    return [evaluate $candidates $corners]
}

# A changed candidate for the rows it misses, or nothing when a missed row
# is not one that the sizer can mend
proc platiq::size::Mend {candidate failed targets} {
    set original $candidate
    foreach failure $failed {
        lassign $failure name value bound
        if {$name eq "model"} {
            # A setting that runs out of bias before its edge needs more
            # current, so the input device gets half as many units again
            if {![string match "*has no bias point*" $value]} {
                return {}
            }
            set units [dict get $candidate input m]
            set units [expr {$units + max(1, $units / 2)}]
            return [Units $candidate $units]
        }
        switch -- [dict get $targets $name figure] {
            ac.zt_dbohm {
                set ohm [dict get $candidate feedback ohm]
                set ohm [expr {int(ceil($ohm * 10 ** (($bound - $value) / 20.0) * 1.002 / 10.0) * 10)}]
                dict set candidate feedback ohm $ohm
            }
            ac.bw_mhz - ac.bw_worst_tap_mhz {
                set units [dict get $candidate input m]
                set more [expr {max(1, int(ceil($units * ($bound / $value - 1))))}]
                set units [expr {max($units + $more, [dict get $candidate input m])}]
                set candidate [Units $candidate $units]
            }
            ac.gain_range_db {
                dict set candidate plan step [expr {[dict get $candidate plan step] + ($bound - $value) / 3.0 + 0.01}]
            }
            range.max_input_ua - pam4.level_error_pct {
                # the half runs short of current at the top of a window, so
                # it gets one unit more, and only one when both rows miss,
                # because the supply row leaves little room above
                if {![info exists grown]} {
                    set grown 1
                    set candidate [Units $candidate [expr {[dict get $candidate input m] + 1}]]
                }
            }
            mc.offset_mv {
                # wider resistors, from Successors
            }
            default {
                return {}
            }
        }
    }
    if {$candidate eq $original} {
        return {}
    }
    return $candidate
}

# A candidate with another number of input units, its load scaled to keep
# the current density
proc platiq::size::Units {candidate units} {
    dict set candidate input m $units
    dict set candidate chosen units $units
    set width [expr {[dict get $candidate input w] * $units}]
    dict set candidate load ohm [expr {int(round([dict get $candidate plan product] / $width))}]
    return $candidate
}

# On-resistance of the switched loads and of the taps' switch paths, and the
# capacitance that the open switches add to the output, for each sizing; with
# taps set, the tap resistors and switches are sized first. All are taken at
# tt: the load switch fully on, the nmos of a transmission gate at the dark
# bias of its setting (its pmos, with about 2 V of body bias, lies outside the
# table and is left out, which overstates the path a little), and the open
# switches at one off-state point of each table. The tables go pmos, nmos,
# pmos, so each is loaded once.
proc platiq::size::prepare {sizings typical {taps 0}} {
    variable nmos
    variable pmos
    set condition [dict get $typical condition]

    Use $pmos $condition
    set prepared {}
    foreach sizing $sizings {
        if {$taps} {
            set sizing [LoadTaps $sizing]
        }
        set switches [dict create tap {} tap_ac {} load {} load_ac {} cout 0.0]
        foreach tap {1 2 3} {
            set size [dict get $sizing taps $tap loadswitch]
            set point [platiq::tables::lookup [dict get $size l] [dict get $typical vdd] 0.05 0 [Width $size]]
            foreach kind {load load_ac} {
                dict set switches $kind $tap [expr {1.0 / [dict get $point gds]}]
            }
            dict set switches tap $tap 0.0
            dict set switches tap_ac $tap 0.0
        }
        dict set sizing switches $switches
        lappend prepared $sizing
    }

    Use $nmos $condition
    set sizings $prepared
    set prepared {}
    foreach sizing $sizings {
        if {[catch {
            if {$taps} {
                set sizing [SizeTaps $sizing $typical [dict get $sizing plan step]]
            } else {
                set sizing [TapSwitches $sizing $typical]
            }
        } message]} {
            dict set sizing prepare_error $message
        }
        lappend prepared $sizing
    }

    Use $pmos $condition
    set sizings $prepared
    set prepared {}
    foreach sizing $sizings {
        if {![dict exists $sizing prepare_error]} {
            set cout [dict get $sizing switches cout]
            foreach tap {1 2 3} {
                set size [dict get $sizing taps $tap pswitch]
                set point [platiq::tables::lookup [dict get $size l] 0 0.05 1 [Width $size]]
                set cout [expr {$cout + [dict get $point cdd]}]
            }
            dict set sizing switches cout $cout
        }
        lappend prepared $sizing
    }
    return $prepared
}

# Switched loads and load switches, before the tap resistors are known
proc platiq::size::LoadTaps {sizing} {
    set plan [dict get $sizing plan]
    set switched [dict get $plan parts switched_load]
    set ohm [expr {int(round([dict get $sizing load ohm] / [dict get $plan share]))}]
    foreach tap {1 2 3} {
        dict set sizing taps $tap [dict create \
            feedback [dict merge [dict get $plan parts tap] [dict create ohm [dict get $sizing feedback ohm]]] \
            nswitch {} pswitch {} \
            load [dict merge $switched [dict create ohm $ohm]] \
            loadswitch [dict get $plan loadswitch]]
    }
    return $sizing
}

# The dark bias at tt of each setting, where the tap switches are looked up
proc platiq::size::SettingBias {sizing typical setting} {
    set switches [dict get $sizing switches]
    set input [dict get $sizing input]
    lassign [Network $sizing $switches $typical $setting] rf load
    lassign [Bias [dict get $input l] [Width $input] $rf $load [dict get $typical vdd] 0] vin
    return $vin
}

# VSB at which a switch is looked up in the loaded table. Past the table's
# last VSB it is taken there, which understates the switch's on-resistance
# by the body effect of the rest.
proc platiq::size::Body {vsb} {
    set last [lindex [platiq::tables::axis vsb] end]
    return [expr {min($vsb, $last)}]
}

proc platiq::size::TapSwitches {sizing typical} {
    foreach tap {1 2 3} {
        set vin [SettingBias $sizing $typical $tap]
        set size [dict get $sizing taps $tap nswitch]
        set on [Gate $size [dict get $sizing taps $tap pswitch] [dict get $typical condition] [dict get $typical vdd] $vin]
        foreach kind {tap tap_ac} {
            dict set sizing switches $kind $tap $on
        }
        set point [platiq::tables::lookup [dict get $size l] 0 0.05 0.5 [Width $size]]
        dict set sizing switches cout [expr {[dict get $sizing switches cout] + [dict get $point cdd]}]
    }
    return $sizing
}

# Tap resistors for equal steps of Zt in the dark at tt. In the dark no
# current flows in the feedback paths, so the bias of a setting does not
# depend on its tap resistor, and Zt = gm Rf^2 / (1 + (g0 + gm) Rf) can be
# solved for the feedback resistance Rf that a step needs.
proc platiq::size::SizeTaps {sizing typical step} {
    set rules [dict get $sizing plan taps]
    set vdd [dict get $typical vdd]
    set zt0 [dict get [Half $sizing [dict get $sizing switches] $typical 0 0] zt_ohm]
    set previous [lindex [Network $sizing [dict get $sizing switches] $typical 0] 0]
    set weights [dict get $sizing plan weights]
    set total [expr {[tcl::mathop::+ {*}$weights] / 3.0}]
    set down 0.0
    foreach tap {1 2 3} weight $weights {
        set down [expr {$down + $step * $weight / $total}]
        set target [expr {$zt0 / 10 ** ($down / 20.0)}]
        set half [Half $sizing [dict get $sizing switches] $typical $tap 0]
        set input [dict get $sizing input]
        set point [platiq::tables::lookup [dict get $input l] [dict get $half vin] [dict get $half vout] 0 [Width $input]]
        lassign [Network $sizing [dict get $sizing switches] $typical $tap] - load
        set gm [dict get $point gm]
        set g0 [expr {$load + [dict get $point gds]}]
        set rf [expr {($target * ($g0 + $gm) + sqrt(($target * ($g0 + $gm)) ** 2 + 4 * $gm * $target)) / (2 * $gm)}]
        if {$rf >= $previous} {
            error "tap $tap needs no path for a [format %.2f [expr {$step * $weight / $total}]] dB step"
        }
        set path [expr {1.0 / (1.0 / $rf - 1.0 / $previous)}]

        # nmos switch for its share of the path, fingers of at most finger_um
        set vin [dict get $half vin]
        set nrule [dict get $rules nswitch]
        set unit [platiq::tables::lookup [dict get $nrule l] [expr {$vdd - $vin}] 0.05 [Body $vin] 1.0]
        set wanted [expr {max(1.0, 1.0 / ([dict get $unit gds] * [dict get $nrule share] * $path))}]
        set nswitch [Fingers $wanted [dict get $nrule l] [dict get $nrule finger_um]]
        set prule [dict get $rules pswitch]
        set pswitch [Fingers [expr {[dict get $prule ratio] * [Width $nswitch]}] [dict get $prule l] [dict get $nrule finger_um]]
        set on [Gate $nswitch $pswitch [dict get $typical condition] $vdd $vin]
        set ohm [expr {int(round($path - $on))}]
        if {$ohm <= 200} {
            error "tap $tap leaves [format %.0f $ohm] Ohm beside its switch"
        }

        dict set sizing taps $tap feedback ohm $ohm
        dict set sizing taps $tap nswitch $nswitch
        dict set sizing taps $tap pswitch $pswitch
        dict set sizing switches tap $tap $on
        dict set sizing switches tap_ac $tap $on
        set point [platiq::tables::lookup [dict get $nrule l] 0 0.05 0.5 [Width $nswitch]]
        dict set sizing switches cout [expr {[dict get $sizing switches cout] + [dict get $point cdd]}]
        set previous [lindex [Network $sizing [dict get $sizing switches] $typical $tap] 0]
    }
    return $sizing
}

# A transistor of at least width um in fingers of at most finger um, each
# on the 50 nm grid
proc platiq::size::Fingers {width length finger} {
    set count [expr {int(ceil(double($width) / $finger - 1e-9))}]
    set each [expr {ceil(double($width) / $count / 0.05 - 1e-9) * 0.05}]
    return [dict create w [Clean [expr {$each * $count}]] l $length ng $count m 1]
}

# Predictions for a given sizing, such as a hand design
proc platiq::size::predict {sizing corners} {
    set prepared [prepare [list $sizing] [typical $corners]]
    return [lindex [evaluate $prepared $corners] 0]
}

# The sizing file

proc platiq::size::text {cell outcome targets} {
    set sizing [dict get $outcome sizing]
    set chosen [dict get $outcome chosen]
    set result [dict get $outcome result]
    set lines [list \
        "# Written by bin/platiq size $cell from designs/$cell/design.tcl, signoff/$cell.limits.toml and the gm/ID tables; do not edit" \
        [format "# Least area that meets %s with margin, found after %d evaluations in area order" \
            [expr {[dict size [dict get $outcome aside]] ? "the binding rows and every row that a candidate met" : "every row"}] \
            [dict get $outcome evaluated]]]
    foreach line [Notes $outcome $targets] {
        lappend lines "# [string toupper [string index $line 0]][string range $line 1 end]"
    }
    lappend lines "" "set design \{" "    cell $cell" ""
    foreach key {input feedback load} {
        lappend lines "    $key \{[dict get $sizing $key]\}"
    }
    lappend lines "" "    taps \{"
    foreach tap {1 2 3} {
        lappend lines "        $tap \{"
        foreach key {feedback nswitch pswitch load loadswitch} {
            lappend lines "            $key \{[dict get $sizing taps $tap $key]\}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "" "    inverter \{"
    foreach key {nmos pmos} {
        lappend lines "        $key \{[dict get $sizing inverter $key]\}"
    }
    lappend lines "    \}" "" \
        "    photodiode \{[dict get $sizing photodiode]\}" \
        "    output_load_ff [dict get $sizing output_load_ff]" \
        "    window_high_v [dict get $sizing window_high_v]" \
        "    detector_offset_v [dict get $sizing detector_offset_v]" \
        "    range_end_ua [dict get $sizing range_end_ua]" "" \
        "    chosen \{$chosen\}" "" \
        "    predicted \{" \
        [format "        area_um2 %.0f" [dict get $result area_um2]]
    dict for {name figures} [dict get $result corners] {
        lappend lines "        $name \{"
        foreach state {dark lit} {
            set values {}
            dict for {key value} [dict get $figures $state] {
                lappend values $key [Round $value]
            }
            lappend lines "            $state \{$values\}"
        }
        foreach key {edges_ua zt_setting_dbohm idd_setting_ma} {
            lappend lines "            $key \{[lmap value [dict get $figures $key] {Round $value}]\}"
        }
        foreach key {gain_range_db bw_worst_tap_mhz peaking_worst_tap_db reach_ua pam4_pct} {
            lappend lines "            $key [Round [dict get $figures $key]]"
        }
        if {[dict exists $figures offset_setting_mv]} {
            lappend lines "            offset_setting_mv \{[lmap value [dict get $figures offset_setting_mv] {Round $value}]\}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

proc platiq::size::Round {value} {
    return [format %.4g $value]
}
