source [file join [file dirname [file normalize [info script]]] support.tcl]
package require json

platiq::kit::use ihp-sg13g2

# Patches that signoff/tia.toml plants
set planted {}
set configuration [read_text [file join $root signoff tia.toml]]
foreach {line path} [regexp -all -inline -line {^patch\s*=\s*"([^"]+)"\s*$} $configuration] {
    lappend planted $path
}

test faults-planted {the patches that signoff/tia.toml names} -body {
    lsort $planted
} -result {tests/faults/feedback_halved.patch tests/faults/feedback_shorted.patch tests/faults/guard_ring_deleted.patch}

# signoff applies each patch with patch -p1. A hunk that needs fuzz still
# applies, but its context has drifted, so it is refused here to get the
# patch refreshed before it stops applying.
foreach path $planted {
    test faults-applies-[file rootname [file tail $path]] "$path applies to the tree" -body {
        set first [lindex [split [read_text [file join $root $path]] \n] 0]
        set status [catch {exec patch --batch --dry-run -p1 -d $root -i [file join $root $path]} output]
        list $status [string match "Deliberate test bug: *" $first] [regexp -nocase {fuzz|failed|reversed} $output]
    } -result {0 1 0}
}

# Layout parameters of a copy as platiq draw writes them, without the
# KLayout run
set parameters [file join $scratch parameters.tcl]
write_text $parameters {
    lassign $argv folder
    source [file join $folder lib platiq platiq.tcl]
    cd $folder
    platiq::kit::use [platiq::kit::name_of [file join signoff tia.limits.toml]]
    puts -nonewline [platiq::draw::json tia [platiq::design::load tia $folder]]
}

proc build {sizing patched} {
    set folder [sandbox]
    file copy -force $sizing [file join $folder designs tia sizing.tcl]
    if {$patched} {
        set patch [file join $::root tests faults feedback_halved.patch]
        if {[catch {exec patch --batch -s -p1 -d $folder -i $patch} message]} {
            error "feedback_halved.patch does not apply: $message"
        }
    }

    set netlist [file join $folder netlists tia.spice]
    file delete $netlist
    set run [platiq_run $folder {} netlist tia]
    if {[dict get $run status] != 0} {
        error "platiq netlist tia failed: [dict get $run stderr]"
    }
    set layout [exec [info nameofexecutable] $::parameters $folder]
    return [list netlist [read_text $netlist] layout [json::json2dict $layout]]
}

# What the writers give for a sizing with its feedback ohm scaled
proc expected {sizing scale} {
    set design [platiq::design::read_file [file tail $sizing] $sizing tia]
    dict set design feedback ohm [expr {[dict get $design feedback ohm] * $scale}]
    set layout [json::json2dict [platiq::draw::json tia $design]]
    list netlist [platiq::netlist::text tia $design] layout $layout
}

# A build that failed stops every test that reads it
proc built {views key} {
    if {[dict exists $views error]} {
        error [dict get $views error]
    }
    dict get $views $key
}

proc lines {netlist pattern} {
    lsearch -all -inline -regexp [split $netlist \n] $pattern
}

proc tap_feedback {layout} {
    set resistors {}
    foreach tap [dict get $layout taps] {
        lappend resistors [dict get $tap feedback]
    }
    return $resistors
}

set sizings [list \
    committed [file join $root designs tia sizing.tcl] \
    hand_7311 [file join $cases hand_design_7311.tcl]]

foreach {name sizing} $sizings {
    foreach {views command} {
        clean {build $sizing 0}
        faulty {build $sizing 1}
        full {expected $sizing 1.0}
        half {expected $sizing 0.5}
    } {
        if {[catch $command result]} {
            set result [list error $result]
        }
        set $views $result
    }

    test faults-halved-$name-full "$name sizing, unpatched: XRFBP and XRFBN carry the full feedback ohm" -body {
        list [expr {[lines [built $clean netlist] {^XRFB[PN] }] eq [lines [built $full netlist] {^XRFB[PN] }]}] \
            [expr {[dict get [built $clean layout] feedback] eq [dict get [built $full layout] feedback]}] \
            [llength [lines [built $clean netlist] {^XRFB[PN] }]]
    } -result {1 1 2}

    test faults-halved-$name-lengths "$name sizing: half the ohm gives another rppd length" -body {
        expr {[dict get [built $half layout] feedback l] < [dict get [built $full layout] feedback l]}
    } -result 1

    test faults-halved-$name-netlist "$name sizing, patched: XRFBP and XRFBN carry half the feedback ohm" -body {
        set resistors [lines [built $faulty netlist] {^XRFB[PN] }]
        list [llength $resistors] [expr {$resistors eq [lines [built $half netlist] {^XRFB[PN] }]}]
    } -result {2 1}

    test faults-halved-$name-layout "$name sizing, patched: the layout's main feedback has the length for half the ohm" -body {
        expr {[dict get [built $faulty layout] feedback] eq [dict get [built $half layout] feedback]}
    } -result 1

    test faults-halved-$name-taps "$name sizing, patched: every other netlist line and the tap resistors unchanged" -body {
        set others {^(?!XRFB[PN] )}
        list [expr {[lines [built $faulty netlist] $others] eq [lines [built $clean netlist] $others]}] \
            [llength [lines [built $faulty netlist] {^XRTAP[123][PN] }]] \
            [expr {[tap_feedback [built $faulty layout]] eq [tap_feedback [built $clean layout]]}] \
            [expr {[dict remove [built $faulty layout] feedback] eq [dict remove [built $clean layout] feedback]}]
    } -result {1 6 1 1}
}

finish
