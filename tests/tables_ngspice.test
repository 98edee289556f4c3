source [file join [file dirname [file normalize [info script]]] support.tcl]

# One real table, sg13_hv_nmos at tt, swept by ngspice into a sandbox
platiq::kit::use ihp-sg13g2
set folder [sandbox]
set build [platiq_run $folder {} tables sg13_hv_nmos tt]
set where [file join $folder build gmid]

# The check's direct ngspice run of one device
set names [dict keys [dict get $platiq::tables::check limits]]
proc simulate {size point} {
    set ::simulated {}
    set deck [platiq::tables::check_deck sg13_hv_nmos tt $size $point]
    platiq::spice::run_all [list [dict create name probe deck $deck]] [file join $::scratch probe] 1 \
        [list apply {{job folder log} {set ::simulated [platiq::tables::figures $log $::names]}}]
    return $::simulated
}

proc error_of {size point name {width {}}} {
    platiq::tables::select sg13_hv_nmos tt $::where
    set simulated [simulate $size $point]
    if {$width eq ""} {
        set width [dict get $size width]
    }
    set table [platiq::tables::lookup [dict get $size length] [dict get $point vgs] \
        [dict get $point vds] [dict get $point vsb] $width]
    lindex [platiq::tables::judge [dict get $table $name] [dict get $simulated $name] 0.02] 0
}

set check_size [dict get $platiq::tables::check device]
set check_point [dict get $platiq::tables::check points nmos]

test tables-ngspice-build {one device at one condition} -body {
    list [dict get $build status] [file tail [platiq::tables::select sg13_hv_nmos tt $where]] \
        [llength [glob -directory $where *.tbl]]
} -result {0 sg13_hv_nmos_tt.tbl 1}

test tables-ngspice-grid-point {table at a grid point against an operating point of the swept size} -body {
    set point {vgs 1.0 vds 1.675 vsb 0}
    set size {width 10 fingers 2 length 0.45}
    set simulated [simulate $size $point]
    set table [platiq::tables::lookup 0.45 1.0 1.675 0]
    lmap name {id gm} {
        expr {abs([dict get $table $name] / [dict get $simulated $name] - 1) < 1e-5}
    }
} -result {1 1}

test tables-ngspice-check {second simulation of the one table} -body {
    platiq::tables::check_all $where sg13_hv_nmos tt
} -result 0 -output "*[join [lmap name $names {string cat "sg13_hv_nmos  tt        [format %-5s $name] *ok"}] *]*" \
    -match glob

# A copy of the real table with one column scaled by factor. It keeps two
# lengths and two VSB values around the check's point, so it loads quickly.
proc standin {folder name factor} {
    set columns $platiq::tables::columns
    set index [lsearch -exact $columns $name]
    set kept 0
    set text {}
    foreach line [split [read_text [file join $::where sg13_hv_nmos_tt.tbl]] \n] {
        switch -glob -- $line {
            {lengths *} {set line {lengths {0.6 0.8}}}
            {vsb *} {set line {vsb {0 0.5}}}
            {sweep *} {set kept [expr {[lindex $line 1] in {0.6 0.8} && [lindex $line 2] in {0 0.5}}]}
            end {set kept 1}
        }
        if {[llength $line] == [llength $columns] && [string is double -strict [lindex $line 0]]} {
            if {!$kept} {
                continue
            }
            lset line $index [format %.6g [expr {[lindex $line $index] * $factor}]]
        } elseif {[string match {sweep *} $line] && !$kept} {
            continue
        }
        lappend text $line
    }
    write_text [file join $folder sg13_hv_nmos_tt.tbl] [join $text \n]
    return $folder
}

# One simulation of the check's device, against a stand-in table per column
# that is off by 2 either way
set checked [simulate $check_size [dict get $platiq::tables::check points nmos]]

proc verdicts {folder} {
    platiq::tables::select sg13_hv_nmos tt $folder
    lmap row [platiq::tables::compare sg13_hv_nmos $::checked] {
        if {[lindex $row 5]} continue
        lindex $row 0
    }
}

