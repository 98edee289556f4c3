# ngspice batch runs, one thread each, one folder per worker

namespace eval platiq::spice {
    variable queue {}
    variable callback {}
    variable failure {}
    variable running
    array set running {}
    variable finished 0
}

# nproc follows OMP_NUM_THREADS, which CI sets to 1 for the simulators, so
# it is asked without it. It still follows the cores that taskset allows.
proc platiq::spice::workers {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] || ![string is integer -strict $count] || $count < 1} {
        error "nproc did not give the number of cores"
    }
    return $count
}

# The kit's .spiceinit loads the OSDI models. ngspice reads it from the
# working folder, so every run folder gets its own copy.
#
# ngspice built with OpenMP runs two threads unless num_threads says
# otherwise, and ignores OMP_NUM_THREADS. Two such runs on two cores spin
# against each other and took 24 s for a 0.25 s sweep, so the copy sets one
# thread.
proc platiq::spice::prepare {folder} {
    file mkdir $folder
    foreach path [glob -nocomplain -directory $folder *] {
        file delete -force $path
    }
    set channel [open [platiq::kit::spiceinit]]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder .spiceinit] w]
    puts $channel $text
    puts $channel "set num_threads=1"
    close $channel
    return $folder
}

proc platiq::spice::environment {} {
    set environment [list OMP_NUM_THREADS=1]
    dict for {name value} [platiq::kit::spice_environment] {
        lappend environment $name=$value
    }
    return $environment
}

# Lines of an ngspice log that mean the run cannot be trusted, even when
# ngspice exits 0
proc platiq::spice::log_errors {log} {
    set found {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp -nocase {^(error|fatal)\M} $line]
            || [regexp -nocase {simulation\(s\) aborted|doAnalyses:|no such vector} $line]} {
            lappend found $line
        }
    }
    return $found
}

# Runs every job, a dict with at least name and deck (the text of run.sp), in
# ngspice -b, at most workers at a time, each worker in its own folder under
# base. When a run ends cleanly, command is called with the job, the folder
# and the log, before that folder takes its next job. The first failed run or
# failed command stops the rest and is raised as an error.
proc platiq::spice::run_all {jobs base workers command} {
    variable queue $jobs
    variable callback $command
    variable failure {}
    variable running
    variable finished 0
    array unset running

    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "worker count '$workers' is not a positive integer"
    }
    set workers [expr {min($workers, max(1, [llength $jobs]))}]
    for {set worker 1} {$worker <= $workers} {incr worker} {
        prepare [file join $base worker$worker]
    }
    for {set worker 1} {$worker <= $workers && [llength $queue]} {incr worker} {
        set folder [file join $base worker$worker]
        if {[catch {Start $folder} message]} {
            set failure "could not start ngspice in $folder: $message"
            Stop
        }
    }
    while {[array size running]} {
        vwait platiq::spice::finished
    }
    if {$failure ne ""} {
        error $failure
    }
    return $finished
}

proc platiq::spice::Start {folder} {
    variable queue
    variable running

    set queue [lassign $queue job]
    foreach path [glob -nocomplain -directory $folder *] {
        file delete -force $path
    }
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [dict get $job deck]
    close $channel

    set command [list env {*}[environment] sh -c {cd "$1" && exec ngspice -b run.sp 2>&1} sh $folder]
    set channel [open |$command r]
    fconfigure $channel -blocking 0
    set running($channel) [list $folder $job {}]
    fileevent $channel readable [list platiq::spice::Collect $channel]
}

proc platiq::spice::Collect {channel} {
    variable running
    variable queue
    variable callback
    variable failure
    variable finished

    lassign $running($channel) folder job log
    append log [read $channel]
    if {![eof $channel]} {
        lset running($channel) 2 $log
        return
    }

    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }
    unset running($channel)
    set name [dict get $job name]

    if {$failure eq ""} {
        set errors [log_errors $log]
        if {$status ne "0"} {
            set failure "ngspice failed on $name (exit status $status, run folder $folder)[Tail $log]"
        } elseif {[llength $errors]} {
            set failure "ngspice reported an error on $name (run folder $folder): [lindex $errors 0]"
        } elseif {[catch {{*}$callback $job $folder $log} message]} {
            set failure "$name: $message"
        }
    }
    if {$failure eq "" && [llength $queue] && [catch {Start $folder} message]} {
        set failure "could not start ngspice in $folder: $message"
    }
    if {$failure ne ""} {
        Stop
    }
    incr finished
}

# A failed run ends the others at once rather than waiting for them.
proc platiq::spice::Stop {} {
    variable running
    variable queue {}
    foreach channel [array names running] {
        catch {exec kill {*}[pid $channel]}
    }
}

proc platiq::spice::Tail {log} {
    set lines [lrange [split [string trim $log] \n] end-4 end]
    if {[llength $lines] == 0 || [lindex $lines 0] eq ""} {
        return ", and it printed nothing"
    }
    return ", last lines:\n  [join $lines "\n  "]"
}
