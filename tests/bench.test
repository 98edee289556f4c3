source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set design [platiq::design::load tia $root]

# Runs a deck's text on a stand-in TIA from tests/cases in ngspice and
# returns every name = value line as a dict of lists.
proc run_deck {text standin} {
    set folder [file join $::scratch deck-[incr ::sandboxes]]
    file mkdir $folder
    set lines [split $text \n]
    set deck [join [list [lindex $lines 0] \
        ".param vdd = 3.3" \
        ".include [file join $::cases $standin]" \
        {*}[lrange $lines 1 end]] \n]
    write_text [file join $folder run.sp] $deck
    set output [exec env OMP_NUM_THREADS=1 ngspice -b [file join $folder run.sp] 2>@1]
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+)\s*=\s*([-+0-9.eE]+)$} [string trim $line] -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Deck text

test bench-text-1 {each deck starts with its title line} -body {
    lmap name {op ac noise} {
        string match "tia_$name: * (written by bin/platiq benches tia from designs/tia/sizing.tcl)" \
            [lindex [split [platiq::bench::${name}_deck $design] \n] 0]
    }
} -result {1 1 1}

test bench-text-2 {photodiode capacitance as the tool computes it} -body {
    regexp -line {^\.param cpd = (\S+)$} [platiq::bench::ac_deck $design] -> value
    expr {$value == [platiq::design::photodiode_cap $design]}
} -result 1

test bench-text-3 {window top needs four currents} -body {
    set short $design
    dict set short window_top_ua {100 200 400}
    platiq::bench::ac_deck $short
} -returnCodes error -result {window_top_ua must give one current for each of the four gain settings}

test bench-text-4 {no benches for another cell} -setup {
    set folder [file join $scratch nocell]
} -body {
    list [catch {platiq::bench::write ctle $design $folder} message] $message [file exists $folder]
} -result {1 {no testbenches are written for cell 'ctle'} 0}

test bench-current {committed benches are up to date with the design} -body {
    lmap name {op ac noise} {
        expr {[read_text [file join $root benches tia_$name.sp]] eq [platiq::bench::${name}_deck $design]}
    }
} -result {1 1 1}

# Measurements on stand-ins with known answers

test bench-op {supply current at each of the four settings} -body {
    set figures [run_deck [platiq::bench::op_deck $design] standin_resistor.spice]
    lmap value [dict get $figures idd_ma] {near $value 3.3 1e-6}
} -result {1 1 1 1}

test bench-ac-1 {Zt, peaking and bandwidth of a second-order response, dark and lit} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_second_order.spice]
    list [lmap value [dict get $figures zt_dbohm] {near $value 60.0 0.01}] \
        [lmap value [dict get $figures peaking_db] {near $value 1.249 0.02}] \
        [lmap value [dict get $figures bw_mhz] {near $value 254.4 2.5}]
} -result {{1 1} {1 1} {1 1}}

test bench-ac-2 {worst bandwidth at the lowest gain, worst peaking at maximum gain} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_taps_slower.spice]
    set first [lindex [dict get $figures bw_mhz] 0]
    set peaking [lindex [dict get $figures peaking_db] 0]
    list [lmap value [dict get $figures bw_worst_tap_mhz] {expr {$value < 0.8 * $first}}] \
        [lmap value [dict get $figures peaking_worst_tap_db] {near $value $peaking 1e-6}]
} -result {{1 1} {1 1}}

test bench-ac-3 {worst bandwidth at maximum gain, worst peaking at the lowest gain} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_taps_faster.spice]
    set first [lindex [dict get $figures bw_mhz] 0]
    set peaking [lindex [dict get $figures peaking_db] 0]
    list [lmap value [dict get $figures bw_worst_tap_mhz] {near $value $first 1e-6}] \
        [lmap value [dict get $figures peaking_worst_tap_db] {expr {$value > $peaking + 0.3}}]
} -result {{1 1} {1 1}}

test bench-ac-4 {gain range of a stand-in without taps} -body {
    set figures [run_deck [platiq::bench::ac_deck $design] standin_second_order.spice]
    near [dict get $figures gain_range_db] 0.0 1e-6
} -result 1

test bench-noise {input noise of a 10 kOhm resistor over 120 MHz is an rms value} -body {
    set figures [run_deck [platiq::bench::noise_deck $design] standin_resistor.spice]
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * (120e6 - 1) / 10e3) * 1e9}]
    lmap value [dict get $figures in_rms_na] {near $value $expected [expr {0.005 * $expected}]}
} -result {1 1}

test bench-broken {a stand-in that ngspice cannot read stops the run} -body {
    run_deck [platiq::bench::ac_deck $design] no_such_standin.spice
} -returnCodes error -match glob -result *

finish
