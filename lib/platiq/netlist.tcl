# SPICE netlist of the TIA core

namespace eval platiq::netlist {
    variable ports {inp inn outp outn t1 t2 t3 vdd vss}
}

proc platiq::netlist::ports {cell} {
    variable ports
    Supported $cell
    return $ports
}

proc platiq::netlist::Supported {cell} {
    if {$cell ne "tia"} {
        error "no netlist is known for cell '$cell', only for tia"
    }
}

proc platiq::netlist::write {cell design root} {
    set text [text $cell $design]
    platiq::write_file [file join $root netlists $cell.spice] $text
}

# Design numbers in their shortest form, 0.40 as 0.4 and 1.0 as 1
proc platiq::netlist::Number {value} {
    set text [expr {double($value)}]
    regsub {\.0$} $text {} text
    return $text
}

# Device line formats
proc platiq::netlist::Transistor {name drain gate source bulk kind size} {
    return "$name $drain $gate $source $bulk [platiq::kit::device $kind]\
            w=[Number [dict get $size w]]u l=[Number [dict get $size l]]u\
            ng=[dict get $size ng] m=[dict get $size m]"
}

proc platiq::netlist::Resistor {name plus minus bulk part} {
    set kind [platiq::kit::resistor_kind $part]
    set width [dict get $part w]
    set length [platiq::kit::resistor_length $kind [dict get $part ohm] $width]
    return "$name $plus $minus $bulk [platiq::kit::device $kind] w=[Number $width]u l=${length}u"
}

proc platiq::netlist::text {cell design} {
    set ports [ports $cell]
    set lines [list "* $cell: written by bin/platiq netlist $cell from designs/$cell/sizing.tcl"]
    lappend lines ".subckt $cell [join $ports]"

    # Tap control inverters
    foreach tap {1 2 3} {
        lappend lines [Transistor XMINV${tap}N t${tap}_b t$tap vss vss nmos [dict get $design inverter nmos]]
        lappend lines [Transistor XMINV${tap}P t${tap}_b t$tap vdd vdd pmos [dict get $design inverter pmos]]
    }

    # Two equal halves
    foreach {side in out} {p inp outp n inn outn} {
        set suffix [string toupper $side]
        lappend lines [Transistor XMIN$suffix $out $in vss vss nmos [dict get $design input]]
        lappend lines [Resistor XRFB$suffix $out $in vss [dict get $design feedback]]
        lappend lines [Resistor XRLD$suffix vdd $out vss [dict get $design load]]

        foreach tap {1 2 3} {
            set parts [dict get $design taps $tap]
            set node tap${tap}_$side
            set load load${tap}_$side
            lappend lines [Resistor XRTAP$tap$suffix $in $node vss [dict get $parts feedback]]
            lappend lines [Transistor XMSWN$tap$suffix $node t$tap $out vss nmos [dict get $parts nswitch]]
            lappend lines [Transistor XMSWP$tap$suffix $node t${tap}_b $out vdd pmos [dict get $parts pswitch]]
            lappend lines [Resistor XRLDT$tap$suffix $out $load vss [dict get $parts load]]
            lappend lines [Transistor XMLSW$tap$suffix $load t${tap}_b vdd vdd pmos [dict get $parts loadswitch]]
        }
    }

    lappend lines ".ends $cell"
    return [join $lines \n]\n
}
