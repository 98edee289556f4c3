source [file join [file dirname [file normalize [info script]]] support.tcl]

# tests/all.tcl on small folders under tests/cases/runner, each with one
# passing case and one that fails, is skipped or is never reached
proc runner {name} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
            [file join $::cases runner $name] 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status [lindex [split [string trim $output] \n] end] \
        {*}[lsearch -all -inline -regexp [split $output \n] {^  runner-|^no list|garbled line|counted as}]
}

test runner-listed {a listed miss does not fail the run} -body {
    runner listed
} -result {0 {1 passed, 0 failed} {  runner-fails failed as listed: a known weakness}}

test runner-unlisted {a failure not listed fails the run} -body {
    runner unlisted
} -result {1 {1 passed, 1 failed}}

test runner-not-run {a listed case that did not run fails the run} -body {
    runner not_run
} -result {1 {1 passed, 1 failed} {  runner-fails failed as listed: a known weakness} {  runner-gone did not run, counted as one failure}}

test runner-now-passes {a listed case that passes is reported} -body {
    runner now_passes
} -result {0 {1 passed, 0 failed} {  runner-fails failed as listed: a known weakness} {  runner-passes passed, so its line in tests/misses can go}}

test runner-garbled {a line without a reason} -body {
    runner garbled
} -result {1 {1 passed, 2 failed} {tests/misses: garbled line 'runner-fails', counted as one failure}}

test runner-skipped {a skipped case fails the run} -body {
    runner skipped
} -result {1 {1 passed, 1 failed} {case.test: 1 skipped, counted as failures}}

test runner-no-totals {a file that stops before its totals fails the run} -body {
    runner no_totals
} -result {1 {0 passed, 1 failed} {case.test: no totals line, counted as one failure}}

test runner-no-list {no list of misses} -body {
    lindex [runner no_list] 0
} -result 1

finish
