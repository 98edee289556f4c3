# Command line of platiq

namespace eval platiq {
    variable folder [file dirname [file normalize [info script]]]
    variable usage {usage: platiq [--kit NAME] COMMAND [ARGUMENTS]

commands:
  size CELL           size CELL from designs/CELL/design.tcl, the limits and
                      the gm/ID tables, and write designs/CELL/sizing.tcl
  netlist CELL        write netlists/CELL.spice from designs/CELL/sizing.tcl
  benches CELL        write the testbenches of CELL into benches/
  draw CELL           write build/CELL/layout.json and draw build/gds/CELL.gds
  extract CELL        extract build/gds/CELL.gds with klayout-pex into
                      build/pex/CELL.spice (reduced) and CELL.full.spice
  tables [DEVICE [CONDITION]]
                      sweep the MOS devices and write the gm/ID tables
                      into build/gmid/ (all of them, or those named)
  check-tables        compare the tables with a direct ngspice run of
                      another device size
  check-predict CELL  compare the predictions in designs/CELL/sizing.tcl
                      with an ngspice run of netlists/CELL.spice at tt
  check-pex CELL      compare the klayout-pex netlist with Magic's extraction
                      (wiring capacitance, and figures at tt) and with
                      the unreduced netlist
  pex-cost CELL       time a transient with data on the schematic, Magic's
                      and both klayout-pex netlists
  check-offset CELL FOLDER [REPORT]
                      compare the offset of the mismatch samples that signoff
                      left in FOLDER, at every setting, with a hand calculation
                      and with the sizer's prediction in
                      designs/CELL/sizing.tcl, and write REPORT (Markdown)
                      when it is given and every comparison agrees
  lookup DEVICE CONDITION L VGS VDS VSB [W]
                      print the table values at a point, for a width of W
                      um or else the table's own width; L must be one of
                      the table's lengths
  bias DEVICE CONDITION L GM/ID VDS VSB
                      print the VGS and current density for a gm/ID, with
                      the gm/ID reached at that VGS
  help                print this text

--kit NAME overrides the kit given in signoff/CELL.limits.toml, or for the
table commands the kit that every signoff/*.limits.toml names.}
}

foreach part {kit spec design netlist draw bench spice tables size predict offset pex} {
    source [file join $platiq::folder $part.tcl]
}
unset part

# A number that is neither NaN nor infinite. Tcl reads 1e999 as Inf, which
# passes every check against a lower bound.
proc platiq::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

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

# Runs a command, with its output on ours unless redirected, and ties its
# life to this process. The command runs under bash, whose standard input is
# a pipe that only platiq holds open. When the pipe closes before the command
# has ended, platiq has been interrupted or killed (SIGKILL too), so bash
# stops the command's whole process group and removes the files named.
# klayout-pex runs KLayout as a child of its own, which is why the group is
# stopped. SIGINT and SIGHUP from a terminal, and SIGTERM from timeout, reach
# platiq's whole process group, so bash ignores them to be left to clean up,
# and puts them back for the command.
namespace eval platiq {
    variable tied {
        files=()
        while [ "$1" != -- ]; do
            files+=("$1")
            shift
        done
        shift
        trap '' INT HUP TERM
        set -m
        exec 3<&0
        (trap - INT HUP TERM; exec "$@") </dev/null 3<&- &
        command=$!
        { read -r -u 3 _; } &
        watcher=$!
        exec 3<&-
        wait -n -p ended "$command" "$watcher"
        status=$?
        if [ "$ended" = "$command" ]; then
            kill "$watcher" 2>/dev/null
            exit "$status"
        fi
        kill -- -"$command" 2>/dev/null
        wait "$command"
        rm -f "${files[@]}"
        exit 1
    }
}

proc platiq::run_tied {command files {output {>@ stdout 2>@ stderr}}} {
    variable tied
    if {[auto_execok bash] eq ""} {
        error "bash not found on PATH"
    }
    lassign [chan pipe] reader writer
    try {
        exec bash -c $tied bash {*}$files -- {*}$command <@ $reader {*}$output
    } finally {
        close $reader
        close $writer
    }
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

    set words [lassign $words command]
    switch -- $command {
        help {
            puts $platiq::usage
            return
        }
        size - netlist - benches - draw - extract - check-predict - check-pex - pex-cost {
            Arguments $command $words 1 1 CELL
        }
        check-offset {
            Arguments $command $words 2 3 {CELL FOLDER REPORT}
        }
        tables {
            Arguments $command $words 0 2 {DEVICE CONDITION}
        }
        check-tables {
            Arguments $command $words 0 0 {}
        }
        lookup {
            Arguments $command $words 6 7 {DEVICE CONDITION L VGS VDS VSB W}
        }
        bias {
            Arguments $command $words 6 6 {DEVICE CONDITION L GM/ID VDS VSB}
        }
        "" {
            error "no command given (see platiq help)"
        }
        default {
            error "unknown command $command (see platiq help)"
        }
    }

    # Every check comes before the first write
    cd $root
    if {$command in {size netlist benches draw extract check-predict check-pex pex-cost check-offset}} {
        set cell [lindex $words 0]
        if {$kit eq ""} {
            set kit [kit::name_of [file join signoff $cell.limits.toml]]
        }
        kit::use $kit
        if {$command eq "size"} {
            size::run $cell $root
            return
        }
        if {$command eq "check-offset"} {
            lassign $words cell folder report
            set result [offset::run $cell $root $folder $report]
            puts [join [dict get $result summary] \n]
            if {![dict get $result ok]} {
                error [offset::failure [dict get $result misses]]
            }
            return
        }
        switch -- $command {
            extract {
                pex::extract $cell
                return
            }
            check-pex {
                set misses [pex::check $cell $root]
                if {$misses} {
                    error "$misses klayout-pex figures differ from their reference by more than their bounds"
                }
                puts "every klayout-pex figure is within its bound"
                return
            }
            pex-cost {
                pex::cost $cell $root
                return
            }
        }
        if {$command eq "check-predict"} {
            set misses [predict::run $cell $root]
            if {$misses} {
                error "$misses predicted values differ from ngspice by more than their bounds"
            }
            puts "every predicted value is within its bound of ngspice"
            return
        }
        set design [design::load $cell $root]
        switch -- $command {
            netlist {netlist::write $cell $design $root}
            benches {bench::write $cell $design $root}
            draw {draw::run $cell $design $root}
        }
        return
    }

    if {$kit eq ""} {
        set kit [ProjectKit]
    }
    kit::use $kit
    switch -- $command {
        tables {
            lassign $words device condition
            tables::build $tables::folder $device $condition
        }
        check-tables {
            set misses [tables::check_all $tables::folder]
            if {$misses} {
                error "$misses table values differ from ngspice by more than their limits"
            }
            puts "every table value is within its limit of ngspice"
        }
        lookup {
            lassign $words device condition length vgs vds vsb width
            tables::select $device $condition
            set point [tables::lookup $length $vgs $vds $vsb $width]
            Print $point [expr {$width eq "" ? [tables::width] : $width}]
        }
        bias {
            lassign $words device condition length gm_id vds vsb
            tables::select $device $condition
            Print [tables::bias $length $gm_id $vds $vsb] [tables::width]
        }
    }
}

proc platiq::Arguments {command words least most names} {
    if {[llength $words] < $least} {
        set what [expr {$names eq "CELL" ? "a cell name" : [join [lrange $names 0 $least-1]]}]
        error "$command needs $what, for example: platiq $command [Example $command]"
    }
    if {[llength $words] > $most} {
        error "too many arguments: $command [join $words]"
    }
}

proc platiq::Example {command} {
    switch -- $command {
        lookup {return "sg13_hv_nmos tt 0.45 0.9 1.2 0"}
        bias {return "sg13_hv_nmos tt 0.45 10 1.2 0"}
        check-offset {return "tia build/signoff/tia/spec/mc"}
        default {return tia}
    }
}

# The kit that every limits file of the project names
proc platiq::ProjectKit {} {
    set files [lsort [glob -nocomplain -directory signoff *.limits.toml]]
    if {[llength $files] == 0} {
        error "no signoff/*.limits.toml, so the kit is not known (give --kit NAME)"
    }
    set kits {}
    foreach path $files {
        dict lappend kits [kit::name_of $path] [file tail $path]
    }
    if {[dict size $kits] > 1} {
        error "the limits files name more than one kit ([join [dict keys $kits] {, }]), give --kit NAME"
    }
    return [lindex [dict keys $kits] 0]
}

# Table values with their units, and the width they are for after the length
proc platiq::Print {values width} {
    set values [dict merge [dict create length [dict get $values length] width $width] $values]
    dict for {name value} $values {
        puts [format "%-10s %-12.6g %s" $name $value [tables::unit $name]]
    }
}

package provide platiq 0.1
