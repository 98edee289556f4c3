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
    {-zz -r layout/tia.py -rd params=build/tia/layout.json -rd gds=build/gds/tia.partial.gds} {}]]

finish
