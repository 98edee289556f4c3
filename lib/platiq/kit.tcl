# PDK paths, device names and model corners

# A dict literal holds no comments, so they stand here. mismatch names the
# files of the local mismatch parameters, .param PREFIX_NAME_mm lines for the
# MOS devices and the r3_cmc parameters of each resistor model. resistors
# names the resistor kinds a design may use, each a subcircuit of the model
# file, and the kind a part gets when it names none. psp gives each
# table value from the PSP operating-point outputs. PSP gives the intrinsic
# capacitances without the overlaps and the drain junction, so the terminal
# capacitances are sums.
namespace eval platiq::kit {
    variable known {
        ihp-sg13g2 {
            devices {nmos sg13_hv_nmos pmos sg13_hv_pmos rppd rppd rhigh rhigh}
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
            pcells {library SG13_dev nmos nmosHV pmos pmosHV rppd rppd rhigh rhigh ptap ptap1 ntap ntap1}
            pcell_rules libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json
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
            resistors {
                model_file resistors_mod.lib
                kinds {rppd rhigh}
                default rppd
            }
        }
    }

    # r3_cmc parameters that would change a resistance or its mismatch in
    # ways the kit module does not follow, and that no resistor sets today
    variable unfollowed {xl xlw nwxw wexw fdxwinf rcw tc1w tc1l tc1wl tc2w tc2l tc2wl sw_mmgeo}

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

    # Each resistor kind as its subcircuit and r3_cmc model compute it, with
    # its sheet per resistor corner
    set corners [file join $models [dict get $facts corners res file]]
    set sheets [Read $corners]
    set path [file join $models [dict get $facts resistors model_file]]
    set text [Read $path]
    foreach kind [dict get $facts resistors kinds] {
        set resistor [ResistorModel $text [dict get $facts devices $kind] $path]
        dict for {corner section} [dict get $facts corners res sections] {
            dict set resistor sheet $corner \
                [SheetParameter $sheets $section [dict get $resistor sheet_parameter] $corners]
        }
        dict set facts resistor $kind $resistor
    }

    # Mismatch of each MOS device and of each resistor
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
    foreach kind [dict get $facts resistors kinds] {
        set model [dict get $facts resistor $kind model]
        Unfollowed $text $model $path
        dict for {key parameter} [dict get $facts mismatch resistor] {
            dict set facts resistor $kind sigma $key [ModelParameter $text $model $parameter $path]
        }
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

# A parameter of a .model as written, or {} when the model does not set it
proc platiq::kit::ModelText {text model parameter path} {
    set inside 0
    foreach line [split $text \n] {
        if {$inside} {
            if {![string match +* [string trim $line]]} {
                return {}
            }
            if {[regexp -nocase "^\\s*\\+\\s*$parameter\\s*=\\s*(\[^\\s;\]+)" $line -> value]} {
                return $value
            }
        } elseif {[regexp -nocase "^\\s*\\.model\\s+$model\\s" $line]} {
            set inside 1
        }
    }
    if {!$inside} {
        error "$path has no model $model"
    }
    return {}
}

# A number from a .model. With a default, a parameter that the model leaves
# out takes it, as r3_cmc does, but one that is set must be a number.
proc platiq::kit::ModelParameter {text model parameter path args} {
    set value [ModelText $text $model $parameter $path]
    if {$value eq "" && [llength $args]} {
        return [lindex $args 0]
    }
    if {![string is double -strict $value]} {
        error "$path: model $model has no usable $parameter"
    }
    return $value
}

proc platiq::kit::SheetParameter {text section parameter path} {
    set body [Section $text $section $path]
    if {![regexp -line -nocase "^\[ \\t\]*\\.param\[ \\t\]+$parameter\[ \\t\]*=\[ \\t\]*(\\S+)\[ \\t\]*$" $body -> sheet]
            || ![string is double -strict $sheet] || $sheet <= 0} {
        error "$path: no usable .param $parameter in section $section"
    }
    return $sheet
}

# Statements between .subckt name and .ends, with continuation lines joined
# and comments dropped
proc platiq::kit::Subckt {text name path} {
    set inside 0
    set statements {}
    foreach line [split $text \n] {
        regsub {;.*$} $line {} line
        set line [string trim $line]
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
                set inside 1
            }
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            return $statements
        }
        if {[string match +* $line] && [llength $statements]} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend statements $line
        }
    }
    error "$path has no complete subcircuit $name"
}

# name=value pairs of a statement, names in lower case
proc platiq::kit::Assignments {statement} {
    set pairs {}
    foreach {-> name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\S+)} $statement] {
        dict set pairs [string tolower $name] $value
    }
    return $pairs
}

# m to um (and Ohm m to Ohm um), without the binary noise of the scaling
proc platiq::kit::Micron {value} {
    return [expr {round($value * 1e15) / 1e9}]
}

