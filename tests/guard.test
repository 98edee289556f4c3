source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set check [file join $root layout check_guard.py]
set layouts [file join $scratch guard_ring]
file mkdir $layouts

# KLayout runs side by side

# Every run gets a temporary folder of its own, for the reason given in
# lib/platiq/draw.tcl. Only the generator loads the kit's PCells.
proc start_klayout {name environment args} {
    set temporary [file join $::scratch tmp-$name]
    file mkdir $temporary
    open |[list env {*}$environment TMPDIR=$temporary klayout -zz {*}$args 2>@1] r
}

proc start_check {name gds} {
    set arguments [list -r $::check]
    if {$gds ne ""} {
        lappend arguments -rd gds=$gds
    }
    start_klayout $name {-u KLAYOUT_PATH} {*}$arguments
}

proc start_platiq {folder args} {
    open |[list [info nameofexecutable] [file join $folder bin platiq] {*}$args 2>@1] r
}

proc collect {channel} {
    set output [read $channel]
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    return [list status $status output [string trim $output]]
}

proc outcome {run} {
    list [dict get $run status] [split [dict get $run output] \n]
}

# The TIA with its input ring deleted by the fault patch
set faulty [sandbox]
file copy [file join $root layout] [file join $faulty layout]
set patch [file join $root tests faults guard_ring_deleted.patch]
if {[catch {exec patch -s -p1 -d $faulty -i $patch} message]} {
    set drawing ""
    set drawn [list status patch output $message]
} else {
    set drawing [start_platiq $faulty draw tia]
}

# Small layouts drawn with the kit's PCells
set kit [format {{"technology": "%s", "library": "%s", "nmos": "%s"}} \
    [platiq::kit::technology] [platiq::kit::pcell library] [platiq::kit::pcell nmos]]
write_text [file join $scratch kit.json] $kit\n
set generating [start_klayout generate [list KLAYOUT_PATH=[platiq::kit::klayout_path]] \
    -r [file join $cases guard_ring draw_cases.py] -rd kit=[file join $scratch kit.json] -rd out=$layouts]
set generator [collect $generating]
if {$drawing ne ""} {
    set drawn [collect $drawing]
}

# Broken files, written here
set channel [open [file join $layouts garbled.gds] wb]
puts -nonewline $channel [binary format H* 000600020258deadbeef00ff00ff7f3c21c0ffee]
close $channel
set intact [file join $layouts intact.gds]
if {[file isfile $intact]} {
    set channel [open $intact rb]
    set bytes [read $channel]
    close $channel
    set channel [open [file join $layouts truncated.gds] wb]
    puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
    close $channel
}

set names {intact gap corner neck neck_at_limit neck_just_under metal_gap no_psd in_nwell floating one_input two_rings
    no_metal no_contacts no_label no_inputs thin_oxide empty two_tops garbled truncated}
set running {}
foreach name $names {
    dict set running $name [start_check $name [file join $layouts $name.gds]]
}
dict set running missing [start_check missing [file join $layouts nothing.gds]]
dict set running no_argument [start_check no_argument ""]
dict set running patched [start_check patched [file join $faulty build gds tia.gds]]
set tia [file join $root build gds tia.gds]
if {[file isfile $tia]} {
    dict set running tia [start_check tia $tia]
}
set runs [dict map {name channel} $running {collect $channel}]

# Case layouts

test guard-generator {every case is drawn} -body {
    list [dict get $generator status] [dict get $generator output] \
        [lsort [glob -nocomplain -tails -directory $layouts *.gds]]
} -result [list 0 {} [lsort [lmap name $names {string cat $name .gds}]]]

test guard-intact {ring around both input devices, on vss} -body {
    outcome [dict get $runs intact]
} -result {0 {{guard ring: ok}}}

