# PDK paths, device names and model corners

# A dict literal holds no comments, so they stand here. mismatch names the
# files of the local mismatch parameters, .param PREFIX_NAME_mm lines for the
# MOS devices and the r3_cmc parameters of the rppd model. psp gives each
# table value from the PSP operating-point outputs. PSP gives the intrinsic
# capacitances without the overlaps and the drain junction, so the terminal
# capacitances are sums.
namespace eval platiq::kit {
    variable known {
        ihp-sg13g2 {
            devices {nmos sg13_hv_nmos pmos sg13_hv_pmos resistor rppd}
            mos {
                sg13_hv_nmos {kind nmos polarity 1 instance nsg13_hv_nmos minimum_length 0.45 mismatch sg13g2_hv_nmos}
                sg13_hv_pmos {kind pmos polarity -1 instance nsg13_hv_pmos minimum_length 0.40 mismatch sg13g2_hv_pmos}
            }
            mismatch {
                mos_file sg13g2_moshv_mismatch.lib
                mos {delvto delvto_mm factuo factuo_mm dw dw_mm dl dl_mm}
                resistor_file resistors_mod_mismatch.lib
                resistor {rsh_percent smm_rsh w_um smm_w l_um smm_l}
            }
            pcells {library SG13_dev nmos nmosHV pmos pmosHV resistor rppd ptap ptap1 ntap ntap1}
            technology sg13g2
            klayout libs.tech/klayout
            models libs.tech/ngspice/models
            spiceinit libs.tech/ngspice/.spiceinit
            corners {
                process {file cornerMOShv.lib sections {tt mos_tt ss mos_ss ff mos_ff sf mos_sf fs mos_fs}}
                res {file cornerRES.lib sections {typ res_typ bcs res_bcs wcs res_wcs}}
                cap {file cornerCAP.lib sections {typ cap_typ bcs cap_bcs wcs cap_wcs}}
            }
            psp {
                id ids
                gm gm
                gds gds
                gmbs gmb
                cgg {cgg cgsol cgdol}
                cgs {cgs cgsol}
                cgd {cgd cgdol}
                cdd {cdd cgdol cjd}
                vth vth
                vdsat vdss
                sid sid
                sfl sfl
            }
            rppd {
                model_file resistors_mod.lib
                model res_rppd
                head_ohm_um 35
                heads 2
                width_offset_um 0.012
            }
        }
    }

    # Facts of the kit in use, filled by use
    variable current {}
}

# Reads the kit name from the kit = "..." line of a limits file.
proc platiq::kit::name_of {path} {
    if {![file isfile $path]} {
        error "$path not found, so the kit is not known (give --kit NAME)"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set lines [regexp -all -inline -line {^[ \t]*kit[ \t]*=.*$} $text]
    if {[llength $lines] == 0} {
        error "$path has no kit = \"...\" line"
    }
    if {[llength $lines] > 1} {
        error "$path has more than one kit line"
    }
    if {![regexp {^[ \t]*kit[ \t]*=[ \t]*"([^"\s]+)"[ \t]*(#.*)?$} [lindex $lines 0] -> name]} {
        error "$path: garbled kit line '[string trim [lindex $lines 0]]'"
    }
    return $name
}

proc platiq::kit::use {name} {
    variable known
    variable current

    if {![dict exists $known $name]} {
        error "unknown kit '$name' (known: [join [dict keys $known] {, }])"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, it must name the folder that holds $name"
    }
    set base [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $base]} {
        error "kit $name not found: $base is not a folder (PDK_ROOT=$::env(PDK_ROOT))"
    }

    set facts [dict get $known $name]
    dict set facts name $name
    dict set facts base $base
    foreach key {klayout models spiceinit} {
        dict set facts $key [file join $base [dict get $facts $key]]
    }
    set models [dict get $facts models]

    # Every mapped section must be in its corner file
    dict for {kind mapping} [dict get $facts corners] {
        set path [file join $models [dict get $mapping file]]
        set text [Read $path]
        foreach section [dict values [dict get $mapping sections]] {
            Section $text $section $path
        }
    }

    # rppd sheet per resistor corner and its temperature coefficient
    set path [file join $models cornerRES.lib]
    set text [Read $path]
    dict for {corner section} [dict get $facts corners res sections] {
        set body [Section $text $section $path]
        if {![regexp -line {^[ \t]*\.param[ \t]+rsh_rppd[ \t]*=[ \t]*(\S+)[ \t]*$} $body -> sheet]
            || ![string is double -strict $sheet] || $sheet <= 0} {
            error "$path: no usable .param rsh_rppd in section $section"
        }
        dict set facts rppd sheet $corner $sheet
    }
    set path [file join $models [dict get $facts rppd model_file]]
    set text [Read $path]
    foreach parameter {tc1 tc2 tc1rc} {
        dict set facts rppd $parameter [ModelParameter $text [dict get $facts rppd model] $parameter $path]
    }

    # Mismatch of each MOS device and of rppd
    set path [file join $models [dict get $facts mismatch mos_file]]
    set text [Read $path]
    dict for {device mos} [dict get $facts mos] {
        dict for {key suffix} [dict get $facts mismatch mos] {
            set parameter [dict get $mos mismatch]_$suffix
            if {![regexp -line "^\\s*\\.param\\s+$parameter\\s*=\\s*(\\S+)\\s*$" $text -> value]
                    || ![string is double -strict $value] || $value < 0} {
                error "$path: no usable .param $parameter"
            }
            dict set facts mos $device sigma $key $value
        }
    }
    set path [file join $models [dict get $facts mismatch resistor_file]]
    set text [Read $path]
    dict for {key parameter} [dict get $facts mismatch resistor] {
        dict set facts rppd sigma $key [ModelParameter $text [dict get $facts rppd model] $parameter $path]
    }

    set current $facts
    return $name
}

