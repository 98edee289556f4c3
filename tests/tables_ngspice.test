source [file join [file dirname [file normalize [info script]]] support.tcl]

# One real table, sg13_hv_nmos at tt, swept by ngspice into a sandbox
platiq::kit::use ihp-sg13g2
set folder [sandbox]
set build [platiq_run $folder {} tables sg13_hv_nmos tt]
set where [file join $folder build gmid]

# Direct ngspice operating point and gate capacitance of one device
proc simulate {size point} {
    set ::simulated {}
    set deck [platiq::tables::check_deck sg13_hv_nmos tt $size $point]
    platiq::spice::run_all [list [dict create name probe deck $deck]] [file join $::scratch probe] 1 \
        [list apply {{job folder log} {set ::simulated [platiq::tables::figures $log {id gm cgg}]}}]
    return $::simulated
}

proc error_of {size point name {width {}}} {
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
} -result 0 -output {*sg13_hv_nmos  tt        id  *ok*gm  *ok*cgg *ok*} -match glob

# The check must see the faults it is there for

test tables-ngspice-swapped {VGS and VDS swapped in the lookup} -body {
    set swapped [dict create vgs [dict get $check_point vds] vds [dict get $check_point vgs] \
        vsb [dict get $check_point vsb]]
    set simulated [simulate $check_size $check_point]
    set table [platiq::tables::lookup [dict get $check_size length] [dict get $swapped vgs] \
        [dict get $swapped vds] [dict get $swapped vsb] [dict get $check_size width]]
    lmap name {id gm} {
        lindex [platiq::tables::judge [dict get $table $name] [dict get $simulated $name] 0.02] 1
    }
} -result {0 0}

test tables-ngspice-unscaled {width not scaled} -body {
    expr {abs([error_of $check_size $check_point id 10]) > 0.02}
} -result 1

# Known weaknesses, listed in tests/misses. The table holds 5 um fingers and
# a linear interpolation over 0.5 V of VSB and 25 mV of VGS.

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
