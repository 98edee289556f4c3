source [file join [file dirname [file normalize [info script]]] support.tcl]

# Runs tests/cases/behavioural_tia.spice with its parameters replaced and
# returns every name = value line as a dict of lists.
proc run_behavioural {values} {
    set text [read_text [file join $::cases behavioural_tia.spice]]
    dict for {name value} $values {
        set text [regsub -line "^\\.param $name = .*\$" $text ".param $name = $value"]
    }
    set folder [file join $::scratch deck-[incr ::sandboxes]]
    write_text [file join $folder run.sp] $text
    set here [pwd]
    cd $folder
    try {
        set output [exec env OMP_NUM_THREADS=1 ngspice -b run.sp 2>@1]
    } finally {
        cd $here
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

set rfb 5e3
set ct 1.32e-12
set a0 6

# With A0 = 6 the damping cannot fall below 1/sqrt(7) = 0.378, reached at
# tau = Rfb C_T, so the lightly damped case sits there.
foreach {name tau damping} {
    damping-0.5  1.38e-9 0.5
    damping-0.38 6.6e-9  0.378
    damping-0.9  0.32e-9 0.9
} {
    test response-$name "exact response against ngspice, tau [expr {$tau * 1e9}] ns" -body {
        lassign [platiq::size::response $a0 $tau $rfb $ct] bandwidth peaking
        set figures [run_behavioural [dict create a0 $a0 tau $tau rfb $rfb ct $ct]]
        set simulated [dict get $figures bw_mhz]
        list [expr {abs([platiq::size::damping $a0 $tau $rfb $ct] - $damping) < 0.01}] \
            [llength $simulated] [llength [dict get $figures peaking_db]] \
            [expr {abs($peaking - [dict get $figures peaking_db]) <= 0.2}] \
            [expr {abs($bandwidth / 1e6 / $simulated - 1) <= 0.02}]
    } -result {1 1 1 1 1}
}

test response-peaking {exact peaking of the three cases} -body {
    lmap tau {1.38e-9 6.6e-9 0.32e-9} {
        format %.2f [lindex [platiq::size::response $a0 $tau $rfb $ct] 1]
    }
} -result {1.25 3.10 0.00}

finish
