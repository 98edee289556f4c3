# gm/ID tables: sweeps, table files and lookups

namespace eval platiq::tables {
    # Lengths in um above the kit's minimum, which comes first, and
    # voltages in V as {start stop step}
    variable grid {
        lengths {0.6 0.8 1 1.5 2 3 5}
        vsb {0 0.5 1 1.5 2}
        vgs {0 3.3 0.025}
        vds {0.05 3.3 0.325}
        width 10
        fingers 2
    }

    # The MOS process and temperature of the specification's corners
    variable conditions {
        tt {process tt temp 27}
        ss {process ss temp 85}
        ff {process ff temp -40}
    }

    variable columns {vgs vds id gm gds gmbs cgg cgs cgd cdd vth vdsat sid sfl}
    variable units {V V A S S S F F F F V V A^2/Hz A^2/Hz}

    # Values that grow with width; the rest are per device
    variable extensive {id gm gds gmbs cgg cgs cgd cdd sid sfl}

    # One flag per value after VGS and VDS, set where it grows with width
    variable Scaled [apply {{columns extensive} {
        lmap name [lrange $columns 2 end] {expr {$name in $extensive}}
    }} $columns $extensive]

    # The selected table: header, values and one flat list per sweep
    variable table {}

    # Every table read in this run and every refusal, by normalized path.
    # A table is read once, so a sizer that alternates between devices and
    # conditions only switches between them.
    variable tables {}
    variable refusals {}
    variable loads 0

    variable folder build/gmid
}

# Grid values from {start stop step}, rounded to 1 uV so that sums of the
# step compare equal to the values ngspice prints.
proc platiq::tables::values {range} {
    lassign $range start stop step
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {round(($start + $index * $step) * 1e6) / 1e6}]
    }
    return $result
}

proc platiq::tables::file_name {device condition} {
    return $device\_$condition.tbl
}

proc platiq::tables::Condition {condition} {
    variable conditions
    if {![dict exists $conditions $condition]} {
        error "unknown table condition '$condition' (known: [join [dict keys $conditions] {, }])"
    }
    return [dict get $conditions $condition]
}

# Every MOS device and every condition, unless some are named
proc platiq::tables::Chosen {devices condition_names} {
    variable conditions
    if {$devices eq ""} {
        set devices [platiq::kit::mos_devices]
    }
    if {$condition_names eq ""} {
        set condition_names [dict keys $conditions]
    }
    return [list $devices $condition_names]
}

proc platiq::tables::lengths {device} {
    variable grid
    return [list [dict get [platiq::kit::mos $device] minimum_length] {*}[dict get $grid lengths]]
}

# Gate, drain, bulk and source sources, each as name, plus and minus node.
# The values are swept positive, and for a pmos every source sits the other
# way round, so the table holds magnitudes for both. The sweep keeps its
# source at ground and leaves out the last.
proc platiq::tables::Sources {polarity} {
    if {$polarity > 0} {
        return {Vg g 0 Vd d 0 Vb 0 b Vs s 0}
    }
    return {Vg 0 g Vd 0 d Vb b 0 Vs 0 s}
}

# Models, temperature, the three bias sources of the sweep (their values as
# given) and the device
proc platiq::tables::Circuit {device condition size gate drain bulk} {
    set setting [Condition $condition]
    lassign [Sources [dict get [platiq::kit::mos $device] polarity]] \
        vg gplus gminus vd dplus dminus vb bplus bminus
    return [list \
        [platiq::kit::mos_lib_line [dict get $setting process]] \
        ".temp [dict get $setting temp]" \
        "" \
        "$vg $gplus $gminus $gate" \
        "$vd $dplus $dminus $drain" \
        "$vb $bplus $bminus $bulk" \
        "XM1 d g 0 b $device w=[dict get $size width]u l=[dict get $size length]u ng=[dict get $size fingers]"]
}

