source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set design [platiq::design::load tia $root]
set lines [split [platiq::netlist::text tia $design] \n]

proc line_of {name} {
    lsearch -inline $::lines "$name *"
}

test netlist-text-1 {title names the command and the design file} -body {
    lindex $lines 0
} -result {* tia: written by bin/platiq netlist tia from designs/tia/sizing.tcl}

test netlist-text-2 {ports in order} -body {
    lindex $lines 1
} -result {.subckt tia inp inn outp outn t1 t2 t3 vdd vss}

test netlist-text-3 {closing line} -body {
    lindex $lines end-1
} -result {.ends tia}

test netlist-text-4 {transistor sizes as in the design} -body {
    set input [dict get $design input]
    expr {[line_of XMINP] eq "XMINP outp inp vss vss sg13_hv_nmos\
        w=[dict get $input w]u l=[dict get $input l]u ng=[dict get $input ng] m=[dict get $input m]"}
} -result 1

test netlist-text-5 {switch of tap 3} -body {
    set size [dict get $design taps 3 pswitch]
    expr {[line_of XMSWP3N] eq "XMSWP3N tap3_n t3_b outn vdd sg13_hv_pmos w=[platiq::netlist::Number [dict get $size w]]u\
        l=[platiq::netlist::Number [dict get $size l]]u ng=[dict get $size ng] m=[dict get $size m]"}
} -result 1

test netlist-text-6 {resistor lengths from the kit} -body {
    set feedback [dict get $design taps 2 feedback]
    set kind [platiq::kit::resistor_kind $feedback]
    expr {[line_of XRTAP2P] eq "XRTAP2P inp tap2_p vss $kind w=[dict get $feedback w]u\
        l=[platiq::kit::resistor_length $kind [dict get $feedback ohm] [dict get $feedback w]]u"}
} -result 1

test netlist-text-kinds {every resistor is the kit subcircuit of its part's kind} -body {
    set kinds {}
    foreach {name part} [list XRFBP [dict get $design feedback] XRLDP [dict get $design load] \
            XRTAP1P [dict get $design taps 1 feedback] XRLDT1P [dict get $design taps 1 load]] {
        lappend kinds [expr {[lindex [line_of $name] 4] eq [platiq::kit::resistor_kind $part]}]
    }
    set kinds
} -result {1 1 1 1}

# 6750 Ohm = 1360 Ohm/sq x L / 0.92 um + 160 Ohm gives L = 4.46 um
test netlist-text-rhigh {a switched load of kind rhigh is the kit's rhigh subcircuit} -body {
    set case [platiq::design::read_file rhigh_load.tcl [file join $cases rhigh_load.tcl] tia]
    set written [split [platiq::netlist::text tia $case] \n]
    list [lsearch -all -inline $written {* rhigh *}] [lsearch -inline $written {XRLDT2P *}]
} -result {{{XRLDT1P outp load1_p vss rhigh w=1u l=4.46u} {XRLDT1N outn load1_n vss rhigh w=1u l=4.46u}}\
    {XRLDT2P outp load2_p vss rppd w=1u l=26.0u}}

test netlist-text-7 {device count} -body {
    llength [lsearch -all $lines X*]
} -result 42

test netlist-text-8 {no cell but the TIA} -body {
    platiq::netlist::text ctle $design
} -returnCodes error -result {no netlist is known for cell 'ctle', only for tia}

test netlist-current {netlists/tia.spice is up to date with the design} -body {
    expr {[read_text [file join $root netlists tia.spice]] eq [join $lines \n]}
} -result 1

# Runs of bin/platiq netlist tia

test netlist-run-1 {writes the netlist and leaves no temporary file} -setup {
    set folder [sandbox]
    file delete [file join $folder netlists tia.spice]
} -body {
    set run [platiq_run $folder {} netlist tia]
    list [dict get $run status] \
        [expr {[read_text [file join $folder netlists tia.spice]] eq [join $lines \n]}] \
        [glob -nocomplain -tails -directory [file join $folder netlists] *]
} -result {0 1 tia.spice}

foreach {name case message} {
    garbled garbled.tcl {platiq: designs/tia/sizing.tcl: missing close-brace}
    missing {} {platiq: designs/tia/sizing.tcl not found}
    tap missing_tap.tcl {platiq: designs/tia/sizing.tcl: taps are '1 3', expected exactly '1 2 3'}
    number not_a_number.tcl {platiq: designs/tia/sizing.tcl: 'input w' is 'twelve', not a positive number}
    short low_resistor.tcl {platiq: rppd of 50 Ohm at w=1.0 um is not above its head resistance of 70 Ohm}
    kind garbled_kind.tcl {platiq: designs/tia/sizing.tcl: 'feedback kind' is 'rpoly', not rppd or rhigh}
} {
    test netlist-refuse-$name "design file ($name) is refused and the earlier netlist kept" -setup {
        set folder [sandbox]
        set file [file join $folder designs tia sizing.tcl]
        file delete $file
        if {$case ne ""} {
            file copy [file join $cases $case] $file
        }
        set before [snapshot $folder]
    } -body {
        set run [platiq_run $folder {} netlist tia]
        list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
    } -result [list 1 $message 1]
}

test netlist-refuse-overflow {an input width that overflows to infinity is refused and the earlier netlist kept} -setup {
    set folder [sandbox]
    set hand [read_text [file join $cases hand_design.tcl]]
    write_text [file join $folder designs tia sizing.tcl] [string map {"w 12 l 0.45 ng 2 m 6" "w 1e999 l 0.45 ng 2 m 6"} $hand]
    set before [snapshot $folder]
} -body {
    set run [platiq_run $folder {} netlist tia]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: designs/tia/sizing.tcl: 'input w' is '1e999', not a finite number} 1}

finish
