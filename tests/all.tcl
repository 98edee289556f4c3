# Runs every test file in its own tclsh and adds up their totals

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach file [lsort [glob -directory $folder *.test]] {
    set name [file tail $file]
    catch {exec [info nameofexecutable] $file 2>@1} output
    puts $output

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
    incr passed $filePassed
    incr failed [expr {$fileFailed + $fileSkipped}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