proc platiq::kit::Read {path} {
    if {![file isfile $path]} {
        error "kit file $path not found"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines between .LIB name and .ENDL name
proc platiq::kit::Section {text name path} {
    set inside 0
    set body {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$inside} {
            if {[lindex $words 0] eq ".endl"} {
                return [join $body \n]
            }
            lappend body $line
        } elseif {[lindex $words 0] eq ".lib" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
    }
    error "$path has no complete section $name"
}

proc platiq::kit::ModelParameter {text model parameter path} {
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {![string match +* [string trim $line]]} {
                break
            }
            if {[regexp "^\\s*\\+\\s*$parameter\\s*=\\s*(\\S+)" $line -> value]
                && [string is double -strict $value]} {
                return $value
            }
        } elseif {[regexp -nocase "^\\s*\\.model\\s+$model\\s" $line]} {
            set inside 1
        }
    }
    error "$path: model $model has no usable $parameter"
}

proc platiq::kit::Fact {args} {
    variable current
    if {$current eq ""} {
        error "no kit selected"
    }
    if {![dict exists $current {*}$args]} {
        error "kit [dict get $current name] has no [join $args]"
    }
    return [dict get $current {*}$args]
}

# nmos, pmos or resistor
proc platiq::kit::device {kind} {
    return [Fact devices $kind]
}

# library, nmos, pmos, resistor, ptap or ntap
proc platiq::kit::pcell {kind} {
    return [Fact pcells $kind]
}

proc platiq::kit::name {} {
    return [Fact name]
}

proc platiq::kit::technology {} {
    return [Fact technology]
}

proc platiq::kit::klayout_path {} {
    return [Fact klayout]
}

proc platiq::kit::model_folder {} {
    return [Fact models]
}

proc platiq::kit::spiceinit {} {
    return [Fact spiceinit]
}

# The kit's .spiceinit finds its models and OSDI files through PDK_ROOT and PDK.
proc platiq::kit::spice_environment {} {
    return [list PDK_ROOT $::env(PDK_ROOT) PDK [Fact name]]
}

# .lib lines for a corner such as {process ss res wcs cap wcs}
proc platiq::kit::lib_lines {corner} {
    set lines {}
    foreach kind [dict keys [Fact corners]] {
        if {![dict exists $corner $kind]} {
            error "corner {$corner} gives no $kind"
        }
        lappend lines [LibLine $kind [dict get $corner $kind]]
    }
    return $lines
}

proc platiq::kit::LibLine {kind value} {
    set mapping [Fact corners $kind]
    set sections [dict get $mapping sections]
    if {![dict exists $sections $value]} {
        error "unknown $kind corner '$value' (known: [join [dict keys $sections] {, }])"
    }
    return ".lib [file join [Fact models] [dict get $mapping file]] [dict get $sections $value]"
}

