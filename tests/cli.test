source [file join [file dirname [file normalize [info script]]] support.tcl]

set folder [sandbox]
set before [snapshot $folder]

test cli-help {help} -body {
    set status [catch {exec [info nameofexecutable] [file join $folder bin platiq] help} output]
    list $status [lindex [split $output \n] 0]
} -result {0 {usage: platiq [--kit NAME] COMMAND [ARGUMENTS]}}

foreach {name arguments message} {
    empty {} {platiq: no command given (see platiq help)}
    command {layout tia} {platiq: unknown command layout (see platiq help)}
    cell {netlist} {platiq: netlist needs a cell name, for example: platiq netlist tia}
    option {--force netlist tia} {platiq: unknown option --force (see platiq help)}
    kit {netlist tia --kit} {platiq: --kit needs a kit name}
    extra {netlist tia ctle} {platiq: too many arguments: netlist tia ctle}
    limits {netlist ctle} {platiq: signoff/ctle.limits.toml not found, so the kit is not known (give --kit NAME)}
    design {--kit ihp-sg13g2 netlist ctle} {platiq: designs/ctle/sizing.tcl not found}
} {
    test cli-refuse-$name "platiq [join $arguments] is refused" -body {
        set run [platiq_run $folder {} {*}$arguments]
        list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
    } -result [list 1 $message 1]
}

test cli-kit-anywhere {--kit after the cell} -body {
    dict get [platiq_run $folder {} netlist tia --kit ihp-sg13g2] status
} -result 0

finish