proc platiq::tables::sweep_deck {device condition length vsb} {
    variable grid
    variable columns
    set polarity [dict get [platiq::kit::mos $device] polarity]
    set saves {v(g) v(d)}
    set lets [list "let vgs = $polarity * v(g)" "let vds = $polarity * v(d)"]
    foreach name [dict keys [platiq::kit::operating_point]] {
        set probes [platiq::kit::probes $device xm1 $name]
        lappend saves {*}$probes
        lappend lets "let $name = [join $probes { + }]"
    }

    lassign [dict get $grid vgs] vgs_start vgs_stop vgs_step
    lassign [dict get $grid vds] vds_start vds_stop vds_step
    set size [dict create width [dict get $grid width] length $length fingers [dict get $grid fingers]]
    set lines [list \
        "$device $condition l=${length}u vsb=$vsb: gm/ID sweep (written by bin/platiq tables)" \
        {*}[Circuit $device $condition $size 0 $vds_start $vsb] \
        "" \
        ".control" \
        "set noaskquit" \
        "save [join $saves]" \
        "dc Vg $vgs_start $vgs_stop $vgs_step Vd $vds_start $vds_stop $vds_step" \
        {*}$lets \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=7" \
        "wrdata sweep.dat [join $columns]" \
        ".endc" \
        ".end"]
    return [join $lines \n]\n
}

# Rows of one sweep from ngspice's sweep.dat, checked against the grid and
# rounded to six digits
proc platiq::tables::read_sweep {path} {
    variable grid
    variable columns
    if {![file isfile $path]} {
        error "ngspice wrote no [file tail $path]"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    if {$header ne $columns} {
        error "[file tail $path] has columns '[join $header]', not '[join $columns]'"
    }
    set vgs_values [values [dict get $grid vgs]]
    set vds_values [values [dict get $grid vds]]
    set expected [expr {[llength $vgs_values] * [llength $vds_values]}]
    set rows [lrange $lines 1 end]
    if {[llength $rows] != $expected} {
        error "[file tail $path] has [llength $rows] rows, not $expected"
    }

    # format refuses words and NaN, which keeps the check fast; a row that
    # fails is taken apart field by field for the message.
    set width [expr {[llength $columns] + 1}]
    set template [join [lrepeat [llength $columns] %.6g]]
    set vgs_count [llength $vgs_values]
    set text {}
    set index 0
    foreach line $rows {
        set row [expr {$index + 2}]
        if {[catch {llength $line} count] || $count != $width
                || [catch {format $template {*}[lrange $line 1 end]} formatted]
                || [string match -nocase *inf* $formatted]} {
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] != $width} {
                error "[file tail $path] line $row has [llength $fields] fields, not $width"
            }
            foreach field $fields {
                if {![platiq::finite $field]} {
                    error "[file tail $path] line $row: '$field' is not a number"
                }
            }
            error "[file tail $path] line $row is garbled"
        }
        set vgs [lindex $vgs_values [expr {$index % $vgs_count}]]
        set vds [lindex $vds_values [expr {$index / $vgs_count}]]
        if {abs([lindex $line 1] - $vgs) > 1e-6 || abs([lindex $line 2] - $vds) > 1e-6} {
            error "[file tail $path] line $row is at VGS [lindex $line 1], VDS [lindex $line 2],\
                not at $vgs, $vds"
        }
        append text $formatted \n
        incr index
    }
    return $text
}

proc platiq::tables::table_header {device condition} {
    variable grid
    variable columns
    variable units
    set setting [Condition $condition]
    set temp [dict get $setting temp]
    set lines [list \
        "# gm/ID table of $device at $condition, $temp C (written by bin/platiq tables)" \
        [list kit [platiq::kit::name]] \
        [list device $device] \
        [list condition $condition] \
        [list models [lrange [platiq::kit::mos_lib_line [dict get $setting process]] 1 end]] \
        [list temp $temp] \
        [list width [dict get $grid width]] \
        [list fingers [dict get $grid fingers]] \
        [list lengths [lengths $device]] \
        [list vsb [dict get $grid vsb]] \
        [list vgs [dict get $grid vgs]] \
        [list vds [dict get $grid vds]] \
        [list columns $columns] \
        [list units $units]]
    return [join $lines \n]\n
}