# Sheet resistance of rppd in Ohm for the resistor corner typ, bcs or wcs
proc platiq::kit::sheet_resistance {corner} {
    set sheets [Fact rppd sheet]
    if {![dict exists $sheets $corner]} {
        error "unknown resistor corner '$corner' (known: [join [dict keys $sheets] {, }])"
    }
    return [dict get $sheets $corner]
}

# Local mismatch sigmas of a MOS device: delvto in V um and factuo as a
# fraction um, both over the square root of the gate area, and dw and dl in m
# for each instance whatever its size
proc platiq::kit::mos_mismatch {device} {
    mos $device
    return [Fact mos $device sigma]
}

# Local mismatch sigmas of rppd as r3_cmc reads them: rsh_percent over the
# square root of the area, w_um over the square root of the length and l_um
# over the square root of the width, all in um
proc platiq::kit::rppd_mismatch {} {
    return [Fact rppd sigma]
}

# Temperature coefficient of rppd in 1/K
proc platiq::kit::tc1 {} {
    return [Fact rppd tc1]
}

# Resistance in Ohm of an rppd drawn for ohm at 27 C on the typical sheet,
# at the resistor corner typ, bcs or wcs and a temperature in C. The body
# follows tc1 and tc2, the heads their own tc1rc, as in the kit's model.
proc platiq::kit::rppd_resistance {ohm width corner temperature} {
    set length [rppd_length $ohm $width]
    set rise [expr {$temperature - 27.0}]
    set body [expr {[sheet_resistance $corner] * $length / ($width + [Fact rppd width_offset_um])}]
    set body [expr {$body * (1 + [Fact rppd tc1] * $rise + [Fact rppd tc2] * $rise ** 2)}]
    set heads [expr {[head_resistance $width] * (1 + [Fact rppd tc1rc] * $rise)}]
    return [expr {$body + $heads}]
}

# Width in um that the rppd model gives a body drawn w um wide
proc platiq::kit::rppd_width {width} {
    return [expr {$width + [Fact rppd width_offset_um]}]
}

proc platiq::kit::head_resistance {width} {
    return [expr {[Fact rppd heads] * [Fact rppd head_ohm_um] / double($width)}]
}

# Body length in um of an rppd of width um that gives ohm at 27 C on the
# typical sheet, rounded to 0.01 um. The width offset and head resistance were
# fitted to ngspice runs of the kit's rppd model, R = rsh l / (w + 0.012) + 70 / w.
proc platiq::kit::rppd_length {ohm width} {
    foreach {name value} [list resistance $ohm width $width] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "rppd $name '$value' is not a positive number"
        }
    }
    set head [head_resistance $width]
    if {$ohm <= $head} {
        error "rppd of $ohm Ohm at w=$width um is not above its head resistance of [format %.4g $head] Ohm"
    }
    set length [expr {($ohm - $head) * ($width + [Fact rppd width_offset_um]) / [sheet_resistance typ]}]
    set length [expr {round($length * 100) / 100.0}]
    if {$length <= 0} {
        error "rppd of $ohm Ohm at w=$width um rounds to no length"
    }
    return $length
}

# Facts of one MOS device: kind, polarity, instance inside the kit's
# subcircuit and minimum length
proc platiq::kit::mos {device} {
    set devices [Fact mos]
    if {![dict exists $devices $device]} {
        error "kit [Fact name] has no MOS device '$device' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $device]
}

proc platiq::kit::mos_devices {} {
    return [dict keys [Fact mos]]
}

# .lib line of the MOS models alone, for tt, ss, ff, sf or fs
proc platiq::kit::mos_lib_line {process} {
    return [LibLine process $process]
}

# Table value name -> the operating-point outputs that add up to it
proc platiq::kit::operating_point {} {
    return [Fact psp]
}

# ngspice vector of one operating-point output of a MOS instance, where path
# is the instance's hierarchical name in lower case (xm1, xdut.xminp)
proc platiq::kit::probe {device path output} {
    set instance [dict get [mos $device] instance]
    return "@n.$path.$instance\[$output\]"
}

# The probes whose sum is a table value at that instance
proc platiq::kit::probes {device path name} {
    set parts [Fact psp]
    if {![dict exists $parts $name]} {
        error "no operating-point value '$name' (known: [join [dict keys $parts] {, }])"
    }
    return [lmap part [dict get $parts $name] {probe $device $path $part}]
}