# An expression of a subcircuit in lower case, which must be there
proc platiq::kit::Expression {where parameters name} {
    if {![dict exists $parameters $name]} {
        error "$where sets no $name"
    }
    return [string tolower [dict get $parameters $name]]
}

# A resistor model that sets any of these stops the kit's use
proc platiq::kit::Unfollowed {text model path} {
    variable unfollowed
    foreach name $unfollowed {
        if {[ModelText $text $model $name $path] ne ""} {
            error "$path: model $model sets $name, which the kit module does not follow"
        }
    }
}

# What a resistor subcircuit hands to its r3_cmc model. At b=0 the model gives
#   R = rsh l / (w + offset + xw) (1 + tc1 dT + tc2 dT^2)
#     + rzspec / w (1/c1 + 1/c2) (1 + tc1rc dT + tc2rc dT^2)
# with the heads over the drawn w. lhead only sizes the heads' capacitance,
# and kappa and ps only lengthen a resistor with bends. A subcircuit of any
# other form stops here rather than giving a wrong resistance.
proc platiq::kit::ResistorModel {text subckt path} {
    set where "$path: subcircuit $subckt"

    set parameters {}
    set instances {}
    foreach statement [Subckt $text $subckt $path] {
        if {[string match -nocase .param* $statement]} {
            set parameters [dict merge $parameters [Assignments $statement]]
        } elseif {[string match -nocase n* $statement]} {
            lappend instances $statement
        }
    }
    if {[llength $instances] != 1} {
        error "$where holds [llength $instances] r3_cmc instances, not one"
    }
    set instance [lindex $instances 0]
    set words [regexp -all -inline {\S+} $instance]
    set first [lsearch -glob $words *=*]
    if {$first < 2} {
        error "$where: no model name in '$instance'"
    }
    set model [lindex $words $first-1]
    set passed [Assignments $instance]

    foreach {name expected} {w weff l leff} {
        if {[Expression $where $passed $name] ne $expected} {
            error "$where passes $name=[dict get $passed $name] to $model, not $name=$expected"
        }
    }
    if {![regexp {^w([-+][0-9.]+(e[-+]?[0-9]+)?)$} [Expression $where $parameters weff] -> offset]} {
        error "$where: weff=[dict get $parameters weff] is not w plus a width offset"
    }
    if {![regexp {^\(b\+1\)\*l(\+\(.*\)\*b)?$} [Expression $where $parameters leff]]
            || [Expression $where $parameters b] != 0} {
        error "$where: leff=[dict get $parameters leff] is not l at b=0"
    }
    if {![regexp {^rzspec/w(-\(postsim>0\)\*.*)?$} [Expression $where $parameters rz] -> gated]
            || ($gated ne "" && [Expression $where $parameters postsim] != 0)} {
        error "$where: rz=[dict get $parameters rz] is not rzspec/w"
    }
    set rzspec [Expression $where $parameters rzspec]
    if {![string is double -strict $rzspec] || $rzspec <= 0} {
        error "$where: rzspec=$rzspec is not a positive number"
    }
    set heads 0.0
    foreach name {c1 c2} {
        set contacts [Expression $where $passed $name]
        if {![string is double -strict $contacts] || $contacts <= 0} {
            error "$where passes $name=$contacts, not a positive number"
        }
        set heads [expr {$heads + 1.0 / $contacts}]
    }

    if {[string tolower [ModelText $text $model rc $path]] ne "rz"} {
        error "$path: model $model does not take rc=rz"
    }
    set sheet [ModelText $text $model rsh $path]
    if {![regexp {^[A-Za-z_]\w*$} $sheet]} {
        error "$path: model $model takes rsh='$sheet', not a corner parameter"
    }
    Unfollowed $text $model $path

    set facts [dict create subckt $subckt model $model sheet_parameter $sheet \
        instance_offset_um [Micron $offset] \
        model_offset_um [ModelParameter $text $model xw $path] \
        head_ohm_um [Micron $rzspec] heads $heads]
    foreach name {tc1 tc2 tc1rc} {
        dict set facts $name [ModelParameter $text $model $name $path]
    }
    dict set facts tc2rc [ModelParameter $text $model tc2rc $path 0.0]
    return $facts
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

# nmos, pmos or a resistor kind
proc platiq::kit::device {kind} {
    return [Fact devices $kind]
}

# library, nmos, pmos, a resistor kind, ptap or ntap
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

# Local mismatch sigmas of a MOS device: delvto in V um and factuo as a
# fraction um, both over the square root of the gate area, and dw and dl in m
# for each instance whatever its size
proc platiq::kit::mos_mismatch {device} {
    mos $device
    return [Fact mos $device sigma]
}

# Resistors

proc platiq::kit::resistor_kinds {} {
    return [Fact resistors kinds]
}

proc platiq::kit::default_resistor {} {
    return [Fact resistors default]
}

# Kind of a resistor part {ohm N w W ?kind K?}, the default when it names none
proc platiq::kit::resistor_kind {part} {
    if {![dict exists $part kind]} {
        return [default_resistor]
    }
    set kind [dict get $part kind]
    if {$kind ni [resistor_kinds]} {
        error "resistor {$part}: kind '$kind' is not a resistor of kit [Fact name]\
            (known: [join [resistor_kinds] {, }])"
    }
    return $kind
}

proc platiq::kit::Resistor {kind args} {
    if {$kind ni [resistor_kinds]} {
        error "kit [Fact name] has no resistor kind '$kind' (known: [join [resistor_kinds] {, }])"
    }
    return [Fact resistor $kind {*}$args]
}

# Sheet resistance in Ohm at the resistor corner typ, bcs or wcs
proc platiq::kit::sheet_resistance {kind corner} {
    set sheets [Resistor $kind sheet]
    if {![dict exists $sheets $corner]} {
        error "unknown resistor corner '$corner' (known: [join [dict keys $sheets] {, }])"
    }
    return [dict get $sheets $corner]
}

# Local mismatch sigmas as r3_cmc reads them: rsh_percent over the square
# root of the area, w_um over the square root of the length and l_um over
# the square root of the width, all in um
proc platiq::kit::resistor_mismatch {kind} {
    return [Resistor $kind sigma]
}

# Least length and width in um that the kit's PCell draws, as {length width},
# from the PCells' rules. They are read on first use, because only the
# sizer needs them.
proc platiq::kit::resistor_minimum {kind} {
    variable current
    Resistor $kind
    if {![dict exists $current resistor $kind minimum]} {
        set path [file join [Fact base] [Fact pcell_rules]]
        set text [Read $path]
        set minimum {}
        foreach name {minL minW} {
            if {![regexp "\"${kind}_$name\"\\s*:\\s*\"(\[0-9.\]+)u\"" $text -> value]
                    || ![string is double -strict $value] || $value <= 0} {
                error "$path: no usable ${kind}_$name"
            }
            lappend minimum $value
        }
        dict set current resistor $kind minimum $minimum
    }
    return [Fact resistor $kind minimum]
}

# tc1 and tc2 of the body and tc1rc and tc2rc of the heads, in 1/K and 1/K^2
proc platiq::kit::temperature_coefficients {kind} {
    return [dict filter [Resistor $kind] key tc*]
}

# Width in um of the body that the model gives a resistor drawn w um wide
proc platiq::kit::resistor_width {kind width} {
    return [expr {$width + ([Resistor $kind instance_offset_um] + [Resistor $kind model_offset_um])}]
}

# Width in um that the subcircuit hands to r3_cmc, whose mismatch scales
# with it rather than with the body's width
proc platiq::kit::resistor_instance_width {kind width} {
    return [expr {$width + [Resistor $kind instance_offset_um]}]
}

# Both heads at 27 C
proc platiq::kit::head_resistance {kind width} {
    return [expr {[Resistor $kind heads] * [Resistor $kind head_ohm_um] / double($width)}]
}

# Resistance in Ohm of a resistor drawn for ohm at 27 C on the typical sheet,
# at the resistor corner typ, bcs or wcs and a temperature in C
proc platiq::kit::resistor_ohm {kind ohm width corner temperature} {
    set length [resistor_length $kind $ohm $width]
    set rise [expr {$temperature - 27.0}]
    set facts [Resistor $kind]
    set body [expr {[sheet_resistance $kind $corner] * $length / [resistor_width $kind $width]}]
    set body [expr {$body * (1 + [dict get $facts tc1] * $rise + [dict get $facts tc2] * $rise ** 2)}]
    set heads [head_resistance $kind $width]
    set heads [expr {$heads * (1 + [dict get $facts tc1rc] * $rise + [dict get $facts tc2rc] * $rise ** 2)}]
    return [expr {$body + $heads}]
}

# Body length in um of a resistor of width um that gives ohm at 27 C on the
# typical sheet, rounded to 0.01 um
proc platiq::kit::resistor_length {kind ohm width} {
    Resistor $kind
    foreach {name value} [list resistance $ohm width $width] {
        if {![platiq::finite $value] || $value <= 0} {
            error "$kind $name '$value' is not a positive number"
        }
    }
    set head [head_resistance $kind $width]
    if {$ohm <= $head} {
        error "$kind of $ohm Ohm at w=$width um is not above its head resistance of [format %.4g $head] Ohm"
    }
    set length [expr {($ohm - $head) * [resistor_width $kind $width] / [sheet_resistance $kind typ]}]
    set length [expr {round($length * 100) / 100.0}]
    if {$length <= 0} {
        error "$kind of $ohm Ohm at w=$width um rounds to no length"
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
