# Design files under designs/<cell>/

# resistors are the kinds a resistor part may name, each a device of the kit
namespace eval platiq::design {
    variable taps {1 2 3}
    variable resistors {rppd rhigh}
}

# The sizing that the netlist, the testbenches and the layout are made from
proc platiq::design::load {cell root} {
    set path [file join designs $cell sizing.tcl]
    return [read_file $path [file join $root $path] $cell]
}

proc platiq::design::read_file {path file cell} {
    set design [evaluate $path $file]
    check $design $cell $path
    return $design
}

# The file runs in a safe interpreter, so it can set values but cannot
# touch files, start programs or change the tool's own state.
proc platiq::design::evaluate {path file} {
    if {![file isfile $file]} {
        error "$path not found"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set interpreter [interp create -safe]
    try {
        if {[catch {$interpreter eval $text} message]} {
            error "$path: $message"
        }
        if {![$interpreter eval {info exists design}]} {
            error "$path does not set the variable design"
        }
        set design [$interpreter eval {set design}]
    } finally {
        interp delete $interpreter
    }
    return $design
}

proc platiq::design::check {design cell path} {
    variable taps

    set name [Value $design cell $path]
    if {$name ne $cell} {
        error "$path: cell is '$name', expected '$cell'"
    }

    Transistor $design input $path
    Resistor $design feedback $path
    Resistor $design load $path

    set given [lsort [dict keys [Dictionary $design taps $path]]]
    if {$given ne $taps} {
        error "$path: taps are '[join $given]', expected exactly '[join $taps]'"
    }
    foreach tap $taps {
        Resistor $design "taps $tap feedback" $path
        Transistor $design "taps $tap nswitch" $path
        Transistor $design "taps $tap pswitch" $path
        Resistor $design "taps $tap load" $path
        Transistor $design "taps $tap loadswitch" $path
    }

    Transistor $design "inverter nmos" $path
    Transistor $design "inverter pmos" $path

    Number $design "photodiode diameter_um" $path
    Number $design "photodiode cap_ff_per_um2" $path
    Number $design output_load_ff $path

    Number $design window_high_v $path
    Number $design detector_offset_v $path
    Number $design range_end_ua $path
}

# Value at a key path, with every level checked to be a dict
proc platiq::design::Value {design keys path} {
    set value $design
    set walked {}
    foreach key $keys {
        if {[catch {dict size $value}]} {
            if {$walked eq ""} {
                error "$path: design is not a dict"
            }
            error "$path: '[join $walked]' is not a dict"
        }
        lappend walked $key
        if {![dict exists $value $key]} {
            error "$path: missing key '[join $walked]'"
        }
        set value [dict get $value $key]
    }
    return $value
}

proc platiq::design::Dictionary {design keys path} {
    set value [Value $design $keys $path]
    if {[catch {dict size $value}]} {
        error "$path: '[join $keys]' is not a dict"
    }
    return $value
}

# A plain decimal above zero and below infinity, which 1e999 is not
proc platiq::design::Positive {value} {
    expr {[regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
        && $value > 0 && [platiq::finite $value]}
}

# Why a value is refused where a positive number is wanted
proc platiq::design::refusal {value} {
    if {[string is double -strict $value] && ![platiq::finite $value]} {
        return "not a finite number"
    }
    return "not a positive number"
}

proc platiq::design::Number {design keys path} {
    set value [Value $design $keys $path]
    if {![Positive $value]} {
        error "$path: '[join $keys]' is '$value', [refusal $value]"
    }
    return $value
}

proc platiq::design::Count {design keys path} {
    set value [Value $design $keys $path]
    if {![regexp {^[1-9][0-9]*$} $value]} {
        error "$path: '[join $keys]' is '$value', not a positive whole number"
    }
    return $value
}

proc platiq::design::Transistor {design keys path} {
    Dictionary $design $keys $path
    foreach key {w l} {
        Number $design [list {*}$keys $key] $path
    }
    foreach key {ng m} {
        Count $design [list {*}$keys $key] $path
    }
}

proc platiq::design::Resistor {design keys path} {
    variable resistors
    set part [Dictionary $design $keys $path]
    foreach key {ohm w} {
        Number $design [list {*}$keys $key] $path
    }
    if {[dict exists $part kind] && [dict get $part kind] ni $resistors} {
        error "$path: '[join [list {*}$keys kind]]' is '[dict get $part kind]', not [join $resistors { or }]"
    }
}

# Photodiode capacitance in farads
proc platiq::design::photodiode_cap {design} {
    set diameter [dict get $design photodiode diameter_um]
    set density [dict get $design photodiode cap_ff_per_um2]
    set pi [expr {acos(-1)}]
    return [expr {$pi * ($diameter / 2.0) ** 2 * $density * 1e-15}]
}
