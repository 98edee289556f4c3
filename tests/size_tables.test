source [file join [file dirname [file normalize [info script]]] support.tcl]

# These cases read the gm/ID tables that make tables builds in build/gmid.
platiq::kit::use ihp-sg13g2
set platiq::tables::folder [file join $root build gmid]
foreach condition {tt ss ff} {
    if {![file isfile [file join $platiq::tables::folder sg13_hv_nmos_$condition.tbl]]} {
        error "build/gmid holds no sg13_hv_nmos table at $condition, run make tables first"
    }
}
set spec [platiq::spec::read [file join $root signoff tia.limits.toml]]
set choices [platiq::size::choices tia $root]
set corners [platiq::size::corners $spec]
set targets [platiq::size::targets $spec $choices]
set hand [platiq::design::evaluate hand_design.tcl [file join $cases hand_design.tcl]]

proc zt_failure {design} {
    set result [platiq::size::predict $design $::corners]
    foreach failure [platiq::size::failures $result $::targets] {
        if {[lindex $failure 0] eq "zt_max_gain"} {
            return [list [format %.2f [lindex $failure 1]] [lindex $failure 3]]
        }
    }
    return passes
}

# Design review, DR1

test size-tables-rfb-1 {a fixed design at Rfb = 5.0 kOhm is rejected at slow_lowr} -body {
    set design $hand
    dict set design feedback ohm 5000
    lassign [zt_failure $design] value where
    list [expr {$value < 72}] [lindex $where 0]
} -result {1 slow_lowr}

test size-tables-rfb-2 {the same design at Rfb = 5.85 kOhm meets Zt with margin} -body {
    zt_failure $hand
} -result passes

# Refusals

# Sandbox whose sizer sees the project's tables and a changed design file
proc sizer_sandbox {changes} {
    set folder [sandbox]
    file mkdir [file join $folder build]
    file link -symbolic [file join $folder build gmid] [file join $::root build gmid]
    set path [file join $folder designs tia design.tcl]
    set text [read_text $path]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "design file has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    write_text $path $text
    return $folder
}

set narrow {
    "lengths {0.45 0.6 0.8}" "lengths {0.45}"
    "gm_id {5 5.5 6 6.5 7 8 9 10 12}" "gm_id {5.5 6}"
    "finger_um {4 5 6}" "finger_um {6}"
}

test size-tables-refuse-1 {with no candidate left the sizer names the row, corner and shortfall, and writes nothing} -setup {
    set folder [sizer_sandbox [list {*}$narrow "bw_3db {12 %}" "bw_3db {60 %}"]]
    set before [snapshot [file join $folder designs]]
} -body {
    set run [platiq_run $folder {} size tia]
    list [dict get $run status] \
        [regexp {bw_3db[^\n]* at slow[^\n]*needs at least 192(\.0)? MHz with margin[^\n]*short by [0-9.]+ MHz} \
            [dict get $run stderr]] \
        [expr {[snapshot [file join $folder designs]] eq $before}]
} -result {1 1 1}

test size-tables-run-1 {a narrow search writes a sizing that meets every target} -setup {
    set folder [sizer_sandbox $narrow]
} -body {
    set run [platiq_run $folder {} size tia]
    set path [file join $folder designs tia sizing.tcl]
    set sizing [platiq::design::read_file designs/tia/sizing.tcl $path tia]
    set chosen [dict get $sizing chosen]
    list [dict get $run status] \
        [string match "# Written by bin/platiq size tia *" [lindex [split [read_text $path] \n] 0]] \
        [dict get $chosen length] [expr {[dict get $chosen gm_id] in {5.5 6}}] [dict get $chosen finger_um] \
        [expr {[dict get $sizing predicted slow_lowr lit zt_dbohm] >= 72.5}] \
        [expr {[dict get $sizing predicted slow lit bw_mhz] >= 134.4}]
} -result {0 1 0.45 1 6 1 1}

test size-tables-run-2 {the search stops at its count of candidates} -setup {
    set folder [sizer_sandbox [list {*}$narrow "candidates 400" "candidates 1"]]
} -body {
    set run [platiq_run $folder {} size tia]
    list [dict get $run status] \
        [lindex [split [read_text [file join $folder designs tia sizing.tcl]] \n] 1]
} -result {0 {# Least area of 1 candidates that meet every row with margin, out of 1 evaluated}}

finish