# Sweeps every device at every condition, or those named, and writes one
# table per device and condition into folder. A table is written only when
# all of its sweeps are in.
proc platiq::tables::build {folder {devices {}} {condition_names {}}} {
    variable grid
    variable Build
    lassign [Chosen $devices $condition_names] devices condition_names
    set workers [platiq::spice::workers]

    # Every deck is built before the first run
    set jobs {}
    foreach device $devices {
        platiq::kit::mos $device
        foreach condition $condition_names {
            Condition $condition
            foreach length [lengths $device] {
                foreach vsb [dict get $grid vsb] {
                    lappend jobs [dict create \
                        name "$device $condition l=$length vsb=$vsb" \
                        device $device condition $condition length $length vsb $vsb \
                        deck [sweep_deck $device $condition $length $vsb]]
                }
            }
        }
    }

    # On a terminal the count is redrawn after every sweep; in a log it is
    # printed once for each table written.
    set terminal [expr {![catch {exec sh -c {test -t 1} >@ stdout}]}]
    set Build [dict create folder $folder total [llength $jobs] done 0 sweeps {} written {} \
        terminal $terminal]
    try {
        platiq::spice::run_all $jobs [file join $folder run] $workers platiq::tables::Collect
    } on error {message options} {
        if {$terminal} {
            puts ""
        }
        return -options $options $message
    }
    set written [dict get $Build written]
    unset Build
    return $written
}

proc platiq::tables::Collect {job folder log} {
    variable grid
    variable Build

    set rows [read_sweep [file join $folder sweep.dat]]
    set device [dict get $job device]
    set condition [dict get $job condition]
    dict set Build sweeps $device $condition [list [dict get $job length] [dict get $job vsb]] $rows
    dict incr Build done
    set progress "tables: [dict get $Build done]/[dict get $Build total]"
    if {[dict get $Build terminal]} {
        puts -nonewline "\r$progress"
        flush stdout
    }

    set sweeps [dict get $Build sweeps $device $condition]
    set needed [expr {[llength [lengths $device]] * [llength [dict get $grid vsb]]}]
    if {[dict size $sweeps] < $needed} {
        return
    }
    set text [table_header $device $condition]
    foreach length [lengths $device] {
        foreach vsb [dict get $grid vsb] {
            append text "sweep $length $vsb\n" [dict get $sweeps [list $length $vsb]]
        }
    }
    append text "end\n"
    set path [file join [dict get $Build folder] [file_name $device $condition]]
    platiq::write_file $path $text
    Forget $path
    dict unset Build sweeps $device $condition
    dict lappend Build written $path
    puts "[expr {[dict get $Build terminal] ? "\r" : ""}]$progress, wrote $path"
    flush stdout
}

