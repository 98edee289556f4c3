# Corners and rows of a locked limits file

# Only the part of TOML that the limits files use is read: [[corner]] and
# [[spec]] tables of key = value lines. Strings, numbers and booleans are kept
# as values, inline tables and arrays as their text. Any other line is an error,
# so a garbled file never yields a partial specification.
namespace eval platiq::spec {}

proc platiq::spec::read {path} {
    if {![file isfile $path]} {
        error "$path not found"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

proc platiq::spec::parse {text path} {
    set top {}
    set tables {corner {} spec {}}
    set current {}
    set kind {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> name]} {
            if {$kind ne ""} {
                dict lappend tables $kind $current
            }
            set kind $name
            set current {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*(.+)$} $line -> key value]} {
            error "$path line $number: cannot read '$line'"
        }
        set value [Value [string trim $value] $path $number]
        if {$kind eq ""} {
            dict set top $key $value
        } elseif {[dict exists $current $key]} {
            error "$path line $number: $key is given twice in one \[\[$kind\]\]"
        } else {
            dict set current $key $value
        }
    }
    if {$kind ne ""} {
        dict lappend tables $kind $current
    }

    set corners {}
    foreach corner [dict get $tables corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![platiq::finite [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name] has $key '[dict get $corner $key]', not a finite number"
            }
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key typ
            }
        }
        dict set corners [dict get $corner name] $corner
    }
    if {[dict size $corners] == 0} {
        error "$path holds no \[\[corner\]\]"
    }

    set rows {}
    foreach row [dict get $tables spec] {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a spec row has no $key"
            }
        }
        set name [dict get $row name]
        set bounds 0
        foreach key {min max} {
            if {[dict exists $row $key]} {
                incr bounds
                if {![platiq::finite [dict get $row $key]]} {
                    error "$path: row $name has $key '[dict get $row $key]', not a finite number"
                }
            }
        }
        if {$bounds != 1} {
            error "$path: row $name must give exactly one of min and max"
        }
        if {![dict exists $row stretch]} {
            dict set row stretch false
        }
        dict set rows $name $row
    }
    return [dict create top $top corners $corners rows $rows]
}

proc platiq::spec::Value {text path number} {
    if {[regexp {^"([^"]*)"[ \t]*(#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^(true|false)[ \t]*(#.*)?$} $text -> word]} {
        return $word
    }
    if {[regexp {^([-+]?[0-9.]+([eE][-+]?[0-9]+)?)[ \t]*(#.*)?$} $text -> value]
            && [string is double -strict $value]} {
        return $value
    }
    if {[regexp {^(\{[^\}]*\}|\[[^\]]*\])[ \t]*(#.*)?$} $text -> inline]} {
        return $inline
    }
    error "$path line $number: cannot read the value '$text'"
}

# The row that reports a figure, such as ac.bw_mhz
proc platiq::spec::row {spec figure} {
    dict for {name row} [dict get $spec rows] {
        if {[dict get $row figure] eq $figure} {
            return $row
        }
    }
    error "the specification has no row for $figure"
}

# Whether a value meets a row's bound
proc platiq::spec::meets {row value} {
    if {[dict exists $row min]} {
        return [expr {$value >= [dict get $row min]}]
    }
    return [expr {$value <= [dict get $row max]}]
}
