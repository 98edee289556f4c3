# Command line of platiq

namespace eval platiq {
    variable folder [file dirname [file normalize [info script]]]
    variable usage {usage: platiq [--kit NAME] COMMAND CELL

commands:
  netlist CELL   write netlists/CELL.spice from designs/CELL/design.tcl
  benches CELL   write the testbenches of CELL into benches/
  draw CELL      write build/CELL/layout.json and draw build/gds/CELL.gds
  help           print this text

--kit NAME overrides the kit given in signoff/CELL.limits.toml.}
}

foreach part {kit design netlist draw bench} {
    source [file join $platiq::folder $part.tcl]
}
unset part

# Writes to a temporary name beside the file and renames it when complete,
# so a failed run never leaves a half-written file under the real name.
proc platiq::write_file {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    try {
        set channel [open $partial w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $partial $path
    } on error {message options} {
        file delete $partial
        return -options $options $message
    }
    return $path
}

proc platiq::main {root arguments} {
    set kit {}
    set words {}
    for {set index 0} {$index < [llength $arguments]} {incr index} {
        set argument [lindex $arguments $index]
        switch -glob -- $argument {
            --kit {
                incr index
                if {$index >= [llength $arguments]} {
                    error "--kit needs a kit name"
                }
                set kit [lindex $arguments $index]
            }
            -* {
                error "unknown option $argument (see platiq help)"
            }
            default {
                lappend words $argument
            }
        }
    }

    lassign $words command cell
    switch -- $command {
        help {
            puts $platiq::usage
            return
        }
        netlist - benches - draw {}
        "" {
            error "no command given (see platiq help)"
        }
        default {
            error "unknown command $command (see platiq help)"
        }
    }
    if {$cell eq ""} {
        error "$command needs a cell name, for example: platiq $command tia"
    }
    if {[llength $words] > 2} {
        error "too many arguments: [join $words]"
    }

    # Every check comes before the first write
    cd $root
    if {$kit eq ""} {
        set kit [kit::name_of [file join signoff $cell.limits.toml]]
    }
    kit::use $kit
    set design [design::load $cell $root]

    switch -- $command {
        netlist {netlist::write $cell $design $root}
        benches {bench::write $cell $design $root}
        draw {draw::run $cell $design $root}
    }
}

package provide platiq 0.1