test tables-ngspice-standin-exact {an unscaled copy passes} -body {
    verdicts [standin [file join $scratch standin-exact] id 1]
} -result {}

foreach name [lrange $platiq::tables::columns 2 end] {
    foreach factor {2 0.5} {
        test tables-ngspice-standin-$name-$factor "$name times $factor in the table fails" -body {
            verdicts [standin [file join $scratch standin-$name-$factor] $name $factor]
        } -result $name
    }
}

test tables-ngspice-standin-run {check-tables on a table with sid doubled} -body {
    platiq::tables::check_all [standin [file join $scratch standin-run] sid 2] sg13_hv_nmos tt
} -result 1 -output {*sg13_hv_nmos  tt        sid   * 7?.??%    20%  MISS*} -match glob

# gm/ID of 27 /V is met on both sides of the peak, and bias takes the
# crossing above it
test tables-ngspice-bias-crossing {bias returns the crossing nearest strong inversion} -body {
    platiq::tables::select sg13_hv_nmos tt $where
    set ratios [lmap vgs {0.2 0.3 0.45 0.5 0.55} {
        set point [platiq::tables::lookup 0.45 $vgs 1.675 0]
        expr {[dict get $point gm] / [dict get $point id] > 27}
    }]
    set point [platiq::tables::bias 0.45 27 1.675 0]
    list $ratios [expr {[dict get $point vgs] > 0.5 && [dict get $point vgs] < 0.55}] \
        [format %.1f [dict get $point gm_id]]
} -result {{0 1 1 1 0} 1 26.9}

# The check must see the faults it is there for

test tables-ngspice-swapped {VGS and VDS swapped in the lookup} -body {
    set swapped [dict create vgs [dict get $check_point vds] vds [dict get $check_point vgs] \
        vsb [dict get $check_point vsb]]
    set simulated [simulate $check_size $check_point]
    platiq::tables::select sg13_hv_nmos tt $where
    set table [platiq::tables::lookup [dict get $check_size length] [dict get $swapped vgs] \
        [dict get $swapped vds] [dict get $swapped vsb] [dict get $check_size width]]
    lmap name {id gm} {
        lindex [platiq::tables::judge [dict get $table $name] [dict get $simulated $name] 0.02] 1
    }
} -result {0 0}

test tables-ngspice-unscaled {width not scaled} -body {
    expr {abs([error_of $check_size $check_point id 10]) > 0.02}
} -result 1

# Known weaknesses, listed in tests/misses. The table holds two 5 um fingers,
# the channel noise without the model's resistances, and a linear
# interpolation over 0.5 V of VSB and 25 mV of VGS.

test tables-ngspice-overlap {cgd of 35 um in 7 fingers within 5%} -body {
    set error [error_of $check_size $check_point cgd]
    expr {abs($error) <= 0.05 ? "within" : "cgd off by [format %.1f [expr {100 * $error}]]%"}
} -result within

test tables-ngspice-noise {sid within 5% of the noise run} -body {
    set error [error_of $check_size $check_point sid]
    expr {abs($error) <= 0.05 ? "within" : "sid off by [format %.1f [expr {100 * $error}]]%"}
} -result within

test tables-ngspice-fingers {37 um in 3 fingers scales within 2%} -body {
    set error [error_of {width 37 fingers 3 length 0.8} $check_point id]
    expr {abs($error) <= 0.02 ? "within" : "id off by [format %.1f [expr {100 * $error}]]%"}
} -result within

test tables-ngspice-vsb-midway {VSB halfway between listed values within 2%} -body {
    set error [error_of $check_size [dict replace $check_point vsb 0.25] id]
    expr {abs($error) <= 0.02 ? "within" : "id off by [format %.1f [expr {100 * $error}]]%"}
} -result within

test tables-ngspice-weak {VGS halfway between grid points in weak inversion within 2%} -body {
    set error [error_of $check_size [dict replace $check_point vgs 0.6125] id]
    expr {abs($error) <= 0.02 ? "within" : "id off by [format %.1f [expr {100 * $error}]]%"}
} -result within

finish
