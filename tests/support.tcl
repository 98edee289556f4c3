# Shared setup of the test files

package require tcltest 2.5
namespace import ::tcltest::*

# Passes are printed so that tests/all.tcl can tell a listed miss that now
# passes from one that did not run.
configure -verbose {body pass}

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
lappend auto_path [file join $root lib]
package require platiq

set temporary /tmp
if {[info exists env(TMPDIR)] && [file isdirectory $env(TMPDIR)]} {
    set temporary $env(TMPDIR)
}
set scratch [file join $temporary platiq-test-[pid]-[clock clicks]]
file mkdir $scratch
set sandboxes 0

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Swaps a proc of the sizer for a stand-in until restore puts it back
proc stand_in {name arguments body} {
    rename platiq::size::$name platiq::size::Saved$name
    proc platiq::size::$name $arguments $body
}

proc restore {args} {
    foreach name $args {
        rename platiq::size::$name {}
        rename platiq::size::Saved$name platiq::size::$name
    }
}

# Copy of what platiq reads, so refused runs can be checked for stray files
# without touching the project's own netlist.
proc sandbox {} {
    set folder [file join $::scratch sandbox-[incr ::sandboxes]]
    file mkdir $folder [file join $folder signoff]
    foreach part {bin lib designs netlists} {
        file copy [file join $::root $part] [file join $folder $part]
    }
    file copy [file join $::root signoff tia.limits.toml] [file join $folder signoff]
    return $folder
}

# Every file under a folder with its contents
proc snapshot {folder} {
    set files {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        set paths [concat [glob -nocomplain -directory $current *] \
            [glob -nocomplain -directory $current -types hidden *]]
        foreach path [lsort $paths] {
            if {[file tail $path] in {. ..}} {
                continue
            }
            if {[file isdirectory $path]} {
                dict set files $path folder
                lappend pending $path
            } else {
                set channel [open $path rb]
                dict set files $path [read $channel]
                close $channel
            }
        }
    }
    return $files
}

# Runs the sandbox's bin/platiq with changes to the environment given as for
# env(1), for example {-u PDK_ROOT} or {PDK_ROOT=/tmp/x}.
proc platiq_run {folder environment args} {
    set errors [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec env {*}$environment [info nameofexecutable] \
            [file join $folder bin platiq] {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
    }
    return [list status $status stderr [string trim [read_text $errors]]]
}

proc alive {process} {
    expr {![catch {exec kill -0 $process 2>/dev/null}]}
}

# Waits for a condition, looked at up to 400 times 25 ms apart
proc wait_until {condition} {
    for {set count 0} {$count < 400} {incr count} {
        if {[uplevel 1 [list expr $condition]]} {
            return 1
        }
        after 25
    }
    return 0
}

# Starts bin/platiq of a sandbox in the background, leading a process group
# of its own, and returns its channel. A shell without job control starts its
# children with SIGINT ignored, so the default is put back for platiq.
proc platiq_start {folder environment args} {
    open |[list setsid env --default-signal=INT {*}$environment [info nameofexecutable] \
        [file join $folder bin platiq] {*}$args 2>@1] r
}

proc finish {} {
    file delete -force $::scratch
    cleanupTests
}