test guard-gap {5 nm slot through Activ, Metal1 and contacts} -body {
    outcome [dict get $runs gap]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

test guard-corner {two pieces of the ring touching at one corner only} -body {
    outcome [dict get $runs corner]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

test guard-neck {ring narrowed to 0.145 um, just under Act.a} -body {
    outcome [dict get $runs neck]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

test guard-neck-at-limit {ring narrowed to 0.15 um, exactly Act.a} -body {
    outcome [dict get $runs neck_at_limit]
} -result {0 {{guard ring: ok}}}

test guard-neck-just-under {ring narrowed to 0.149 um, one database unit under Act.a} -body {
    outcome [dict get $runs neck_just_under]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

test guard-metal-gap {5 nm slot through Metal1 only} -body {
    outcome [dict get $runs metal_gap]
} -result {1 {{guard ring: Metal1 leaves the p+ ring bare near (-0.85, 0.552)}}}

test guard-no-psd {ring without pSD is n+} -body {
    outcome [dict get $runs no_psd]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

test guard-in-nwell {NWell over the top side of the ring} -body {
    outcome [dict get $runs in_nwell]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

test guard-floating {vss label on another net} -body {
    outcome [dict get $runs floating]
} -result {1 {{guard ring: the p+ ring is not tied to vss}}}

test guard-one-input {ring around inp only} -body {
    outcome [dict get $runs one_input]
} -result {1 {{guard ring: the p+ ring encloses inp but not inn}}}

test guard-two-rings {a ring of its own around each input} -body {
    outcome [dict get $runs two_rings]
} -result {1 {{guard ring: inp and inn sit in separate p+ rings, not in one}}}

test guard-no-metal {ring without Metal1} -body {
    outcome [dict get $runs no_metal]
} -result {1 {{guard ring: the p+ ring has no Metal1} {guard ring: the p+ ring is not tied to vss}}}

test guard-no-contacts {ring without contacts} -body {
    outcome [dict get $runs no_contacts]
} -result {1 {{guard ring: the p+ ring has no contacts} {guard ring: the p+ ring is not tied to vss}}}

test guard-no-label {no inn label} -body {
    outcome [dict get $runs no_label]
} -result {2 {{guard ring: cannot check, no inn label on Metal1.text}}}

test guard-no-inputs {labels on nets that reach no gate} -body {
    outcome [dict get $runs no_inputs]
} -result {2 {{guard ring: cannot check, no HV nmos has its gate on inp}}}

test guard-thin-oxide {input devices without ThickGateOx} -body {
    outcome [dict get $runs thin_oxide]
} -result {2 {{guard ring: cannot check, no HV nmos has its gate on inp}}}

# Files that cannot be judged

test guard-empty {library without cells} -body {
    outcome [dict get $runs empty]
} -result [list 2 [list "guard ring: cannot check, [file join $layouts empty.gds] has no top cell"]]

test guard-two-tops {a second top cell} -body {
    outcome [dict get $runs two_tops]
} -result [list 2 [list "guard ring: cannot check, [file join $layouts two_tops.gds] has 2 top cells (guard_intact, spare), not one"]]

test guard-missing {no such file} -body {
    outcome [dict get $runs missing]
} -result [list 2 [list "guard ring: cannot check, [file join $layouts nothing.gds] not found"]]

test guard-no-argument {no -rd gds} -body {
    outcome [dict get $runs no_argument]
} -result {2 {{guard ring: cannot check, no GDS given (-rd gds=FILE)}}}

test guard-garbled {GDS header and garbage} -body {
    outcome [dict get $runs garbled]
} -match glob -result [list 2 [list "guard ring: cannot check, [file join $layouts garbled.gds] is not a readable layout (*)"]]

test guard-truncated {first half of the intact case} -body {
    outcome [dict get $runs truncated]
} -match glob -result [list 2 [list "guard ring: cannot check, [file join $layouts truncated.gds] is not a readable layout (*)"]]

# The TIA

test guard-tia {build/gds/tia.gds as make draw left it} -body {
    if {![dict exists $runs tia]} {
        error "build/gds/tia.gds not found (make draw builds it)"
    }
    outcome [dict get $runs tia]
} -result {0 {{guard ring: ok}}}

test guard-fault {tia drawn with tests/faults/guard_ring_deleted.patch} -body {
    if {[dict get $drawn status] ne "0"} {
        error "no faulty tia drawn: [dict get $drawn output]"
    }
    set patched [dict get $runs patched]
    set lines [split [dict get $patched output] \n]
    list [dict get $patched status] [lsearch -all -inline $lines "*p+ ring*"]
} -result {1 {{guard ring: no closed p+ ring around inp} {guard ring: no closed p+ ring around inn}}}

finish
