source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set columns $platiq::tables::columns

# A small table with known values. id goes with the square of VGS and gm
# with VGS, so gm/ID is 2/VGS at every grid point, and the other values are
# linear in VGS, VDS and VSB, so interpolation must give them exactly. The
# longer length carries half the current, and current scales id and gm.
proc synthetic {path {edit {}} {current 1e-4}} {
    set header [list \
        "# synthetic gm/ID table for the tests" \
        "kit ihp-sg13g2" "device sg13_hv_nmos" "condition tt" \
        "models {cornerMOShv.lib mos_tt}" "temp 27" "width 10" "fingers 2" \
        "lengths {1 2}" "vsb {0 1}" "vgs {0.1 1.0 0.1}" "vds {0.5 1.5 0.5}" \
        "columns {$::columns}" \
        "units {V V A S S S F F F F V V A^2/Hz A^2/Hz}"]
    set text [join $header \n]\n
    foreach length {1 2} {
        foreach vsb {0 1} {
            append text "sweep $length $vsb\n"
            foreach vds {0.5 1 1.5} {
                for {set step 1} {$step <= 10} {incr step} {
                    set vgs [expr {$step / 10.0}]
                    set scale [expr {1.0 / $length * (1 + 0.1 * $vds) * (1 - 0.2 * $vsb)}]
                    set values [list $vgs $vds \
                        [expr {$current * $vgs * $vgs * $scale}] [expr {2 * $current * $vgs * $scale}] \
                        [expr {1e-6 * $vds + 1e-7 * $vsb}] [expr {1e-5 * $vgs}] \
                        [expr {1e-14 * (1 + $vgs + 0.5 * $vds + 0.25 * $vsb)}] \
                        [expr {8e-15 * (1 + $vgs)}] [expr {2e-15 * (1 + $vds)}] \
                        [expr {3e-15 + 1e-16 * $vds}] [expr {0.5 + 0.1 * $vsb}] \
                        [expr {0.05 + 0.5 * $vgs}] [expr {1e-24 * $vgs}] [expr {1e-18 * $vgs}]]
                    append text [join [lmap value $values {format %.10g $value}]] \n
                }
            }
        }
    }
    append text end\n
    if {$edit ne ""} {
        set text [apply [list text $edit] $text]
    }
    write_text $path $text
    return $path
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

set table [synthetic [file join $scratch synthetic.tbl]]
platiq::tables::load $table

# Lookup inside the grid

test tables-lookup-1 {grid point} -body {
    set point [platiq::tables::lookup 1 0.5 1.0 0]
    list [near [dict get $point id] 2.75e-5] [near [dict get $point gm] 1.1e-4] \
        [dict get $point length] [near [dict get $point vth] 0.5]
} -result {1 1 1 1}

test tables-lookup-2 {values linear in VGS, VDS and VSB interpolate exactly} -body {
    set point [platiq::tables::lookup 1 0.55 0.75 0.5]
    list [near [dict get $point gm] [expr {2e-4 * 0.55 * 1.075 * 0.9}]] \
        [near [dict get $point gds] [expr {0.75e-6 + 0.5e-7}]] \
        [near [dict get $point cgg] [expr {1e-14 * (1 + 0.55 + 0.375 + 0.125)}]] \
        [near [dict get $point vth] 0.55]
} -result {1 1 1 1}

test tables-lookup-3 {id between grid points is the straight line between them} -body {
    set point [platiq::tables::lookup 1 0.45 0.5 0]
    near [dict get $point id] [expr {1e-4 * (0.16 + 0.25) / 2 * 1.05}]
} -result 1

test tables-lookup-4 {a listed length, also as it is written in another form} -body {
    lmap length {1 2.0 2e0 1.0000000001} {
        dict get [platiq::tables::lookup $length 0.5 1.0 0] length
    }
} -result {1 2 2 1}

foreach {name length} {between 1.5 near-shorter 1.001 near-longer 1.999} {
    test tables-lookup-length-$name "length $length um, not a listed one, is refused" -body {
        platiq::tables::lookup $length 0.5 1.0 0
    } -returnCodes error -result "length $length um is not a listed length of sg13_hv_nmos at tt (1, 2 um), and a lookup does not interpolate between lengths"
}

test tables-lookup-5 {width scales current, conductance, capacitance and noise, not voltages} -body {
    set narrow [platiq::tables::lookup 1 0.5 1.0 0]
    set wide [platiq::tables::lookup 1 0.5 1.0 0 30]
    list {*}[lmap name {id gm gds gmbs cgg cgs cgd cdd sid sfl} {
        near [dict get $wide $name] [expr {3 * [dict get $narrow $name]}]
    }] [expr {[dict get $wide vth] == [dict get $narrow vth]}] \
        [expr {[dict get $wide vdsat] == [dict get $narrow vdsat]}]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test tables-lookup-clamp {a point less than 1 nV outside the grid takes the values on its edge} -body {
    set result {}
    foreach {outside edge} [list [expr {0.1 - 5e-10}] 0.1 [expr {1.0 + 5e-10}] 1.0] {
        set point [platiq::tables::lookup 1 $outside 1.0 0.5]
        lappend result [expr {[dict get $point id] == [dict get [platiq::tables::lookup 1 $edge 1.0 0.5] id]}]
    }
    set result
} -result {1 1}

# The sums must add the points in their order. 1e16 + 1 rounds back to
# 1e16, so the two orders give unequal sums.
test tables-summer-order {weighted sums add the points from 0.0 in their order} -body {
    set summer [platiq::tables::Summer 3]
    list [apply $summer 1.0 {1.0 0.25} 1.0 {1e16 0.5} 1.0 {-1e16 0.125}] \
        [apply $summer 1.0 {-1e16 0.125} 1.0 {1e16 0.5} 1.0 {1.0 0.25}] \
        [apply [platiq::tables::Summer 2] 0.5 {2.0 -4.0} 0.25 {8.0 4.0}]
} -result {{0.0 0.875} {1.0 0.875} {3.0 -1.0}}

test tables-lookup-6 {zero width} -body {
    platiq::tables::lookup 1 0.5 1.0 0 0
} -returnCodes error -result {width '0' is not a positive number}

# Edges: just inside is answered, just outside refused

foreach {name length vgs vds vsb} {
    vgs-low    1 0.1    1.0    0.5
    vgs-high   1 1.0    1.0    0.5
    vds-low    1 0.5    0.5    0.5
    vds-high   1 0.5    1.5    0.5
    vsb-low    1 0.5    1.0    0
    vsb-high   1 0.5    1.0    1
    length-low 1 0.5    1.0    0.5
    length-high 2 0.5   1.0    0.5
} {
    test tables-edge-inside-$name "$name on the edge is answered" -body {
        dict exists [platiq::tables::lookup $length $vgs $vds $vsb] id
    } -result 1
}

foreach {name arguments message} {
    vgs-low     {1 0.0999 1.0 0.5}  {VGS 0.0999 V is outside the table of sg13_hv_nmos at tt (0.1 to 1.0 V)}
    vgs-high    {1 1.0001 1.0 0.5}  {VGS 1.0001 V is outside the table of sg13_hv_nmos at tt (0.1 to 1.0 V)}
    vds-low     {1 0.5 0.4999 0.5}  {VDS 0.4999 V is outside the table of sg13_hv_nmos at tt (0.5 to 1.5 V)}
    vds-high    {1 0.5 1.5001 0.5}  {VDS 1.5001 V is outside the table of sg13_hv_nmos at tt (0.5 to 1.5 V)}
    vsb-low     {1 0.5 1.0 -0.0001} {VSB -0.0001 V is outside the table of sg13_hv_nmos at tt (0 to 1 V)}
    vsb-high    {1 0.5 1.0 1.0001}  {VSB 1.0001 V is outside the table of sg13_hv_nmos at tt (0 to 1 V)}
    length-low  {0.9999 0.5 1.0 0.5} {length 0.9999 um is outside the table of sg13_hv_nmos at tt (1 to 2 um)}
    length-high {2.0001 0.5 1.0 0.5} {length 2.0001 um is outside the table of sg13_hv_nmos at tt (1 to 2 um)}
    garbled     {1 half 1.0 0.5}    {VGS 'half' is not a number}
} {
    test tables-edge-outside-$name "$name just outside is refused" -body {
        platiq::tables::lookup {*}$arguments
    } -returnCodes error -result $message
}

# Axes of the loaded table

test tables-axis {listed values of the loaded table} -body {
    lmap name {lengths vsb vgs vds} {
        set values [platiq::tables::axis $name]
        list [llength $values] [lindex $values 0] [lindex $values end]
    }
} -result {{2 1 2} {2 0 1} {10 0.1 1.0} {3 0.5 1.5}}

test tables-axis-unknown {an unknown axis is refused} -body {
    platiq::tables::axis vbs
} -returnCodes error -result {unknown table axis 'vbs' (known: lengths, vsb, vgs, vds)}

test tables-axis-none {no table loaded} -body {
    set platiq::tables::table {}
    platiq::tables::axis vsb
} -cleanup {
    platiq::tables::load $table
} -returnCodes error -result {no gm/ID table is loaded}

# A table whose VSB ends at 1 V, as before the axis went to 2 V, clamps
# the switches there and not at 2 V
test tables-body-clamp {Body clamps at the loaded table's own last VSB} -body {
    lmap vsb {0.4 1 1.0001 1.8 2.5} {platiq::size::Body $vsb}
} -result {0.4 1 1 1 1}

# From gm/ID to bias

test tables-bias-1 {two targets, then the same two the other way round} -body {
    set first [lmap target {4 5} {platiq::tables::bias 1 $target 1.0 0}]
    set second [lmap target {5 4} {platiq::tables::bias 1 $target 1.0 0}]
    list {*}[lmap point $first {format %.6g [dict get $point vgs]}] \
        {*}[lmap point $second {format %.6g [dict get $point vgs]}] \
        [expr {[lindex $first 0] eq [lindex $second 1] && [lindex $first 1] eq [lindex $second 0]}]
} -result {0.5 0.4 0.4 0.5 1}

test tables-bias-2 {current density at the target} -body {
    set point [platiq::tables::bias 1 4 1.0 0]
    list [near [dict get $point id_density] [expr {2.75e-5 / 10}]] [near [dict get $point gm_id] 4]
} -result {1 1}

test tables-bias-3 {higher gm/ID, lower density} -body {
    set weak [platiq::tables::bias 1 10 1.0 0]
    set strong [platiq::tables::bias 1 2.5 1.0 0]
    expr {[dict get $weak id_density] < [dict get $strong id_density]
          && [dict get $weak vgs] < [dict get $strong vgs]}
} -result 1

test tables-bias-4 {target between grid points} -body {
    format %.6g [dict get [platiq::tables::bias 1 4.5 1.0 0] vgs]
} -result 0.45

test tables-bias-5 {target above the table} -body {
    platiq::tables::bias 1 20.5 1.0 0
} -returnCodes error -result {gm/ID of 20.5 /V is not reached by sg13_hv_nmos at tt at L 1 um, VDS 1.0 V, VSB 0 V (the table spans 2 to 20 /V)}

test tables-bias-6 {target below the table} -body {
    platiq::tables::bias 1 1.9 1.0 0
} -returnCodes error -match glob -result {gm/ID of 1.9 /V is not reached by *(the table spans 2 to 20 /V)}

test tables-bias-7 {garbled target} -body {
    platiq::tables::bias 1 -3 1.0 0
} -returnCodes error -result {gm/ID target '-3' is not a positive number}

# Damaged and missing tables

proc refused {name edit} {
    set path [synthetic [file join $::scratch $name.tbl] $edit]
    set status [catch {platiq::tables::load $path} message]
    list $status [string map [list $path TABLE] $message]
}

test tables-file-1 {last lines cut off} -body {
    refused cut {join [lrange [split $text \n] 0 end-20] \n}
} -result {1 {TABLE is truncated in sweep 2 1}}

test tables-file-2 {cut inside a row} -body {
    refused row {string range $text 0 [expr {[string first "sweep 1 1" $text] + 40}]}
} -result {1 {TABLE line 47: 6 values, not 14}}

test tables-file-3 {whole sweeps missing} -body {
    refused sweeps {string range $text 0 [expr {[string first "sweep 2 0" $text] - 1}]}
} -result {1 {TABLE is truncated: sweep 2 0 is missing}}

test tables-file-4 {no end line} -body {
    refused end {string range $text 0 end-4}
} -result {1 {TABLE is truncated or has lines after its last sweep (no single 'end' line at its end)}}

test tables-file-5 {a word where a value belongs} -body {
    refused word {regsub {\n0.3 1 \S+} $text "\n0.3 1 nan"}
} -result {1 {TABLE line 28: 'nan' is not a number}}

test tables-file-6 {header without its grid} -body {
    refused grid {regsub {vds \{0.5 1.5 0.5\}\n} $text {}}
} -result {1 {TABLE: header has no vds}}

test tables-file-7 {garbled header line} -body {
    refused header {regsub {temp 27} $text {temp 27 C}}
} -result {1 {TABLE line 6: garbled header line 'temp 27 C'}}

test tables-file-8 {rows out of grid order} -body {
    refused order {regsub {\n0.2 0.5 } $text "\n0.3 0.5 "}
} -result {1 {TABLE line 17 is not at VGS 0.2, VDS 0.5}}

test tables-file-9 {lengths not rising} -body {
    refused lengths {regsub {lengths \{1 2\}} $text {lengths {2 1}}}
} -result {1 {TABLE: lengths must rise, but 1 follows 2}}

test tables-file-10 {missing table} -body {
    platiq::tables::load [file join $scratch nothing.tbl]
} -returnCodes error -match glob -result {gm/ID table */nothing.tbl not found (make tables builds it)}

test tables-file-11 {a refused table leaves the loaded one in use} -body {
    platiq::tables::load $table
    catch {platiq::tables::load [file join $scratch nothing.tbl]}
    list [dict get $platiq::tables::table path] [dict get [platiq::tables::lookup 1 0.5 1.0 0] length]
} -result [list $table 1]

test tables-select {one table loaded at a time} -setup {
    set folder [file join $scratch select]
    synthetic [file join $folder sg13_hv_nmos_tt.tbl]
    synthetic [file join $folder sg13_hv_pmos_ff.tbl] {
        string map {{device sg13_hv_nmos} {device sg13_hv_pmos} {condition tt} {condition ff}} $text
    }
} -body {
    platiq::tables::select sg13_hv_nmos tt $folder
    set first [platiq::tables::Name]
    platiq::tables::select sg13_hv_pmos ff $folder
    list $first [platiq::tables::Name] [file tail [dict get $platiq::tables::table path]]
} -cleanup {
    platiq::tables::load $table
} -result {{sg13_hv_nmos at tt} {sg13_hv_pmos at ff} sg13_hv_pmos_ff.tbl}

test tables-select-other {a table under another name is refused} -setup {
    set folder [file join $scratch other]
    synthetic [file join $folder sg13_hv_nmos_ss.tbl]
} -body {
    list [catch {platiq::tables::select sg13_hv_nmos ss $folder} message] \
        [string map [list $folder FOLDER] $message] $platiq::tables::table
} -cleanup {
    platiq::tables::load $table
} -result {1 {FOLDER/sg13_hv_nmos_ss.tbl holds condition tt, not ss} {}}

# One read per table, then only switches

# Synthetic tables in one folder, each under its own device and condition
# and with its own current
proc table_set {name tables} {
    set folder [file join $::scratch $name]
    foreach {device condition current} $tables {
        set names [list {device sg13_hv_nmos} "device $device" {condition tt} "condition $condition"]
        synthetic [file join $folder ${device}_$condition.tbl] "string map {$names} \$text" $current
    }
    return $folder
}

proc current_at_half {} {
    format %.4g [dict get [platiq::tables::lookup 1 0.5 1.0 0] id]
}

test tables-select-once {a table selected twice is read once, the second time without its file} -setup {
    set folder [table_set once {sg13_hv_nmos tt 1e-4}]
} -body {
    set before $platiq::tables::loads
    platiq::tables::select sg13_hv_nmos tt $folder
    file delete [file join $folder sg13_hv_nmos_tt.tbl]
    platiq::tables::select sg13_hv_nmos tt $folder
    list [expr {$platiq::tables::loads - $before}] [platiq::tables::Name] [current_at_half]
} -cleanup {
    platiq::tables::load $table
} -result {1 {sg13_hv_nmos at tt} 2.75e-05}

test tables-select-alternate {two tables alternated keep their own values, in both orders} -setup {
    set folder [table_set alternate {sg13_hv_nmos tt 1e-4 sg13_hv_nmos ss 3e-4}]
} -body {
    set before $platiq::tables::loads
    set currents {}
    foreach condition {tt ss tt ss ss tt} {
        platiq::tables::select sg13_hv_nmos $condition $folder
        lappend currents $condition [current_at_half]
    }
    list $currents [expr {$platiq::tables::loads - $before}]
} -cleanup {
    platiq::tables::load $table
} -result {{tt 2.75e-05 ss 8.25e-05 tt 2.75e-05 ss 8.25e-05 ss 8.25e-05 tt 2.75e-05} 2}

test tables-select-truncated {a truncated table is refused again after another select and after mending} -setup {
    set folder [table_set truncated {sg13_hv_nmos tt 1e-4 sg13_hv_pmos tt 2e-4}]
    set path [file join $folder sg13_hv_nmos_tt.tbl]
    set whole [read_text $path]
    write_text $path [string range $whole 0 end-4]
} -body {
    set result {}
    lappend result [catch {platiq::tables::select sg13_hv_nmos tt $folder} message] \
        [string map [list $folder FOLDER] $message] $platiq::tables::table
    platiq::tables::select sg13_hv_pmos tt $folder
    lappend result [current_at_half]
    write_text $path $whole
    lappend result [catch {platiq::tables::select sg13_hv_nmos tt $folder} message] \
        [string map [list $folder FOLDER] $message] $platiq::tables::table
} -cleanup {
    platiq::tables::load $table
} -result [list \
    1 {FOLDER/sg13_hv_nmos_tt.tbl is truncated or has lines after its last sweep (no single 'end' line at its end)} {} \
    5.5e-05 \
    1 {FOLDER/sg13_hv_nmos_tt.tbl is truncated or has lines after its last sweep (no single 'end' line at its end)} {}]

test tables-select-kit {a table of another kit is refused on every select} -setup {
    set folder [table_set kit {sg13_hv_nmos tt 1e-4}]
    set path [file join $folder sg13_hv_nmos_tt.tbl]
    set whole [read_text $path]
    write_text $path [string map {{kit ihp-sg13g2} {kit nokit}} $whole]
} -body {
    set result {}
    lappend result [catch {platiq::tables::select sg13_hv_nmos tt $folder} message] \
        [string map [list $folder FOLDER] $message] $platiq::tables::table
    write_text $path $whole
    lappend result [catch {platiq::tables::select sg13_hv_nmos tt $folder} message] \
        [string map [list $folder FOLDER] $message] $platiq::tables::table
} -cleanup {
    platiq::tables::load $table
} -result {1 {FOLDER/sg13_hv_nmos_tt.tbl holds kit nokit, not ihp-sg13g2} {} 1 {FOLDER/sg13_hv_nmos_tt.tbl holds kit nokit, not ihp-sg13g2} {}}

test tables-select-rebuild {a damaged table in the project's folder is refused with the command that rebuilds it} -setup {
    set folder [table_set rebuild {sg13_hv_nmos tt 1e-4}]
    set path [file join $folder sg13_hv_nmos_tt.tbl]
    set lines [split [string trimright [read_text $path] \n] \n]
    write_text $path [join [lrange $lines 0 end-1] \n]\n
    set project $platiq::tables::folder
    set platiq::tables::folder $folder
} -body {
    catch {platiq::tables::select sg13_hv_nmos tt} message
    string map [list $folder FOLDER] $message
} -cleanup {
    set platiq::tables::folder $project
    platiq::tables::load $table
} -result {FOLDER/sg13_hv_nmos_tt.tbl is truncated or has lines after its last sweep (no single 'end' line at its end); rebuild it with bin/platiq tables sg13_hv_nmos tt}

test tables-cli-truncated {lookup on a table cut by its last line names the command that rebuilds it} -setup {
    set folder [sandbox]
    set path [synthetic [file join $folder build gmid sg13_hv_nmos_tt.tbl]]
    set lines [split [string trimright [read_text $path] \n] \n]
    write_text $path [join [lrange $lines 0 end-1] \n]\n
} -body {
    platiq_run $folder {} lookup sg13_hv_nmos tt 1 0.5 1.0 0
} -result {status 1 stderr {platiq: build/gmid/sg13_hv_nmos_tt.tbl is truncated or has lines after its last sweep (no single 'end' line at its end); rebuild it with bin/platiq tables sg13_hv_nmos tt}}

test tables-select-missing {a missing table is looked for again on the next select} -body {
    set folder [file join $scratch missing]
    set first [catch {platiq::tables::select sg13_hv_nmos tt $folder} message]
    table_set missing {sg13_hv_nmos tt 1e-4}
    platiq::tables::select sg13_hv_nmos tt $folder
    list $first [string map [list $folder FOLDER] $message] [platiq::tables::Name]
} -cleanup {
    platiq::tables::load $table
} -result {1 {gm/ID table FOLDER/sg13_hv_nmos_tt.tbl not found (make tables builds it)} {sg13_hv_nmos at tt}}

test tables-select-rewritten {a table written again by a build is read again} -setup {
    set folder [table_set rewritten {sg13_hv_nmos tt 1e-4}]
} -body {
    platiq::tables::select sg13_hv_nmos tt $folder
    set currents [list [current_at_half]]
    table_set rewritten {sg13_hv_nmos tt 3e-4}
    platiq::tables::select sg13_hv_nmos tt $folder
    lappend currents [current_at_half]
    platiq::tables::Forget [file join $folder sg13_hv_nmos_tt.tbl]
    platiq::tables::select sg13_hv_nmos tt $folder
    lappend currents [current_at_half]
} -cleanup {
    platiq::tables::load $table
} -result {2.75e-05 2.75e-05 8.25e-05}

test tables-file-12 {header alone} -body {
    refused header_only {string range $text 0 [expr {[string first "sweep 1 0" $text] - 1}]}
} -result {1 {TABLE is truncated: it holds no sweep}}

# Sweep decks

test tables-deck-1 {nmos deck: title, models, temperature, sources and sweep} -body {
    set lines [split [platiq::tables::sweep_deck sg13_hv_nmos ss 0.45 0.5] \n]
    list [lindex $lines 0] [lindex [lindex $lines 1] end] [lindex $lines 2] \
        {*}[lsearch -all -inline -regexp $lines {^(V[gdb] |XM1 |dc )}]
} -result [list \
    {sg13_hv_nmos ss l=0.45u vsb=0.5: gm/ID sweep (written by bin/platiq tables)} mos_ss {.temp 85} \
    {Vg g 0 0} {Vd d 0 0.05} {Vb 0 b 0.5} {XM1 d g 0 b sg13_hv_nmos w=10u l=0.45u ng=2} \
    {dc Vg 0 3.3 0.025 Vd 0.05 3.3 0.325}]

test tables-deck-2 {pmos deck turns the sources round} -body {
    set lines [split [platiq::tables::sweep_deck sg13_hv_pmos ff 0.40 1] \n]
    list [lindex [lindex $lines 1] end] [lindex $lines 2] \
        {*}[lsearch -all -inline -regexp $lines {^(V[gdb] |XM1 |let vgs)}]
} -result {mos_ff {.temp -40} {Vg 0 g 0} {Vd 0 d 0.05} {Vb b 0 1} {XM1 d g 0 b sg13_hv_pmos w=10u l=0.40u ng=2} {let vgs = -1 * v(g)}}

test tables-deck-3 {terminal capacitances add the overlaps} -body {
    lsearch -all -inline -regexp [split [platiq::tables::sweep_deck sg13_hv_nmos tt 1 0] \n] {^let c}
} -result [list \
    {let cgg = @n.xm1.nsg13_hv_nmos[cgg] + @n.xm1.nsg13_hv_nmos[cgsol] + @n.xm1.nsg13_hv_nmos[cgdol]} \
    {let cgs = @n.xm1.nsg13_hv_nmos[cgs] + @n.xm1.nsg13_hv_nmos[cgsol]} \
    {let cgd = @n.xm1.nsg13_hv_nmos[cgd] + @n.xm1.nsg13_hv_nmos[cgdol]} \
    {let cdd = @n.xm1.nsg13_hv_nmos[cdd] + @n.xm1.nsg13_hv_nmos[cgdol] + @n.xm1.nsg13_hv_nmos[cjd]}]

test tables-deck-4 {unknown device and condition} -body {
    list [catch {platiq::tables::sweep_deck sg13_lv_nmos tt 1 0} first] $first \
        [catch {platiq::tables::sweep_deck sg13_hv_nmos hot 1 0} second] $second
} -result {1 {kit ihp-sg13g2 has no MOS device 'sg13_lv_nmos' (known: sg13_hv_nmos, sg13_hv_pmos)} 1 {unknown table condition 'hot' (known: tt, ss, ff)}}

test tables-grid {240 sweeps of 133 by 11 points, VSB up to 2 V} -body {
    set vsb [dict get $platiq::tables::grid vsb]
    set sweeps 0
    foreach device [platiq::kit::mos_devices] {
        incr sweeps [expr {[llength [platiq::tables::lengths $device]] * [llength $vsb] * 3}]
    }
    set vds [platiq::tables::values [dict get $platiq::tables::grid vds]]
    list $sweeps [llength [platiq::tables::values [dict get $platiq::tables::grid vgs]]] \
        [llength $vds] [lindex $vds 0] [lindex $vds end] $vsb
} -result {240 133 11 0.05 3.3 {0 0.5 1 1.5 2}}

# The table conditions are the process and temperature of the corners in
# the limits file.
test tables-conditions {conditions match the specification's corners} -body {
    set text [read_text [file join $root signoff tia.limits.toml]]
    set pairs {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        regexp -line {^process\s*=\s*"(\w+)"} $block -> process
        regexp -line {^temp\s*=\s*(-?\d+)} $block -> temp
        lappend pairs [list $process $temp]
    }
    set tables [lmap {name setting} $platiq::tables::conditions {
        list [dict get $setting process] [dict get $setting temp]
    }]
    expr {[lsort -unique $pairs] eq [lsort $tables]}
} -result 1

# Sweep output as ngspice writes it, with one value changed
proc sweep_file {name {row -1} {column 0} {value {}}} {
    set lines [list " v-sweep [join $::columns]"]
    set index 0
    foreach vds [platiq::tables::values {0.05 3.3 0.325}] {
        foreach vgs [platiq::tables::values {0 3.3 0.025}] {
            set fields [list $vgs $vgs $vds 1.0e-06 1.0e-05 1.0e-06 1.0e-07 1.0e-14 \
                8.0e-15 2.0e-15 3.0e-15 6.0e-01 1.0e-01 1.0e-24 1.0e-18]
            if {$index == $row} {
                lset fields $column $value
            }
            lappend lines " [join $fields]"
            incr index
        }
    }
    set path [file join $::scratch $name.dat]
    write_text $path [join $lines \n]\n
    return $path
}

test tables-sweep-1 {a whole sweep is read and rounded} -body {
    set rows [split [string trim [platiq::tables::read_sweep [sweep_file whole]]] \n]
    list [llength $rows] [lindex $rows 0] [lindex $rows end]
} -result {1463 {0 0.05 1e-06 1e-05 1e-06 1e-07 1e-14 8e-15 2e-15 3e-15 0.6 0.1 1e-24 1e-18} {3.3 3.3 1e-06 1e-05 1e-06 1e-07 1e-14 8e-15 2e-15 3e-15 0.6 0.1 1e-24 1e-18}}

foreach {name row column value message} {
    inf     700 4 inf     {inf.dat line 702: 'inf' is not a number}
    nan     700 4 nan     {nan.dat line 702: 'nan' is not a number}
    word    10  9 -       {word.dat line 12: '-' is not a number}
    missing 10  9 {}      {missing.dat line 12 has 14 fields, not 15}
    order   5   1 0.5     {order.dat line 7 is at VGS 0.5, VDS 0.05, not at 0.125, 0.05}
} {
    test tables-sweep-$name "sweep output with $name refused" -body {
        platiq::tables::read_sweep [sweep_file $name $row $column $value]
    } -returnCodes error -result $message
}

# ngspice runner

test spice-prepare {run folder holds the kit's .spiceinit and one thread} -body {
    set folder [platiq::spice::prepare [file join $scratch prepared]]
    set text [read_text [file join $folder .spiceinit]]
    list [string match "[read_text [platiq::kit::spiceinit]]*" $text] \
        [lindex [split [string trim $text] \n] end]
} -result {1 {set num_threads=1}}

test spice-workers-cores {one worker per core, whatever OMP_NUM_THREADS says} -setup {
    set saved [array get env OMP_*]
    set env(OMP_NUM_THREADS) 1
    set env(OMP_THREAD_LIMIT) 1
} -body {
    expr {[platiq::spice::workers] == [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]}
} -cleanup {
    unset -nocomplain env(OMP_NUM_THREADS) env(OMP_THREAD_LIMIT)
    array set env $saved
} -result 1

test spice-workers {no workers} -body {
    platiq::spice::run_all {{name none deck {}}} [file join $scratch none] 0 list
} -returnCodes error -result {worker count '0' is not a positive integer}

# Sweep runs on stand-ins: each is refused, and an earlier table stays as it was

# Runs go out in parallel, so the sweep that fails first may be any of them.
foreach {name message} {
    fails   {platiq: ngspice failed on sg13_hv_nmos tt l=* vsb=* (exit status 2, run folder build/gmid/run/worker*), last lines:*Error: could not find include file}
    silent  {platiq: sg13_hv_nmos tt l=* vsb=*: ngspice wrote no sweep.dat}
    short   {platiq: sg13_hv_nmos tt l=* vsb=*: sweep.dat has 1 rows, not 1463}
    garbled {platiq: sg13_hv_nmos tt l=* vsb=*: sweep.dat line 737: 'garbage' is not a number}
    error   {platiq: ngspice reported an error on sg13_hv_nmos tt l=* vsb=* (run folder build/gmid/run/worker*): Error: unknown subckt*}
} {
    test tables-run-$name "ngspice $name: refused, earlier table untouched" -setup {
        set folder [sandbox]
        write_text [file join $folder build gmid sg13_hv_nmos_tt.tbl] "earlier table\n"
        set before [snapshot [file join $folder build gmid]]
    } -body {
        set standin [file join $cases ngspice $name]
        set run [platiq_run $folder [list PATH=$standin:$env(PATH)] tables sg13_hv_nmos tt]
        set after [snapshot [file join $folder build gmid]]
        set tables [lmap path [dict keys [dict filter $after key *.tbl*]] {file tail $path}]
        set stderr [dict get $run stderr]
        list [dict get $run status] [expr {[string match $message $stderr] ? "as expected" : $stderr}] \
            $tables [dict get $after [file join $folder build gmid sg13_hv_nmos_tt.tbl]]
    } -result [list 1 {as expected} sg13_hv_nmos_tt.tbl "earlier table\n"]
}

foreach {name environment arguments message} [list \
    nokit {} {--kit nokit tables} {platiq: unknown kit 'nokit' (known: ihp-sg13g2)} \
    unset {-u PDK_ROOT} {tables} {platiq: PDK_ROOT is not set*} \
    empty [list PDK_ROOT=[file join $scratch empty]] {tables} {platiq: kit ihp-sg13g2 not found*} \
    no-ngspice {PATH=/usr/bin:/bin} {tables sg13_hv_nmos tt} {platiq: ngspice not found on PATH} \
    device {} {tables sg13_lv_nmos} {platiq: kit ihp-sg13g2 has no MOS device 'sg13_lv_nmos'*} \
    condition {} {tables sg13_hv_nmos hot} {platiq: unknown table condition 'hot'*} \
    extra {} {tables sg13_hv_nmos tt ss} {platiq: too many arguments: tables sg13_hv_nmos tt ss} \
    lookup {} {lookup sg13_hv_nmos tt 1 0.5} {platiq: lookup needs DEVICE CONDITION L VGS VDS VSB, for example*} \
    no-table {} {lookup sg13_hv_nmos tt 1 0.5 1 0} {platiq: gm/ID table build/gmid/sg13_hv_nmos_tt.tbl not found (make tables builds it)} \
    check {} {check-tables} {platiq: gm/ID table build/gmid/sg13_hv_nmos_tt.tbl not found (make tables builds it)} \
] {
    test tables-refuse-$name "platiq [join $arguments] is refused ($name) and writes nothing" -setup {
        set folder [sandbox]
        file mkdir [file join $scratch empty]
        set before [snapshot $folder]
    } -body {
        set run [platiq_run $folder $environment {*}$arguments]
        list [dict get $run status] [string match $message [dict get $run stderr]] \
            [expr {[snapshot $folder] eq $before}]
    } -result {1 1 1}
}

test tables-cli {lookup and bias from the command line} -setup {
    set folder [sandbox]
    synthetic [file join $folder build gmid sg13_hv_nmos_tt.tbl]
} -body {
    set platiq [list [info nameofexecutable] [file join $folder bin platiq]]
    set point [split [exec {*}$platiq lookup sg13_hv_nmos tt 1 0.5 1.0 0 20] \n]
    set plain [split [exec {*}$platiq lookup sg13_hv_nmos tt 1 0.5 1.0 0] \n]
    set bias [split [exec {*}$platiq bias sg13_hv_nmos tt 1 4 1.0 0] \n]
    list [lrange $point 0 1] [lsearch -inline -regexp $point {^id }] [lsearch -all -inline -regexp $plain {^(width|id) }] \
        [lsearch -all -inline -regexp $bias {^(width|vgs|gm_id|id_density) }]
} -result {{{length     1            um} {width      20           um}} {id         5.5e-05      A}\
    {{width      10           um} {id         2.75e-05     A}}\
    {{width      10           um} {vgs        0.5          V} {gm_id      4            1/V} {id_density 2.75e-06     A/um}}}

test tables-cli-length {lookup at a length between the table's lengths is refused} -setup {
    set folder [sandbox]
    synthetic [file join $folder build gmid sg13_hv_nmos_tt.tbl]
} -body {
    platiq_run $folder {} lookup sg13_hv_nmos tt 1.5 0.5 1.0 0
} -result {status 1 stderr {platiq: length 1.5 um is not a listed length of sg13_hv_nmos at tt (1, 2 um), and a lookup does not interpolate between lengths}}

# The second simulation's judgement, just inside and just past each limit

foreach {name table simulated limit result} {
    id-above-inside  1.0199 1 0.02 1
    id-above-outside 1.0201 1 0.02 0
    id-below-inside  0.9801 1 0.02 1
    id-below-outside 0.9799 1 0.02 0
    cgg-inside       1.0499 1 0.05 1
    cgg-outside      1.0501 1 0.05 0
    halved           0.5    1 0.02 0
    doubled          2.0    1 0.02 0
} {
    test tables-judge-$name "table $table against ngspice $simulated, limit $limit" -body {
        lindex [platiq::tables::judge $table $simulated $limit] 1
    } -result $result
}

test tables-judge-zero {a zero from ngspice is no answer} -body {
    platiq::tables::judge 1e-4 0 0.02
} -returnCodes error -result {the simulated value is zero, so no relative error can be formed}

test tables-judge-garbled {garbled value} -body {
    platiq::tables::judge 1e-4 nan 0.02
} -returnCodes error -result {'nan' is not a number}

foreach {name log message} {
    missing   "id = 1e-4\ngm = 1e-3\n"            {ngspice printed 0 values of cgg, not one}
    twice     "id = 1e-4\ngm = 1e-3\ncgg = 1e-13\ncgg = 1e-13\n" {ngspice printed 2 values of cgg, not one}
    garbled   "id = 1e-4\ngm = 1e-3\ncgg = 1e-13x\n"  {ngspice printed cgg = 1e-13x, which is not a number}
} {
    test tables-figures-$name "check output with cgg $name" -body {
        platiq::tables::figures $log {id gm cgg}
    } -returnCodes error -result $message
}

test tables-check-standin {check-tables on a run that prints no cgg} -setup {
    set folder [sandbox]
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach condition {tt ss ff} {
            set names [list {device sg13_hv_nmos} "device $device" {condition tt} "condition $condition"]
            synthetic [file join $folder build gmid ${device}_$condition.tbl] "string map {$names} \$text"
        }
    }
} -body {
    set standin [file join $cases ngspice no_cgg]
    set run [platiq_run $folder [list PATH=$standin:$env(PATH)] check-tables]
    list [dict get $run status] [string match \
        {platiq: sg13_hv_* check: ngspice printed 0 values of cgg, not one} [dict get $run stderr]]
} -result {1 1}

finish
