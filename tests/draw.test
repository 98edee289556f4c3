source [file join [file dirname [file normalize [info script]]] support.tcl]
package require json

platiq::kit::use ihp-sg13g2
set design [platiq::design::load tia $root]
set text [platiq::draw::json tia $design]
set parameters [json::json2dict $text]

proc length_of {part} {
    platiq::kit::resistor_length rppd [dict get $part ohm] [dict get $part w]
}

# Layout parameters

test draw-json-1 {first line names the writer} -body {
    lindex [split $text \n] 0
} -match glob -result {?"written_by": "bin/platiq draw tia from designs/tia/sizing.tcl",}

test draw-json-2 {keys} -body {
    dict keys $parameters
} -result {written_by cell kit ports input feedback load taps inverter}

test draw-json-kit {PCell names and technology come from the kit module} -body {
    dict get $parameters kit
} -result {technology sg13g2 library SG13_dev nmos nmosHV pmos pmosHV rppd rppd rhigh rhigh ptap ptap1 ntap ntap1}

test draw-json-3 {ports as in the netlist} -body {
    dict get $parameters ports
} -result {inp inn outp outn t1 t2 t3 vdd vss}

test draw-json-4 {resistor lengths from the kit} -body {
    list [expr {[dict get $parameters feedback l] == [length_of [dict get $design feedback]]}] \
        [expr {[dict get $parameters load l] == [length_of [dict get $design load]]}] \
        [expr {[dict get [lindex [dict get $parameters taps] 2] feedback l]
            == [length_of [dict get $design taps 3 feedback]]}]
} -result {1 1 1}

test draw-json-kind {every resistor carries the kind of its part} -body {
    set parts [list [dict get $parameters feedback] [dict get $parameters load]]
    set wanted [list [platiq::kit::resistor_kind [dict get $design feedback]] \
        [platiq::kit::resistor_kind [dict get $design load]]]
    set index 0
    foreach tap [dict get $parameters taps] {
        incr index
        lappend parts [dict get $tap feedback] [dict get $tap load]
        lappend wanted [platiq::kit::resistor_kind [dict get $design taps $index feedback]] \
            [platiq::kit::resistor_kind [dict get $design taps $index load]]
    }
    list [llength $parts] [expr {[lmap part $parts {dict get $part kind}] eq $wanted}]
} -result {8 1}

test draw-json-rhigh {a switched load of kind rhigh} -body {
    set case [platiq::design::read_file rhigh_load.tcl [file join $cases rhigh_load.tcl] tia]
    set lines [split [platiq::draw::json tia $case] \n]
    list [lsearch -all -inline $lines {*rhigh*}] \
        [dict get [lindex [dict get [json::json2dict [join $lines \n]] taps] 1] load]
} -result [list [list \
    {  "kit": {"technology": "sg13g2", "library": "SG13_dev", "nmos": "nmosHV", "pmos": "pmosHV", "rppd": "rppd", "rhigh": "rhigh", "ptap": "ptap1", "ntap": "ntap1"},} \
    {     "load": {"kind": "rhigh", "w": 1.0, "l": 4.46},}] {kind rppd w 1.0 l 26.0}]

test draw-json-5 {transistor sizes as in the design} -body {
    set drawn [dict get [lindex [dict get $parameters taps] 1] pswitch]
    set given [dict get $design taps 2 pswitch]
    lmap key {w l ng m} {expr {[dict get $drawn $key] == [dict get $given $key]}}
} -result {1 1 1 1}

test draw-json-6 {three taps and the inverter} -body {
    list [llength [dict get $parameters taps]] [dict keys [dict get $parameters inverter]]
} -result {3 {nmos pmos}}

# The generator itself on the rhigh case, in KLayout with the kit's PCells

proc run_klayout {folder args} {
    file mkdir [file join $folder tmp]
    exec env KLAYOUT_PATH=[platiq::kit::klayout_path] TMPDIR=[file join $folder tmp] klayout -zz {*}$args 2>@1
}

proc generate {name text} {
    set folder [file join $::scratch generate-$name]
    write_text [file join $folder layout.json] $text
    set gds [file join $folder tia.gds]
    set status [catch {run_klayout $folder -r [file join $::root layout tia.py] \
        -rd params=[file join $folder layout.json] -rd gds=$gds} output]
    return [list $status $output $gds]
}

test draw-klayout-rhigh {the rhigh load is drawn as the kit's rhigh PCell at its w and l} -body {
    set case [platiq::design::read_file rhigh_load.tcl [file join $cases rhigh_load.tcl] tia]
    lassign [generate rhigh [platiq::draw::json tia $case]] status output gds
    if {$status} {
        error "tia.py failed: $output"
    }
    set cells [split [run_klayout [file dirname $gds] -r [file join $cases pcells.py] -rd gds=$gds] \n]
    list [lsearch -all -inline $cells {* rhigh *}] [llength [lsearch -all -inline $cells {* rppd *}]]
} -result {{{SG13_dev rhigh w=1u l=4.46u x2}} 6}

