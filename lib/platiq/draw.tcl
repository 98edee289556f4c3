# Layout parameters and the KLayout run

namespace eval platiq::draw {}

proc platiq::draw::run {cell design root} {
    set script [file join layout $cell.py]
    if {![file isfile [file join $root $script]]} {
        error "$script not found"
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout not found on PATH"
    }
    set params [file join build $cell layout.json]
    set gds [file join build gds $cell.gds]
    set text [json $cell $design]

    # Parameters and GDS are written under temporary names and renamed
    # together after a clean exit, so a failed or interrupted run leaves the
    # earlier pair as it was and the two on file always belong together.
    set partials [list [file join build $cell layout.partial.json] [file join build gds $cell.partial.gds]]
    lassign $partials partial_params partial
    set leftovers [lmap path $partials {file join $root $path}]
    file mkdir [file join $root build gds]
    file delete {*}$leftovers
    platiq::write_file [file join $root $partial_params] $text
    set ::env(KLAYOUT_PATH) [platiq::kit::klayout_path]

    # The kit's PCell library writes its modules under fixed names in the
    # temporary folder and deletes them once loaded, so two KLayout runs at
    # once (signoff builds its faults side by side) can lose each other's
    # files. Each cell's run gets a temporary folder of its own.
    set temporary [file normalize [file join $root build $cell tmp]]
    file mkdir $temporary
    set ::env(TMPDIR) $temporary
    set command [list klayout -zz -r $script -rd params=$partial_params -rd gds=$partial]
    try {
        platiq::run_tied $command $leftovers
    } trap CHILDSTATUS {message options} {
        file delete {*}$leftovers
        error "klayout failed on $script with exit status [lindex [dict get $options -errorcode] 2]"
    } on error {message} {
        file delete {*}$leftovers
        error "klayout failed on $script: $message"
    }
    if {![file isfile [file join $root $partial]] || [file size [file join $root $partial]] == 0} {
        file delete {*}$leftovers
        error "klayout ran $script but wrote no $gds"
    }
    file rename -force [file join $root $partial] [file join $root $gds]
    file rename -force [file join $root $partial_params] [file join $root $params]
    return $gds
}

proc platiq::draw::Real {value} {
    return [expr {double($value)}]
}

proc platiq::draw::Transistor {size} {
    format {{"w": %s, "l": %s, "ng": %s, "m": %s}} \
        [Real [dict get $size w]] [Real [dict get $size l]] \
        [dict get $size ng] [dict get $size m]
}

proc platiq::draw::Resistor {part} {
    set kind [platiq::kit::resistor_kind $part]
    set width [dict get $part w]
    format {{"kind": "%s", "w": %s, "l": %s}} $kind [Real $width] \
        [platiq::kit::resistor_length $kind [dict get $part ohm] $width]
}

# Parameters for layout/<cell>.py. JSON has no comments, so the writer is
# named by the first key.
proc platiq::draw::json {cell design} {
    set ports {}
    foreach port [platiq::netlist::ports $cell] {
        lappend ports "\"$port\""
    }
    set taps {}
    foreach tap {1 2 3} {
        set parts [dict get $design taps $tap]
        lappend taps [join [list \
            "    \{\"feedback\": [Resistor [dict get $parts feedback]]" \
            "     \"nswitch\": [Transistor [dict get $parts nswitch]]" \
            "     \"pswitch\": [Transistor [dict get $parts pswitch]]" \
            "     \"load\": [Resistor [dict get $parts load]]" \
            "     \"loadswitch\": [Transistor [dict get $parts loadswitch]]\}"] ",\n"]
    }

    set kit [list "\"technology\": \"[platiq::kit::technology]\""]
    foreach kind [list library nmos pmos {*}[platiq::kit::resistor_kinds] ptap ntap] {
        lappend kit "\"$kind\": \"[platiq::kit::pcell $kind]\""
    }

    set lines [list \
        "\{\"written_by\": \"bin/platiq draw $cell from designs/$cell/sizing.tcl\"," \
        "  \"cell\": \"$cell\"," \
        "  \"kit\": \{[join $kit {, }]\}," \
        "  \"ports\": \[[join $ports {, }]\]," \
        "  \"input\": [Transistor [dict get $design input]]," \
        "  \"feedback\": [Resistor [dict get $design feedback]]," \
        "  \"load\": [Resistor [dict get $design load]]," \
        "  \"taps\": \[" \
        "[join $taps ",\n"]" \
        "  \]," \
        "  \"inverter\": \{\"nmos\": [Transistor [dict get $design inverter nmos]]," \
        "               \"pmos\": [Transistor [dict get $design inverter pmos]]\}" \
        "\}"]
    return [join $lines \n]\n
}