# Reads one table and selects it, replacing any copy read before.
# Anything short of a whole table is refused.
proc platiq::tables::load {path} {
    variable columns
    variable table
    variable tables
    variable refusals
    variable loads

    if {![file isfile $path]} {
        throw {PLATIQ TABLE MISSING} "gm/ID table $path not found (make tables builds it)"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }

    set header {}
    set number 0
    set swept 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} {
            continue
        }
        if {[string match {sweep *} $line]} {
            set swept 1
            break
        }
        if {[catch {llength $line} count] || $count != 2} {
            error "$path line $number: garbled header line '$line'"
        }
        dict set header {*}$line
    }
    foreach key {kit device condition models temp width fingers lengths vsb vgs vds columns units} {
        if {![dict exists $header $key]} {
            error "$path: header has no $key"
        }
    }
    if {!$swept} {
        error "$path is truncated: it holds no sweep"
    }
    if {[dict get $header columns] ne $columns} {
        error "$path: columns '[dict get $header columns]' are not '[join $columns]'"
    }
    foreach key {lengths vsb} {
        set list [dict get $header $key]
        if {[llength $list] < 2} {
            error "$path: $key needs at least two values"
        }
        foreach value $list {
            if {![platiq::finite $value]} {
                error "$path: $key value '$value' is not a number"
            }
        }
        foreach low [lrange $list 0 end-1] high [lrange $list 1 end] {
            if {$high <= $low} {
                error "$path: $key must rise, but $high follows $low"
            }
        }
    }
    foreach key {vgs vds width} {
        foreach value [dict get $header $key] {
            if {![platiq::finite $value]} {
                error "$path: $key value '$value' is not a number"
            }
        }
    }
    foreach key {vgs vds} {
        lassign [dict get $header $key] start stop step
        if {[llength [dict get $header $key]] != 3 || $step <= 0 || $stop <= $start} {
            error "$path: $key must be 'start stop step' with stop above start"
        }
    }

    set vgs_values [values [dict get $header vgs]]
    set vds_values [values [dict get $header vds]]
    set per_sweep [expr {[llength $vgs_values] * [llength $vds_values]}]
    set count [llength $columns]
    set sweeps {}
    set index [expr {$number - 1}]
    foreach length [dict get $header lengths] {
        set row {}
        foreach vsb [dict get $header vsb] {
            if {$index >= [llength $lines]} {
                error "$path is truncated: sweep $length $vsb is missing"
            }
            set line [lindex $lines $index]
            incr index
            if {$line ne "sweep $length $vsb"} {
                error "$path line $index: '$line' is not 'sweep $length $vsb'"
            }
            set data {}
            for {set point 0} {$point < $per_sweep} {incr point} {
                if {$index >= [llength $lines]} {
                    error "$path is truncated in sweep $length $vsb"
                }
                set fields [split [lindex $lines $index] " "]
                incr index
                if {[llength $fields] != $count} {
                    error "$path line $index: [llength $fields] values, not $count"
                }
                foreach field $fields {
                    if {![platiq::finite $field]} {
                        error "$path line $index: '$field' is not a number"
                    }
                }
                set vgs [lindex $vgs_values [expr {$point % [llength $vgs_values]}]]
                set vds [lindex $vds_values [expr {$point / [llength $vgs_values]}]]
                if {abs([lindex $fields 0] - $vgs) > 1e-6 || abs([lindex $fields 1] - $vds) > 1e-6} {
                    error "$path line $index is not at VGS $vgs, VDS $vds"
                }
                lappend data {*}$fields
            }
            lappend row $data
        }
        lappend sweeps $row
    }
    if {[lindex $lines $index] ne "end" || $index != [llength $lines] - 1} {
        error "$path is truncated or has lines after its last sweep (no single 'end' line at its end)"
    }

    set table [dict create path $path header $header sweeps $sweeps \
        vgs $vgs_values vds $vds_values vsb [dict get $header vsb] \
        lengths [dict get $header lengths] width [expr {double([dict get $header width])}]]
    incr loads
    set key [file normalize $path]
    dict set tables $key $table
    dict unset refusals $key
    return $path
}

# Switches to the table of device at condition in folder and reads it on
# its first use. A table that is refused stays refused for the rest of the
# run, while a missing one is looked for again, since a build can write it.
proc platiq::tables::select {device condition {where {}}} {
    variable table
    variable tables
    variable refusals
    variable folder
    if {$where eq ""} {
        set where $folder
    }
    set path [file join $where [file_name $device $condition]]
    set key [file normalize $path]
    if {[dict exists $refusals $key]} {
        set table {}
        error [dict get $refusals $key]
    }
    if {![dict exists $tables $key]} {
        try {
            load $path
        } trap {PLATIQ TABLE MISSING} {message options} {
            set table {}
            return -options $options $message
        } on error {message options} {
            set message [Rebuild $message $device $condition $where]
            dict set refusals $key $message
            set table {}
            return -options $options $message
        }
    }
    set table [dict get $tables $key]

    # A table under another name, or from another kit, is not used
    set header [dict get $table header]
    foreach {name wanted} [list kit [platiq::kit::name] device $device condition $condition] {
        if {[dict get $header $name] ne $wanted} {
            set message [Rebuild "$path holds $name [dict get $header $name], not $wanted" $device $condition $where]
            dict set refusals $key $message
            dict unset tables $key
            set table {}
            error $message
        }
    }
    return $path
}

# make tables leaves a table alone once it is newer than the code that
# writes it, so a damaged one in the project's folder needs its own command
proc platiq::tables::Rebuild {message device condition where} {
    variable folder
    if {$where ne $folder} {
        return $message
    }
    return "$message; rebuild it with bin/platiq tables $device $condition"
}

# A table written anew is read again on its next select
proc platiq::tables::Forget {path} {
    variable tables
    variable refusals
    set key [file normalize $path]
    dict unset tables $key
    dict unset refusals $key
}

