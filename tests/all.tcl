# Runs every test file in its own tclsh and adds up their totals

set folder [file dirname [file normalize [info script]]]
if {$argc == 1} {
    set folder [file normalize [lindex $argv 0]]
}
set passed 0
set failed 0

# Cases that fail on a known weakness stay in and are listed in
# tests/misses, a name and its reason per line. They are reported but do
# not fail the run.
set listed {}
if {[catch {open [file join $folder misses]} channel]} {
    puts "no list of misses: $channel"
    exit 1
}
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#.*)?$} $line]} {
        continue
    }
    if {![regexp {^(\S+)\s+(.+)$} $line -> name reason]} {
        puts "tests/misses: garbled line '$line', counted as one failure"
        incr failed
        continue
    }
    dict set listed $name $reason
}
close $channel
set seen {}
set misses {}

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts [join [lsearch -all -inline -not -regexp [split $output \n] {^\+\+\+\+ \S+ PASSED$}] \n]

    # A file that stops before its totals line counts as one failure.
    set pattern {^\S+:\s+Total\s+\d+\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)$}
    if {![regexp -line $pattern $output -> filePassed fileSkipped fileFailed]} {
        puts "$name: no totals line, counted as one failure"
        incr failed
        continue
    }

    # No test is meant to be skipped, so a skip counts as a failure.
    if {$fileSkipped > 0} {
        puts "$name: $fileSkipped skipped, counted as failures"
    }
    set failures {}
    foreach {line test} [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output] {
        lappend failures $test
    }
    foreach test [lsort -unique $failures] {
        if {[dict exists $listed $test]} {
            lappend misses $test
            incr fileFailed -1
        }
    }
    foreach test [dict keys $listed] {
        if {[regexp -line "^(==== |\\+\\+\\+\\+ )?$test\\M" $output]} {
            lappend seen $test
        }
    }
    incr passed $filePassed
    incr failed [expr {$fileFailed + $fileSkipped}]
}

if {[dict size $listed]} {
    puts "Listed misses:"
    dict for {test reason} $listed {
        if {$test in $misses} {
            puts "  $test failed as listed: $reason"
        } elseif {$test in $seen} {
            puts "  $test passed, so its line in tests/misses can go"
        } else {
            puts "  $test did not run, counted as one failure"
            incr failed
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
