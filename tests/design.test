source [file join [file dirname [file normalize [info script]]] support.tcl]

proc load_case {name} {
    platiq::design::read_file $name [file join $::cases $name] tia
}

test design-load-1 {the TIA design loads} -body {
    set design [platiq::design::load tia $root]
    list [dict get $design cell] [lsort [dict keys [dict get $design taps]]]
} -result {tia {1 2 3}}

test design-load-2 {the design file cannot reach the tool's interpreter} -setup {
    unset -nocomplain ::design
} -body {
    platiq::design::load tia $root
    info exists ::design
} -result 0

test design-load-3 {missing design file} -body {
    platiq::design::load ctle $root
} -returnCodes error -result {designs/ctle/sizing.tcl not found}

test design-load-4 {design of another cell} -body {
    platiq::design::read_file designs/tia/sizing.tcl [file join $root designs tia sizing.tcl] ctle
} -returnCodes error -result {designs/tia/sizing.tcl: cell is 'tia', expected 'ctle'}

# Refused design files

test design-case-1 {unbalanced brace} -body {
    load_case garbled.tcl
} -returnCodes error -result {garbled.tcl: missing close-brace}

test design-case-2 {missing tap} -body {
    load_case missing_tap.tcl
} -returnCodes error -result {missing_tap.tcl: taps are '1 3', expected exactly '1 2 3'}

test design-case-3 {tap without its load switch} -body {
    load_case missing_key.tcl
} -returnCodes error -result {missing_key.tcl: missing key 'taps 3 loadswitch'}

test design-case-4 {word for a number} -body {
    load_case not_a_number.tcl
} -returnCodes error -result {not_a_number.tcl: 'input w' is 'twelve', not a positive number}

test design-case-5 {program started from the design file} -body {
    load_case unsafe.tcl
} -returnCodes error -result {unsafe.tcl: invalid command name "exec"}

test design-case-6 {design variable never set} -body {
    load_case no_design.tcl
} -returnCodes error -result {no_design.tcl does not set the variable design}

# Single keys, each checked on a changed copy of the TIA design

set good [platiq::design::load tia $root]
foreach {name keys value message} {
    negative {input l} -0.45 {'input l' is '-0.45', not a positive number}
    zero {feedback ohm} 0 {'feedback ohm' is '0', not a positive number}
    fraction {taps 2 pswitch ng} 1.5 {'taps 2 pswitch ng' is '1.5', not a positive whole number}
    flat {inverter} 3 {'inverter' is not a dict}
    odd {load} {ohm 2150 w} {'load' is not a dict}
    extra {taps 4} {} {taps are '1 2 3 4', expected exactly '1 2 3'}
    threshold {window_high_v} -0.4 {'window_high_v' is '-0.4', not a positive number}
    offset {detector_offset_v} 20m {'detector_offset_v' is '20m', not a positive number}
    end {range_end_ua} {} {'range_end_ua' is '', not a positive number}
    overflow {input w} 1e999 {'input w' is '1e999', not a finite number}
    past {feedback ohm} 1e309 {'feedback ohm' is '1e309', not a finite number}
    underflow {load w} 1e-999 {'load w' is '1e-999', not a positive number}
    kind {taps 2 load kind} rpoly {'taps 2 load kind' is 'rpoly', not rppd or rhigh}
    nokind {feedback kind} {} {'feedback kind' is '', not rppd or rhigh}
} {
    test design-key-$name "design with $keys = '$value'" -body {
        set design $good
        dict set design {*}$keys $value
        platiq::design::check $design tia case.tcl
    } -returnCodes error -result "case.tcl: $message"
}

test design-key-largest {the largest finite width is read, one just past it is not} -body {
    set design $good
    dict set design input w 1e308
    platiq::design::check $design tia case.tcl
    dict get $design input w
} -result 1e308

test design-kind-1 {a resistor part may name rppd or rhigh} -body {
    set design $good
    dict set design load kind rhigh
    dict set design taps 3 feedback kind rppd
    platiq::design::check $design tia case.tcl
    list [dict get $design load] [dict get $design taps 3 feedback]
} -result [list [dict merge [dict get $good load] {kind rhigh}] [dict merge [dict get $good taps 3 feedback] {kind rppd}]]

test design-kind-2 {the switched load of the rhigh case loads} -body {
    dict get [load_case rhigh_load.tcl] taps 1 load
} -result {ohm 6750 w 1.0 kind rhigh}

test design-kind-3 {a garbled kind in a design file} -body {
    load_case garbled_kind.tcl
} -returnCodes error -result {garbled_kind.tcl: 'feedback kind' is 'rpoly', not rppd or rhigh}

test design-key-missing {design without an output load} -body {
    platiq::design::check [dict remove $good output_load_ff] tia case.tcl
} -returnCodes error -result {case.tcl: missing key 'output_load_ff'}

# Photodiode

test design-photodiode-1 {300 um photodiode against 1.1168 pF} -body {
    set farad [platiq::design::photodiode_cap $good]
    expr {abs($farad / 1.1168e-12 - 1) < 1e-4}
} -result 1

test design-photodiode-2 {not rounded} -body {
    set farad [platiq::design::photodiode_cap $good]
    expr {abs($farad / (acos(-1) * 150.0 ** 2 * 0.0158e-15) - 1) < 1e-12 && $farad != 1.1168e-12}
} -result 1

finish