proc platiq::tables::Loaded {} {
    variable table
    if {$table eq ""} {
        error "no gm/ID table is loaded"
    }
    return $table
}

# Width in um that the loaded table's values are for
proc platiq::tables::width {} {
    return [dict get [Loaded] width]
}

# Unit of a value that lookup or bias gives
proc platiq::tables::unit {name} {
    variable columns
    variable units
    set known [dict merge {length um width um gm_id 1/V id_density A/um vsb V} \
        [concat {*}[lmap column $columns unit $units {list $column $unit}]]]
    if {![dict exists $known $name]} {
        error "no unit is known for '$name'"
    }
    return [dict get $known $name]
}

# Listed values of one axis of the loaded table (lengths, vsb, vgs or vds)
proc platiq::tables::axis {name} {
    if {$name ni {lengths vsb vgs vds}} {
        error "unknown table axis '$name' (known: lengths, vsb, vgs, vds)"
    }
    return [dict get [Loaded] $name]
}

proc platiq::tables::Name {} {
    set header [dict get [Loaded] header]
    return "[dict get $header device] at [dict get $header condition]"
}

# Index below x in a rising list, and the fraction of the step to the next
# value. A point outside the list is refused, never extrapolated.
proc platiq::tables::Bracket {quantity unit list x} {
    if {![platiq::finite $x]} {
        error "$quantity '$x' is not a number"
    }
    set first [lindex $list 0]
    set last [lindex $list end]
    if {$x < $first - 1e-9 || $x > $last + 1e-9} {
        error "$quantity $x $unit is outside the table of [Name] ($first to $last $unit)"
    }
    set low 0
    set high [expr {[llength $list] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $list $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set fraction [expr {($x - [lindex $list $low]) / double([lindex $list $high] - [lindex $list $low])}]

    # min() and max() are Tcl procedures in Tcl 8.6 and cost more than the
    # whole search, so the clamp is written out with their comparisons.
    set fraction [expr {$fraction > 0.0 ? $fraction : 0.0}]
    return [list $low [expr {$fraction < 1.0 ? $fraction : 1.0}]]
}

# Index of a listed length. A length between two of them is refused, since
# the values change too much from one listed length to the next to stand in
# for it: at tt, VGS 0.9 V and VDS 1.2 V the 0.6 um values carry 21% more
# current than ngspice gives at 0.7 um. The sizer asks for a handful of
# lengths many times over, so every answer is kept by the list and the
# length asked for.
proc platiq::tables::Length {length} {
    variable Listed
    set lengths [dict get [Loaded] lengths]
    set key "$lengths/$length"
    if {[info exists Listed($key)]} {
        return $Listed($key)
    }
    if {![platiq::finite $length]} {
        error "length '$length' is not a number"
    }
    if {$length < [lindex $lengths 0] - 1e-9 || $length > [lindex $lengths end] + 1e-9} {
        error "length $length um is outside the table of [Name] ([lindex $lengths 0] to [lindex $lengths end] um)"
    }
    set index -1
    for {set listed 0} {$index < 0 && $listed < [llength $lengths]} {incr listed} {
        if {abs([lindex $lengths $listed] - $length) < 1e-9} {
            set index $listed
        }
    }
    if {$index < 0} {
        error "length $length um is not a listed length of [Name] ([join $lengths {, }] um), and a lookup does not interpolate between lengths"
    }
    set Listed($key) $index
    return $index
}

# Lambda for the weighted sums over some grid points, given a weight and
# a list of values for each point. Its one lmap adds the points from 0.0 in
# their order, so every sum is rounded exactly as in a loop over the points.
proc platiq::tables::Summer {points} {
    variable Summers
    if {![info exists Summers($points)]} {
        set arguments {}
        set lists {}
        set sum 0.0
        for {set point 0} {$point < $points} {incr point} {
            lappend arguments weight$point values$point
            append lists " value$point \$values$point"
            append sum " + \$weight$point * \$value$point"
        }
        set Summers($points) [list $arguments "lmap$lists {expr {$sum}}"]
    }
    return $Summers($points)
}

# Values of the loaded table at a point, interpolated linearly in VGS, VDS
# and VSB at one of the listed lengths. With a width in um, the values that
# grow with width are scaled to it.
proc platiq::tables::lookup {length vgs vds vsb {width {}}} {
    variable columns
    variable Scaled
    set table [Loaded]

    set length_index [Length $length]
    lassign [Bracket VGS V [dict get $table vgs] $vgs] gate gate_fraction
    lassign [Bracket VDS V [dict get $table vds] $vds] drain drain_fraction
    lassign [Bracket VSB V [dict get $table vsb] $vsb] body body_fraction
    set scale 1.0
    if {$width ne ""} {
        if {![platiq::finite $width] || $width <= 0} {
            error "width '$width' is not a positive number"
        }
        set scale [expr {$width / [dict get $table width]}]
    }

    # Weight and values of every grid point around the point
    set row [lindex [dict get $table sweeps] $length_index]
    set count [llength $columns]
    set last [expr {$count - 1}]
    set vgs_count [llength [dict get $table vgs]]
    set corners {}
    foreach {b bw} [list $body [expr {1 - $body_fraction}] [expr {$body + 1}] $body_fraction] {
        if {$bw == 0} continue
        set data [lindex $row $b]
        foreach {d dw} [list $drain [expr {1 - $drain_fraction}] [expr {$drain + 1}] $drain_fraction] {
            if {$dw == 0} continue
            foreach {g gw} [list $gate [expr {1 - $gate_fraction}] [expr {$gate + 1}] $gate_fraction] {
                if {$gw == 0} continue
                set base [expr {($d * $vgs_count + $g) * $count}]
                lappend corners [expr {$bw * $dw * $gw}] [lrange $data $base+2 $base+$last]
            }
        }
    }

    set sums [apply [Summer [expr {[llength $corners] / 2}]] {*}$corners]

    set result [dict create length [lindex [dict get $table lengths] $length_index] \
        vgs $vgs vds $vds vsb $vsb]
    foreach name [lrange $columns 2 end] sum $sums scaled $Scaled {
        dict set result $name [expr {$scaled ? $sum * $scale : $sum}]
    }
    return $result
}

# VGS and current density (A per um of width) at which the loaded table
# gives a gm/ID target, at a listed length. Only a crossing where gm/ID falls
# as VGS rises counts, and the search runs down from the top of the table, so
# the crossing nearest strong inversion is taken. gm/ID peaks in weak
# inversion and falls again below it, where leakage sets the current (28.1 /V
# at 0.45 V for the nmos at tt and 0.45 um), so a target near the peak is
# met twice and the crossing above the peak is returned.
proc platiq::tables::bias {length gm_id vds vsb} {
    set table [Loaded]
    set header [dict get $table header]
    if {![platiq::finite $gm_id] || $gm_id <= 0} {
        error "gm/ID target '$gm_id' is not a positive number"
    }
    set gates [dict get $table vgs]
    set ratios {}
    foreach vgs $gates {
        set point [lookup $length $vgs $vds $vsb]
        lappend ratios [expr {[dict get $point id] > 0 ? [dict get $point gm] / [dict get $point id] : -1}]
    }

    for {set index [expr {[llength $gates] - 1}]} {$index > 0} {incr index -1} {
        set upper [lindex $ratios $index]
        set lower [lindex $ratios $index-1]
        if {$upper > 0 && $lower > 0 && $upper <= $gm_id && $gm_id <= $lower} {
            set fraction [expr {$lower == $upper ? 0.0 : ($gm_id - $upper) / ($lower - $upper)}]
            set vgs [expr {[lindex $gates $index] - $fraction * ([lindex $gates $index] - [lindex $gates $index-1])}]
            set point [lookup $length $vgs $vds $vsb]
            return [dict merge $point [dict create \
                gm_id [expr {[dict get $point gm] / [dict get $point id]}] \
                id_density [expr {[dict get $point id] / double([dict get $header width])}]]]
        }
    }
    set reached {}
    foreach ratio $ratios {
        if {$ratio > 0} {
            lappend reached $ratio
        }
    }
    set span "no positive gm/ID"
    if {[llength $reached]} {
        set span "[format %.3g [tcl::mathfunc::min {*}$reached]] to [format %.3g [tcl::mathfunc::max {*}$reached]] /V"
    }
    error "gm/ID of $gm_id /V is not reached by [Name] at L $length um, VDS $vds V, VSB $vsb V (the table spans $span)"
}

# Second simulation: a device of another width, finger count and length,
# simulated directly, against the table scaled to its width. The check takes
# each value another way than the sweep where ngspice has one: the small-signal
# values from the terminal currents of an ac run, sid and sfl from a noise run.
# vth and vdsat exist only as the model's operating-point outputs, so for them
# the check is a second run of the same output at another size and point.
#
# Three limits are wide because the tables differ from the device here. The
# nmos gate overlap holds 0.6 fF per device beside 1.27 fF per 5 um finger,
# so the two-finger table scaled to seven fingers reads cgd 16 to 18% high.
# The drain junction goes with the drain regions, not the width, which leaves
# cdd 7% low for the pmos. The noise run adds the noise of the model's gate, drain,
# source and bulk resistances to the channel noise that sid holds, 9 to 15%
# more. Each limit still fails a value off by a factor of 2.
namespace eval platiq::tables {
    variable check {
        device {width 35 fingers 7 length 0.8}
        points {
            nmos {vgs 1.0125 vds 1.6 vsb 0.5}
            pmos {vgs 1.2125 vds 1.6 vsb 0.5}
        }
        limits {
            id 0.02 gm 0.02 gds 0.05 gmbs 0.02
            cgg 0.05 cgs 0.05 cgd 0.2 cdd 0.15
            vth 0.02 vdsat 0.02
            sid 0.2 sfl 0.02
        }
    }
}

# A copy of the device with its four sources at the check's bias and ac 1
# on the terminal named, its nodes numbered after the copy
proc platiq::tables::Copy {device size point number driven} {
    set bias [dict create g [dict get $point vgs] d [dict get $point vds] b [dict get $point vsb] s 0]
    set lines {}
    foreach {name plus minus} [Sources [dict get [platiq::kit::mos $device] polarity]] {
        set terminal [string tolower [string index $name 1]]
        set value "dc [dict get $bias $terminal]"
        if {$terminal eq $driven} {
            append value " ac 1"
        }
        set nodes [lmap node [list $plus $minus] {expr {$node eq "0" ? 0 : "$node$number"}}]
        lappend lines "$name$number [join $nodes] $value"
    }
    lappend lines "XM$number d$number g$number s$number b$number $device\
        w=[dict get $size width]u l=[dict get $size length]u ng=[dict get $size fingers]"
    return $lines
}

# The check's own size and point unless others are given. Copy 1 has its
# gate driven, 2 its drain, 3 its source and 4 its bulk, and every source
# stands the other way round for a pmos, so one set of signs serves both.
# Hsense turns the drain current of copy 1 into a voltage for the noise run.
proc platiq::tables::check_deck {device condition {size {}} {point {}}} {
    variable check
    if {$point eq ""} {
        set point [dict get $check points [dict get [platiq::kit::mos $device] kind]]
    }
    if {$size eq ""} {
        set size [dict get $check device]
    }
    set setting [Condition $condition]
    set lines [list \
        "$device $condition: check of the gm/ID table (written by bin/platiq check-tables)" \
        [platiq::kit::mos_lib_line [dict get $setting process]] \
        ".temp [dict get $setting temp]"]
    foreach number {1 2 3 4} driven {g d s b} {
        lappend lines "" {*}[Copy $device $size $point $number $driven]
    }
    lappend lines "" "Hsense sense 0 Vd1 1"
    foreach name {vth vdsat} {
        lappend vectors "let $name = [join [platiq::kit::probes $device xm1 $name] { + }]"
    }
    lappend lines \
        "" \
        ".control" \
        "set noaskquit" \
        "op" \
        "let id = -i(vd1)" \
        {*}$vectors \
        "print id vth vdsat" \
        "ac lin 1 1meg 1meg" \
        "let omega = 2 * pi * 1e6" \
        "let gm = -real(i(vd1))" \
        "let cgg = -imag(i(vg1)) / omega" \
        "let gds = -real(i(vd2))" \
        "let cgd = imag(i(vg2)) / omega" \
        "let cdd = -imag(i(vd2)) / omega" \
        "let cgs = imag(i(vg3)) / omega" \
        "let gmbs = real(i(vd4))" \
        "print gm gds gmbs cgg cgs cgd cdd" \
        "noise v(sense) vg1 lin 1 1 1" \
        "let total = onoise_spectrum^2" \
        "set at_1hz = \"\$&total\"" \
        "noise v(sense) vg1 lin 1 1g 1g" \
        "let sid = onoise_spectrum^2" \
        "let sfl = \$at_1hz - sid" \
        "print sid sfl" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# name = value lines of an ngspice log; each name must appear exactly once
proc platiq::tables::figures {log names} {
    set result {}
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*$" $log]
        if {[llength $found] != 2} {
            error "ngspice printed [expr {[llength $found] / 2}] values of $name, not one"
        }
        set value [lindex $found 1]
        if {![platiq::finite $value]} {
            error "ngspice printed $name = $value, which is not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Relative error of the table against ngspice and whether it is inside limit
proc platiq::tables::judge {table simulated limit} {
    foreach value [list $table $simulated $limit] {
        if {![platiq::finite $value]} {
            error "'$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "the simulated value is zero, so no relative error can be formed"
    }
    set error [expr {$table / double($simulated) - 1}]
    return [list $error [expr {abs($error) <= $limit}]]
}

# Runs the second simulation of every device and condition, or those named,
# and prints one line per value. Returns the number of values outside their
# limits.
proc platiq::tables::check_all {where {devices {}} {condition_names {}}} {
    variable check
    variable Check
    lassign [Chosen $devices $condition_names] devices condition_names
    set workers [platiq::spice::workers]

    set jobs {}
    foreach device $devices {
        foreach condition $condition_names {
            # A missing or damaged table stops the check before any run
            select $device $condition $where
            lappend jobs [dict create name "$device $condition check" \
                device $device condition $condition deck [check_deck $device $condition]]
        }
    }
    set Check {}
    platiq::spice::run_all $jobs [file join $where check] $workers platiq::tables::Checked

    set size [dict get $check device]
    puts "gm/ID tables against ngspice, device w=[dict get $size width] um ng=[dict get $size fingers]\
        l=[dict get $size length] um"
    puts [format "%-13s %-9s %-5s %-6s %-6s %-6s %-12s %-12s %8s %6s  %s" \
        device condition value vgs vds vsb table ngspice error limit result]
    set misses 0
    foreach device $devices {
        foreach condition $condition_names {
            select $device $condition $where
            set point [dict get $check points [dict get [platiq::kit::mos $device] kind]]
            foreach row [compare $device [dict get $Check $device $condition]] {
                lassign $row name table simulated error limit ok
                if {!$ok} {
                    incr misses
                }
                puts [format "%-13s %-9s %-5s %-6s %-6s %-6s %-12.5g %-12.5g %7.2f%% %5.0f%%  %s" \
                    $device $condition $name [dict get $point vgs] [dict get $point vds] \
                    [dict get $point vsb] $table $simulated \
                    [expr {100 * $error}] [expr {100 * $limit}] [expr {$ok ? "ok" : "MISS"}]]
            }
        }
    }
    unset Check
    return $misses
}

# The selected table at the check's size and point against the simulated
# values, one row {name table simulated error limit ok} per value
proc platiq::tables::compare {device simulated} {
    variable check
    set size [dict get $check device]
    set point [dict get $check points [dict get [platiq::kit::mos $device] kind]]
    set table [lookup [dict get $size length] [dict get $point vgs] [dict get $point vds] \
        [dict get $point vsb] [dict get $size width]]
    set rows {}
    dict for {name limit} [dict get $check limits] {
        if {![dict exists $simulated $name]} {
            error "no simulated $name to compare with the table"
        }
        lassign [judge [dict get $table $name] [dict get $simulated $name] $limit] error ok
        lappend rows [list $name [dict get $table $name] [dict get $simulated $name] $error $limit $ok]
    }
    return $rows
}

proc platiq::tables::Checked {job folder log} {
    variable check
    variable Check
    dict set Check [dict get $job device] [dict get $job condition] \
        [figures $log [dict keys [dict get $check limits]]]
}
