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
    }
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
        if {[llength $margin] != 2 || ![string is double -strict [lindex $margin 0]]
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
                error "$path: 'search $key' holds '$value', not a positive number"
            }
        }
    }
    platiq::design::Count $choices {search candidates} $path
    platiq::design::Number $choices {search settle_percent} $path
    set extra [platiq::design::Value $choices {search extra_units} $path]
    if {![string is integer -strict $extra] || $extra < 0} {
        error "$path: 'search extra_units' is '$extra', not a whole number"
    }
    platiq::design::Count $choices {input ng} $path
    platiq::design::Number $choices resistor_w $path
    platiq::design::Number $choices {taps load_share} $path
    foreach key {l finger_um share} {
        platiq::design::Number $choices [list taps nswitch $key] $path
    }
    foreach key {l ratio} {
        platiq::design::Number $choices [list taps pswitch $key] $path
    }
    platiq::design::Transistor $choices {taps loadswitch} $path
    platiq::design::Transistor $choices {inverter nmos} $path
    platiq::design::Transistor $choices {inverter pmos} $path
    platiq::design::Number $choices {photodiode diameter_um} $path
    platiq::design::Number $choices {photodiode cap_ff_per_um2} $path
    platiq::design::Number $choices output_load_ff $path
    platiq::design::Number $choices window_high_v $path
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
        dict set targets $name [dict create figure $figure key [dict get $figures $figure key] \
            sense $sense limit $limit bound $bound unit [dict get $row unit] \
            stretch [dict get $row stretch]]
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

    return [dict create vdd $vdd vin $vin vout $vout id [dict get $point id] gm $gm a0 $a0 \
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
    foreach setting $settings {
        lassign [Operating $sizing $corner $setting 0 {} $switches] dark switches
        dict set states $setting dark $dark
        dict set states $setting supply [lindex [Operating $sizing $corner $setting 0 3.3 $switches] 0]

        # Each setting is judged lit at its step-down edge, within the
        # supported range, and the last at the end of that range
        set edge Inf
        if {$setting < [lindex $settings end]} {
            lassign [Edge $sizing $corner $setting $dark $switches $threshold] edge lit
            lappend edges [expr {$edge * 1e6}]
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
# VDS of 50 mV, below which a switch is taken at 50 mV. Both devices of a
# transmission gate can see more than the table's last VSB of 1 V (the nmos
# source near the output, the pmos source that far below vdd), and there they
# are looked up at 1 V, which understates the gate's resistance.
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
    lassign [Chord $nmos $condition $nswitch [expr {min($vdd - $source, 3.3)}] $drop [Body $source]] nchord nsmall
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

# Chord resistance and 1/gds of a switch at a VGS, VDS and VSB
proc platiq::size::Chord {device condition size vgs vds vsb} {
    Use $device $condition
    set vds [expr {max(abs($vds), 0.05)}]
    set point [platiq::tables::lookup [dict get $size l] $vgs $vds $vsb [Width $size]]
    return [list [expr {$vds / [dict get $point id]}] [expr {1.0 / [dict get $point gds]}]]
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

# Least area among passing candidates; ties go to the earlier one
proc platiq::size::least {candidates} {
    set best {}
    foreach candidate $candidates {
        if {$best eq "" || [dict get $candidate area_um2] < [dict get $best area_um2]} {
            set best $candidate
        }
    }
    return $best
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
# upper head, as the kit's PCells draw it. The DRC deck wants the body at
# least 0.5 um wide and long (Rppd.a and Rppd.e, Rhi.a and Rhi.f).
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
    foreach {what value} [list width $width length $length] {
        if {$value < 0.5} {
            error "$name: a $kind body $value um in $what cannot be drawn, the kit's rules want at least 0.5 um"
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
    puts [format "size: wrote %s, L %s um, gm/ID %s /V, %d x %s um, area %.0f um2 (%d of %d candidates meet every row)" \
        $path [dict get $chosen length] [dict get $chosen gm_id] [dict get $chosen units] \
        [dict get $chosen unit_um] [lindex [dict get $outcome result worst area_um2] 0] \
        [dict get $outcome passing] [dict get $outcome evaluated]]
    if {[dict get $outcome unpredicted]} {
        puts "size: [dict get $outcome unpredicted] candidates had no prediction (no bias point or no edge at some corner)"
    }
    set spans {}
    dict for {setting extremes} [edge_extremes [dict get $outcome result]] {
        lassign $extremes least low greatest high
        lappend spans [format "setting %d %.1f (%s) to %.1f (%s)" $setting $least $low $greatest $high]
    }
    puts "size: step-down edges in uA over the corners, [join $spans {, }]"
    return $path
}

proc platiq::size::search {choices corners targets} {
    variable nmos
    set typical [typical $corners]

    # The tables hold a few lengths and a lookup takes the nearest, so a
    # length between them would be drawn other than it was predicted
    set listed [platiq::tables::lengths $nmos]
    foreach length [dict get $choices search lengths] {
        if {[lsearch -real $listed $length] < 0} {
            error "search length $length um is not a length of the gm/ID tables ([join $listed {, }] um)"
        }
    }
    set limit [dict get $choices search candidates]

    set step [expr {[dict get [Target $targets ac.gain_range_db] bound] / 3.0}]

    # Operating point per um of width for each length and gm/ID, taken at tt
    # and carried to every corner with the load scaled by the same factor
    set starts [Starts $choices $corners $typical]
    set rejected [dict get $starts rejected]

    # Width and feedback resistor of each start, until C_T settles
    set candidates {}
    set left_out 0
    foreach start [dict get $starts starts] {
        if {[catch {Settle $start $choices $corners $targets} sized]} {
            lappend rejected [list [dict get $start length] [dict get $start gm_id] $sized]
            continue
        }
        foreach candidate [Candidates $sized $choices $step] {
            if {[llength $candidates] < $limit} {
                lappend candidates $candidate
            } else {
                incr left_out
            }
        }
    }
    if {$left_out} {
        puts "size: the search is bounded at $limit candidates, so $left_out more were not evaluated"
    }
    if {[llength $candidates] == 0} {
        error "no candidate is left to evaluate:\n[Rejections $rejected]"
    }

    # Taps at tt, then every corner. A candidate that misses only rows that
    # one of its values can mend is changed and evaluated again, at most
    # three times: a larger Rfb for Zt, more units for bandwidth, and larger
    # tap steps for the gain range.
    set results [Evaluate candidates $corners $typical]
    for {set round 0} {$round < 3} {incr round} {
        set again {}
        set index 0
        foreach candidate $candidates result $results {
            set mended [Mend $candidate [failures $result $targets] $targets]
            if {$mended ne ""} {
                dict set again $index $mended
            }
            incr index
        }
        if {[dict size $again] == 0} {
            break
        }
        set retry [dict values $again]
        set retried [Evaluate retry $corners $typical]
        foreach index [dict keys $again] candidate $retry result $retried {
            lset candidates $index $candidate
            lset results $index $result
        }
    }

    set passing {}
    set closest {}
    set unpredicted 0
    foreach candidate $candidates result $results {
        set failed [failures $result $targets]
        if {[dict exists $result error]} {
            incr unpredicted
        }
        if {[llength $failed] == 0} {
            lappend passing [dict merge $candidate [dict create result $result \
                area_um2 [dict get $result area_um2]]]
        } elseif {$closest eq "" || [Shortfall $failed] < [lindex $closest 2]} {
            set closest [list $candidate $failed [Shortfall $failed]]
        }
    }
    if {[llength $passing] == 0} {
        lassign $closest candidate failed
        set message "no candidate of [llength $candidates] meets every row with margin; the closest,\
            [Describe $candidate], misses:"
        foreach failure $failed {
            append message "\n  [Failure $failure $targets]"
        }
        if {[llength $rejected]} {
            append message "\nrejected before evaluation:\n[Rejections $rejected]"
        }
        error $message
    }
    set best [least $passing]
    return [dict create sizing [dict remove $best result area_um2 switches chosen plan] \
        switches [dict get $best switches] result [dict get $best result] \
        chosen [dict get $best chosen] passing [llength $passing] \
        evaluated [llength $candidates] unpredicted $unpredicted]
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
proc platiq::size::Ratio {ohm width corner} {
    set kind [platiq::kit::default_resistor]
    return [expr {[platiq::kit::resistor_ohm $kind $ohm $width [dict get $corner res] [dict get $corner temp]] / double($ohm)}]
}

proc platiq::size::Starts {choices corners typical} {
    variable nmos
    set width [dict get $choices resistor_w]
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
            # load resistance times device width, in Ohm um
            set product [expr {($vdd - $vds) / [dict get $point id_density]}]
            lappend starts [dict create length $length gm_id $gm_id product $product per_um {}]
        }
    }

    # Dark bias per um of width at every corner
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
                    set load [expr {1.0 / ([dict get $start product] * [Ratio 2000 $width $corner])}]
                    lassign [Bias [dict get $start length] 1.0 1e9 $load [dict get $corner vdd] 0] vin
                    set point [platiq::tables::lookup [dict get $start length] $vin $vin 0 1.0]
                    dict set start per_um $name [dict merge $point [dict create load $load]]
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
proc platiq::size::Settle {start choices corners targets} {
    set zt [expr {10 ** ([dict get [Target $targets ac.zt_dbohm] bound] / 20.0)}]
    set bounds [dict create \
        bandwidth [expr {[dict get [Target $targets ac.bw_mhz] bound] * 1e6}] \
        peaking [dict get [Target $targets ac.peaking_db] bound] \
        cpd [platiq::design::photodiode_cap $choices] \
        cload [expr {[dict get $choices output_load_ff] * 1e-15}]]
    set resistor_w [dict get $choices resistor_w]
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
            set ratio [Ratio 5000 $resistor_w [dict get $corners $name]]
            set a0 [Gain [dict get $start per_um $name] $width [expr {$rfb * $ratio}]]
            set needed [expr {max($needed, $zt / ($ratio * $a0 / ($a0 + 1)))}]
        }
        set rfb $needed

        # least width for the bandwidth at each high-resistor corner
        set widest 0.0
        foreach name $high {
            set rf [expr {$rfb * [Ratio 5000 $resistor_w [dict get $corners $name]]}]
            set widest [expr {max($widest, [LeastWidth [dict get $start per_um $name] $rf $bounds $name])}]
        }
        set largest 0.0
        foreach name $high {
            set rf [expr {$rfb * [Ratio 5000 $resistor_w [dict get $corners $name]]}]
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
    error [format "bw_3db at %s: the most that any width reaches is %.1f MHz at %.0f um, needs at least %.1f MHz with margin, short by %.3g MHz (A0 %.2f, C_T %.3f pF, equation 6.4 gives %.1f MHz)" \
        $corner [expr {$reached / 1e6}] $width [expr {[dict get $bounds bandwidth] / 1e6}] \
        [expr {([dict get $bounds bandwidth] - $reached) / 1e6}] $a0 [expr {$ct * 1e12}] \
        [expr {($a0 + 1) / (2 * acos(-1) * $rf * $ct) / 1e6}]]
}

# Sizings for one settled start: each finger width, with the least number
# of units that reaches the width and extra_units more
proc platiq::size::Candidates {sized choices step} {
    set fingers [dict get $choices input ng]
    set resistor_w [dict get $choices resistor_w]
    set result {}
    foreach finger [dict get $choices search finger_um] {
        set unit [expr {$fingers * $finger}]
        set least [expr {max(1, int(ceil([dict get $sized width] / $unit - 1e-9)))}]
        for {set units $least} {$units <= $least + [dict get $choices search extra_units]} {incr units} {
            set width [expr {$unit * $units}]
            set sizing [dict create \
                cell [dict get $choices cell] \
                input [dict create w [Clean $unit] l [dict get $sized length] ng $fingers m $units] \
                feedback [dict create ohm [expr {int(ceil([dict get $sized feedback] / 10.0) * 10)}] w $resistor_w] \
                load [dict create ohm [expr {int(round([dict get $sized product] / $width))}] w $resistor_w] \
                taps {} \
                inverter [dict get $choices inverter] \
                photodiode [dict get $choices photodiode] \
                output_load_ff [dict get $choices output_load_ff] \
                window_high_v [dict get $choices window_high_v] \
                detector_offset_v [dict get $choices detector_offset_v] \
                range_end_ua [dict get $choices range_end_ua] \
                chosen [dict create length [dict get $sized length] gm_id [dict get $sized gm_id] \
                    finger_um $finger units $units unit_um [Clean $unit]] \
                plan [dict create product [dict get $sized product] step $step taps [dict get $choices taps]]]
            lappend result $sizing
        }
    }
    return $result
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
    if {[llength $failed] == 0} {
        return {}
    }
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
            default {
                return {}
            }
        }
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
    set rules [dict get $sizing plan taps]
    set share [dict get $rules load_share]
    set load [dict get $sizing load]
    foreach tap {1 2 3} {
        dict set sizing taps $tap [dict create \
            feedback [dict create ohm [dict get $sizing feedback ohm] w [dict get $load w]] \
            nswitch {} pswitch {} \
            load [dict create ohm [expr {int(round([dict get $load ohm] / $share))}] w [dict get $load w]] \
            loadswitch [dict get $rules loadswitch]]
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

# Source-bulk voltage of a tap's nmos switch. Its source sits at the input,
# which can rise a little above the table's last VSB of 1 V when all loads
# are closed; there it is looked up at 1 V, which understates its
# on-resistance by the body effect of the rest.
proc platiq::size::Body {vin} {
    return [expr {min($vin, 1.0)}]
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
    foreach tap {1 2 3} {
        set target [expr {$zt0 / 10 ** ($tap * $step / 20.0)}]
        set half [Half $sizing [dict get $sizing switches] $typical $tap 0]
        set input [dict get $sizing input]
        set point [platiq::tables::lookup [dict get $input l] [dict get $half vin] [dict get $half vout] 0 [Width $input]]
        lassign [Network $sizing [dict get $sizing switches] $typical $tap] - load
        set gm [dict get $point gm]
        set g0 [expr {$load + [dict get $point gds]}]
        set rf [expr {($target * ($g0 + $gm) + sqrt(($target * ($g0 + $gm)) ** 2 + 4 * $gm * $target)) / (2 * $gm)}]
        if {$rf >= $previous} {
            error "tap $tap needs no path for a [format %.2f $step] dB step"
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
    set count [expr {int(ceil($width / $finger - 1e-9))}]
    set each [expr {ceil($width / $count / 0.05 - 1e-9) * 0.05}]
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
        [format "# Least area of %d candidates that meet every row with margin, out of %d evaluated" \
            [dict get $outcome passing] [dict get $outcome evaluated]] \
        "" "set design \{" "    cell $cell" ""]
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
        foreach key {gain_range_db bw_worst_tap_mhz peaking_worst_tap_db} {
            lappend lines "            $key [Round [dict get $figures $key]]"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

proc platiq::size::Round {value} {
    return [format %.4g $value]
}