test draw-klayout-kind {the generator refuses a resistor kind without a PCell} -body {
    set case [platiq::design::read_file rhigh_load.tcl [file join $cases rhigh_load.tcl] tia]
    set text [string map {{"kind": "rhigh"} {"kind": "rpoly"}} [platiq::draw::json tia $case]]
    lassign [generate rpoly $text] status output gds
    list $status [string match {*tia.py: params file */layout.json: taps.0.load.kind is 'rpoly', which has no PCell in its kit*} $output] \
        [file exists $gds]
} -result {1 1 0}

# Drawn box against the sizer's area

# Figures of tests/cases/tia_geometry.py as a dict: box, rail (the substrate
# rail's Activ over the guard ring's), oxide (ThickGateOx gaps under 0.86 um),
# small (Metal1 islands under 0.09 um2) and the resistor heads on the metal of
# each output label
proc geometry {gds} {
    set folder [file dirname $gds]
    file mkdir [file join $folder tmp]
    set output [exec env -u KLAYOUT_PATH TMPDIR=[file join $folder tmp] klayout -zz \
        -r [file join $::cases tia_geometry.py] -rd gds=$gds 2>@1]
    set figures {}
    foreach line [split $output \n] {
        switch -regexp -matchvar match -- $line {
            {^box (\S+) (\S+) (\S+) (\S+)$} {dict set figures box [lrange $match 1 end]}
            {^rail over ring (\S+)$} {dict set figures rail [lindex $match 1]}
            {^oxide gaps (\d+)$} {dict set figures oxide [lindex $match 1]}
            {^small metal1 (\d+)$} {dict set figures small [lindex $match 1]}
            {^(outp|outn) heads (\d+)$} {dict set figures [lindex $match 1] [lindex $match 2]}
            default {error "tia_geometry.py: unexpected line '$line'"}
        }
    }
    return $figures
}

# Draws a case of tests/cases, with changes to its sizing as for dict set,
# and gives its area estimate and figures
proc drawn {name args} {
    set case [platiq::design::read_file $name.tcl [file join $::cases $name.tcl] tia]
    foreach {keys value} $args {
        dict set case {*}$keys $value
    }
    lassign [generate $name-[llength $args] [platiq::draw::json tia $case]] status output gds
    if {$status} {
        error "tia.py failed on $name: $output"
    }
    set figures [geometry $gds]
    lassign [dict get $figures box] left bottom right top
    dict set figures drawn [format %.2f [expr {($right - $left) * ($top - $bottom)}]]
    dict set figures area [format %.2f [platiq::size::area $case]]
    return $figures
}

test draw-area-hand {the hand design's drawn box is the sizer's area} -body {
    set figures [drawn hand_design]
    dict with figures {
        list $area $drawn [lindex $box 1] $rail $oxide $small $outp $outn
    }
} -result {3488.63 3488.63 -3.100 22.995 0 0 5 5}

test draw-area-tall {a pair taller than its resistors raises the band until the rail clears the ring} -body {
    set figures [drawn tall_pair]
    dict with figures {
        list $area $drawn [lindex $box 1] $rail $oxide $small $outp $outn
    }
} -result {2006.86 2006.86 -3.100 0.370 0 0 5 5}

test draw-area-short-load {the riser reaches a main load that hangs below the ring} -body {
    set figures [drawn short_load]
    dict with figures {
        list $area $drawn [lindex $box 1] $oxide $small $outp $outn
    }
} -result {2238.45 2238.45 -6.220 0 0 5 5}

test draw-area-one-finger {input units of one finger keep their gate pads above M1.d} -body {
    set figures [drawn hand_design input {w 6 l 0.45 ng 1 m 6}]
    dict with figures {
        list $area $drawn $small $outp $outn
    }
} -result {3429.67 3429.67 0 5 5}

test draw-klayout-short-body {the generator refuses a resistor body under 0.5 um} -body {
    set case [platiq::design::read_file hand_design.tcl [file join $cases hand_design.tcl] tia]
    set text [platiq::draw::json tia $case]
    set text [string map {{"l": 4.71} {"l": 0.49}} $text]
    lassign [generate short-body $text] status output gds
    list $status [string match {*tia.py: taps.2.feedback: a rppd body of w=1, l=0.49 um is under the 0.5 um that DRC allows*} $output] \
        [file exists $gds]
} -result {1 1 0}

test draw-geometry-garbled {the figures script fails on a file that is not GDS} -body {
    set gds [file join $scratch garbled.gds]
    write_text $gds "not a layout\n"
    geometry $gds
} -returnCodes error -match glob -result {tia_geometry.py: cannot read *garbled.gds*}

# Runs of bin/platiq draw tia, with stand-ins for klayout from tests/cases/klayout

test draw-run-1 {no layout script} -setup {
    set folder [sandbox]
    set before [snapshot $folder]
} -body {
    set run [platiq_run $folder {} draw tia]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: layout/tia.py not found} 1}

proc draw_with {klayout} {
    set folder [sandbox]
    write_text [file join $folder layout tia.py] "# stand-in\n"
    set run [platiq_run $folder [list PATH=[file join $::cases klayout $klayout]:$::env(PATH)] draw tia]
    set gds [file join $folder build gds tia.gds]
    dict set run gds [expr {[file exists $gds] ? [read_text $gds] : ""}]
    dict set run files [lsort [glob -nocomplain -tails -directory [file join $folder build gds] *]]
    dict set run params [file exists [file join $folder build tia layout.json]]
    dict set run folder $folder
    return $run
}

test draw-run-2 {klayout fails} -body {
    set run [draw_with fails]
    list [dict get $run status] [split [dict get $run stderr] \n] [dict get $run files]
} -result {1 {{ERROR: drawing failed} {platiq: klayout failed on layout/tia.py with exit status 3}} {}}

test draw-run-3 {klayout exits cleanly without a GDS} -body {
    set run [draw_with silent]
    list [dict get $run status] [dict get $run stderr] [dict get $run files]
} -result {1 {platiq: klayout ran layout/tia.py but wrote no build/gds/tia.gds} {}}

test draw-run-4 {klayout gets the kit's path, its own temporary folder and the parameters} -body {
    set run [draw_with writes]
    set lines [split [dict get $run gds] \n]
    lset lines 1 [string equal [lindex $lines 1] [file join [dict get $run folder] build tia tmp]]
    list [dict get $run status] [dict get $run params] [dict get $run files] $lines
} -result [list 0 1 tia.gds [list [platiq::kit::klayout_path] 1 \
    {-zz -r layout/tia.py -rd params=build/tia/layout.partial.json -rd gds=build/gds/tia.partial.gds} {}]]

test draw-run-5 {after a clean run the parameters are in place and no temporary file is left} -body {
    set run [draw_with writes]
    list [dict get $run status] [lsort [glob -nocomplain -tails -directory [file join [dict get $run folder] build tia] *.json]]
} -result {0 layout.json}

test draw-run-kept {a failed run keeps the earlier parameters and GDS together} -setup {
    set folder [sandbox]
    write_text [file join $folder layout tia.py] "# stand-in\n"
    write_text [file join $folder build tia layout.json] "earlier parameters\n"
    write_text [file join $folder build gds tia.gds] "earlier layout\n"
    set before [snapshot [file join $folder build]]
} -body {
    set run [platiq_run $folder [list PATH=[file join $cases klayout fails]:$env(PATH)] draw tia]
    set build [snapshot [file join $folder build]]
    list [dict get $run status] [expr {[dict remove $build [file join $folder build tia tmp]] eq $before}]
} -result {1 1}

# Runs of bin/platiq draw tia that are interrupted while KLayout is busy. The
# stand-in writes its process number and its child's into the partial GDS
# and then waits. A signal to the group goes to platiq's whole process
# group, as timeout sends it.

foreach {signal target} {INT platiq TERM platiq KILL platiq TERM group} {
    test draw-run-interrupted-$signal-$target "SIG$signal to $target ends KLayout and its child and leaves no partial file" -setup {
        set folder [sandbox]
        write_text [file join $folder layout tia.py] "# stand-in\n"
        set partial [file join $folder build gds tia.partial.gds]
        set processes {}
    } -body {
        set channel [platiq_start $folder [list PATH=[file join $cases klayout hangs]:$env(PATH)] draw tia]
        set platiq [pid $channel]
        set started [wait_until {[file exists $partial] && [llength [read_text $partial]] == 2}]
        set processes [read_text $partial]
        exec kill -$signal -- [expr {$target eq "group" ? "-$platiq" : $platiq}]
        set ended [wait_until {![alive [lindex $processes 0]] && ![alive [lindex $processes 1]]
            && ![file exists $partial]}]
        catch {close $channel}
        list $started [alive $platiq] $ended [glob -nocomplain -tails -directory [file join $folder build gds] *] \
            [glob -nocomplain -tails -directory [file join $folder build tia] *.json]
    } -cleanup {
        foreach process $processes {
            if {[string is integer -strict $process] && [alive $process]} {
                exec kill $process
            }
        }
    } -result {1 0 1 {} {}}
}

finish
