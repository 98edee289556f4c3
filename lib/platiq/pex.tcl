# klayout-pex extraction and its comparison with Magic's

namespace eval platiq::pex {
    variable folder build/pex
    variable venv build/kpex

    # TICER drops only nodes whose time constant is below tau
    variable reduction {ticer 0.1p}

    # Largest ratio between the wiring capacitance of a net in the two
    # extractions, either way
    variable capacitance_bound 1.5
    variable compared_nets {inp outp}

    # Reduced netlist against the unreduced one, and klayout-pex against
    # Magic, at the typical corner: bound and unit for each figure
    variable reduction_bounds {zt_dbohm {0.1 dB} bw_mhz {0.02 ratio}}
    variable magic_bounds {bw_mhz {0.04 ratio}}

    # PRBS7 on-off light for the cost of a transient
    variable data {bits 100 bit_ns 10 edge_ns 0.5 average_ua 100}

    variable Logs
}

# The klayout-pex command line up to its subcommand. PLATIQ_KPEX names
# another program to run in its place, for the tests.
proc platiq::pex::command {} {
    variable venv
    if {[info exists ::env(PLATIQ_KPEX)] && $::env(PLATIQ_KPEX) ne ""} {
        return [list $::env(PLATIQ_KPEX)]
    }
    if {![file isfile [file join $venv installed]]} {
        error "klayout-pex is not installed in $venv, run make pex"
    }
    return [list [file join $venv bin python] [file join layout pex.py]]
}

# Runs klayout-pex on the layout and writes build/pex/CELL.spice (reduced)
# and build/pex/CELL.full.spice (unreduced), each with the schematic's
# subcircuit name and port order. Both are removed first, so a failed run
# leaves neither.
proc platiq::pex::extract {cell} {
    variable folder
    variable reduction
    set ports [platiq::netlist::ports $cell]
    set gds [file join build gds $cell.gds]
    set schematic [file join netlists $cell.spice]
    foreach {path hint} [list $gds "run platiq draw $cell" $schematic "run platiq netlist $cell"] {
        if {![file isfile $path]} {
            error "$path not found, $hint"
        }
    }
    set command [command]

    set output [file join $folder $cell.spice]
    set full [file join $folder $cell.full.spice]
    set run [file join $folder $cell.run]
    file delete -force $output $full $run
    file mkdir $run
    set log [file join $run kpex.log]
    set reduced [file join $run reduced.spice]

    lassign $reduction method tau
    set arguments [list extract --pdk [platiq::kit::name] --gds $gds \
        --schematic $schematic --cell $cell --2.5D --mode RC \
        --reduce $method --reduce-tau $tau --threads 1 \
        --out-dir $run --out-netlist $reduced]
    try {
        platiq::run_tied [list env OMP_NUM_THREADS=1 {*}$command {*}$arguments] {} [list > $log 2>@1]
    } trap CHILDSTATUS {message options} {
        error "klayout-pex exited with status [lindex [dict get $options -errorcode] 2], see $log"
    } on error {message} {
        error "klayout-pex could not run: $message"
    }

    if {![file isfile $reduced]} {
        error "klayout-pex exited 0 but wrote no netlist, see $log"
    }
    set unreduced [glob -nocomplain -directory $run -types f */${cell}_k25d_pex_netlist.spice]
    if {[llength $unreduced] != 1} {
        error "klayout-pex left [llength $unreduced] unreduced netlists of $cell in $run, not one"
    }

    set method "klayout-pex 2.5D RC, $method at $tau"
    set texts {}
    foreach path [list $reduced [lindex $unreduced 0]] name {reduced unreduced} {
        lappend texts [rewrite [Read $path] $cell $ports "$method, $name" $path]
    }
    platiq::write_file $full [lindex $texts 1]
    platiq::write_file $output [lindex $texts 0]
    puts "pex: wrote $output and $full ($method)"
    return $output
}

proc platiq::pex::Read {path} {
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# The subcircuit CELL of a klayout-pex netlist with its ports in the
# schematic's order and pre_layout=0 on every MOS, because the wiring
# around the devices is in the netlist already. A tap written as a device
# means the tie switch of layout/pex.py did not take.
proc platiq::pex::rewrite {text cell ports method source} {
    set lines {}
    set starts {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
            lappend starts $number
        }
    }

    set mos [list [platiq::kit::device nmos] [platiq::kit::device pmos]]
    set taps {ntap1 ptap1}
    set header {}
    set body {}
    set inside 0
    set closed 0
    set devices 0
    foreach line $lines number $starts {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[lindex $words 1] ne $cell} {
                continue
            }
            if {[llength $header]} {
                error "$source holds the subcircuit $cell twice"
            }
            set header [lrange $words 2 end]
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            set closed 1
            continue
        }
        if {[string index $keyword 0] eq "x"} {
            set model [Model $words]
            if {$model in $taps} {
                error "$source, line $number: the tap [lindex $words 0] is written as a $model device, so its well is not tied"
            }
            if {$model in $mos} {
                set kept {}
                foreach word $words {
                    if {![string match -nocase pre_layout=* $word]} {
                        lappend kept $word
                    }
                }
                set line "[join $kept] pre_layout=0"
                incr devices
            }
        }
        lappend body $line
    }

    if {![llength $header]} {
        error "$source holds no subcircuit $cell"
    }
    if {!$closed} {
        error "$source is cut off: the subcircuit $cell has no .ends"
    }
    set missing [lmap port $ports {expr {$port in $header ? [continue] : $port}}]
    if {[llength $missing]} {
        error "$source: the subcircuit $cell lacks the schematic's port [join $missing {, }]"
    }
    set extra [lmap port $header {expr {$port in $ports ? [continue] : $port}}]
    if {[llength $extra]} {
        error "$source: the subcircuit $cell has port [join $extra {, }], which the schematic lacks"
    }
    if {[llength [lsort -unique $header]] != [llength $header]} {
        error "$source: the subcircuit $cell names a port twice ([join $header])"
    }
    if {$devices == 0} {
        error "$source: the subcircuit $cell holds no [join $mos { or }]"
    }

    set result [list "* $cell: written by bin/platiq extract $cell from build/gds/$cell.gds ($method)" \
        ".subckt $cell [join $ports]" {*}$body ".ends $cell"]
    return [join $result \n]\n
}

# The model of an X line: the last word before the parameters
proc platiq::pex::Model {words} {
    set model {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        set model $word
    }
    return [string tolower $model]
}

# SPICE number with an optional scale suffix and unit, 0.5f or 3.9e-16
proc platiq::pex::Number {text} {
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> mantissa suffix]} {
        error "'$text' is not a number"
    }
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set suffix [string tolower $suffix]
    set scale 1
    foreach {prefix factor} $scales {
        if {[string match $prefix* $suffix]} {
            set scale $factor
            break
        }
    }
    set value [expr {$mantissa * $scale}]
    if {![platiq::finite $value]} {
        error "'$text' is not a finite number"
    }
    return $value
}

# Wiring capacitance of a net in fF: every capacitor with one terminal on
# the net and the other off it. A node is on the net when it is the net's
# name or starts with the name and the separator of the extractor's
# pieces (inp.P0.GatPoly from klayout-pex, inp__label0xt8 from Magic).
proc platiq::pex::net_capacitance {text net separator source} {
    set total 0.0
    set touched 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 4} {
            error "$source, line $number: '$line' is not a capacitor"
        }
        set on 0
        foreach node [lrange $words 1 2] {
            set node [string map {\\ {}} $node]
            set cut [string first $separator $node]
            if {$cut >= 0} {
                set node [string range $node 0 $cut-1]
            }
            incr on [expr {$node eq $net}]
        }
        if {$on != 1} {
            continue
        }
        if {[catch {Number [lindex $words 3]} value]} {
            error "$source, line $number: $value"
        }
        set total [expr {$total + $value}]
        incr touched
    }
    if {!$touched} {
        error "$source: no capacitor touches the net $net"
    }
    return [expr {$total * 1e15}]
}

# Larger over smaller of two capacitances and whether it is inside the bound
proc platiq::pex::compare_capacitance {first second bound} {
    foreach value [list $first $second] {
        if {![platiq::finite $value] || $value <= 0} {
            error "'$value' is not a positive capacitance"
        }
    }
    set ratio [expr {max($first, $second) / double(min($first, $second))}]
    return [list $ratio [expr {$ratio <= $bound}]]
}

# Difference of a figure from its reference and whether it is inside the
# bound: dB figures by difference, the others by ratio less one
proc platiq::pex::judge {value reference bound unit} {
    foreach number [list $value $reference] {
        if {![platiq::finite $number]} {
            error "'$number' is not a number"
        }
    }
    if {$unit eq "dB"} {
        set difference [expr {$value - $reference}]
    } else {
        if {$reference <= 0} {
            error "the reference value $reference is not positive"
        }
        set difference [expr {$value / double($reference) - 1}]
    }
    return [list $difference [expr {abs($difference) <= $bound}]]
}

# The netlists that the checks compare, each with the separator of its
# net pieces
proc platiq::pex::netlists {cell} {
    return [list \
        schematic [list path [file join netlists $cell.spice] separator {} \
            hint "run platiq netlist $cell"] \
        magic [list path [file join build magic $cell.spice] separator __ \
            hint "run make check-pex, which has signoff extract it"] \
        reduced [list path [file join build pex $cell.spice] separator . \
            hint "run platiq extract $cell"] \
        unreduced [list path [file join build pex $cell.full.spice] separator . \
            hint "run platiq extract $cell"]]
}

# Every netlist, the typical corner and the design, or an error naming the
# first netlist that is missing
proc platiq::pex::Inputs {cell root} {
    set netlists [netlists $cell]
    dict for {name netlist} $netlists {
        if {![file isfile [dict get $netlist path]]} {
            error "[dict get $netlist path] not found, [dict get $netlist hint]"
        }
    }
    set spec [platiq::spec::read [file join $root signoff $cell.limits.toml]]
    set corner [platiq::size::typical [platiq::size::corners $spec]]
    return [list $netlists $corner [platiq::design::load $cell $root]]
}


# Transimpedance, bandwidth and noise of one netlist at maximum gain, dark
# or at the sizer's predicted step-down edge of maximum gain
proc platiq::pex::figure_deck {cell design corner netlist label photocurrent} {
    set lines [platiq::bench::corner_head \
        "$cell $label: transimpedance, bandwidth and noise at [dict get $corner name] (written by bin/platiq check-pex $cell)" \
        $corner $netlist $design "dc $photocurrent ac 1"]
    lappend lines \
        ".control" \
        "set noaskquit" \
        "set num_threads=1" \
        {*}[platiq::bench::zt_lines] \
        "print zt_dbohm bw_mhz" \
        {*}[platiq::bench::noise_lines noise_na] \
        "print noise_na" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc platiq::pex::Collected {job folder log} {
    variable Logs
    dict set Logs [dict get $job netlist] [dict get $job state] $log
}

# Compares the wiring capacitance of the compared nets with Magic's, the
# reduced netlist with the unreduced one, and klayout-pex with Magic at
# the typical corner. Prints a table of each and returns the number of
# misses.
proc platiq::pex::check {cell root} {
    variable capacitance_bound
    variable compared_nets
    variable reduction_bounds
    variable magic_bounds
    variable Logs

    lassign [Inputs $cell $root] netlists corner design
    set top [expr {[dict get [platiq::predict::expected $design [dict get $corner name]] lit iph_ua] * 1e-6}]
    set misses 0

    puts "$cell: wiring capacitance, klayout-pex against Magic"
    puts [format "%-6s %12s %10s %7s %6s  %s" net klayout-pex Magic ratio bound result]
    set reduced [Read [dict get $netlists reduced path]]
    set magic [Read [dict get $netlists magic path]]
    foreach net $compared_nets {
        set ours [net_capacitance $reduced $net . [dict get $netlists reduced path]]
        set theirs [net_capacitance $magic $net __ [dict get $netlists magic path]]
        lassign [compare_capacitance $ours $theirs $capacitance_bound] ratio ok
        if {!$ok} {
            incr misses
        }
        puts [format "%-6s %9.2f fF %7.2f fF %7.3f %6.2f  %s" $net $ours $theirs $ratio \
            $capacitance_bound [expr {$ok ? "ok" : "MISS"}]]
    }

    set jobs {}
    foreach name {schematic magic reduced unreduced} {
        foreach state {dark lit} current [list 0 $top] {
            lappend jobs [dict create name "$name $state" netlist $name state $state \
                deck [figure_deck $cell $design $corner [dict get $netlists $name path] "$name $state" $current]]
        }
    }
    set Logs {}
    platiq::spice::run_all $jobs [file join $root build pex check] [platiq::spice::workers] platiq::pex::Collected
    set figures {}
    dict for {name states} $Logs {
        dict for {state log} $states {
            dict set figures $name $state [platiq::tables::figures $log {zt_dbohm bw_mhz noise_na}]
        }
    }

    puts "\n$cell at [dict get $corner name], maximum gain, dark and at [expr {$top * 1e6}] uA"
    puts [format "%-10s %-5s %10s %9s %9s" netlist state "Zt dBOhm" "BW MHz" "noise nA"]
    foreach name {schematic magic reduced unreduced} {
        foreach state {dark lit} {
            set values [dict get $figures $name $state]
            puts [format "%-10s %-5s %10.3f %9.2f %9.2f" $name $state \
                [dict get $values zt_dbohm] [dict get $values bw_mhz] [dict get $values noise_na]]
        }
    }

    puts "\nfigure    state compared with          difference  bound  result"
    foreach {name reference bounds} [list reduced unreduced $reduction_bounds reduced magic $magic_bounds] {
        foreach state {dark lit} {
            dict for {figure bound} $bounds {
                lassign $bound limit unit
                lassign [judge [dict get $figures $name $state $figure] \
                    [dict get $figures $reference $state $figure] $limit $unit] difference ok
                if {!$ok} {
                    incr misses
                }
                if {$unit eq "dB"} {
                    set shown [format "%+.3f dB" $difference]
                    set limit [format "%.2f dB" $limit]
                } else {
                    set shown [format "%+.2f%%" [expr {$difference * 100}]]
                    set limit [format "%.0f%%" [expr {$limit * 100}]]
                }
                puts [format "%-9s %-5s %-9s / %-10s %10s %6s  %s" $figure $state $name $reference \
                    $shown $limit [expr {$ok ? "ok" : "MISS"}]]
            }
        }
    }
    return $misses
}

# Photocurrent of PRBS7 on-off data (x^7 + x^6 + 1, seed all ones) as a
# PWL source, from zero to twice the average
proc platiq::pex::data_source {bits bit_ns edge_ns average_ua} {
    set state 0x7f
    set points [list 0 0]
    set high [expr {2 * $average_ua}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set new [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $new) & 0x7f}]
        set level [expr {$new ? $high : 0}]
        set start [expr {$bit * $bit_ns}]
        lappend points "[expr {$start + $edge_ns}]n" "${level}u" "[expr {$start + $bit_ns}]n" "${level}u"
    }
    return "pwl([join $points])"
}

proc platiq::pex::cost_deck {cell design corner netlist label} {
    variable data
    set stop [expr {[dict get $data bits] * [dict get $data bit_ns]}]
    set lines [platiq::bench::corner_head \
        "$cell $label: cost of a transient with PRBS7 data (written by bin/platiq pex-cost $cell)" \
        $corner $netlist $design [data_source {*}[dict values $data]]]
    lappend lines \
        ".control" \
        "set noaskquit" \
        "set num_threads=1" \
        "tran 0.1n ${stop}n" \
        "rusage time" \
        "let swing = vecmax(v(outp) - v(outn)) - vecmin(v(outp) - v(outn))" \
        "print swing" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Seconds of transient analysis per simulated microsecond on each netlist,
# one run at a time so that the runs do not share a core
proc platiq::pex::cost {cell root} {
    variable data
    variable Logs
    lassign [Inputs $cell $root] netlists corner design
    set microseconds [expr {[dict get $data bits] * [dict get $data bit_ns] / 1000.0}]

    set jobs {}
    foreach name [dict keys $netlists] {
        lappend jobs [dict create name $name netlist $name state tran \
            deck [cost_deck $cell $design $corner [dict get $netlists $name path] $name]]
    }
    set Logs {}
    platiq::spice::run_all $jobs [file join $root build pex cost] 1 platiq::pex::Collected

    puts "$cell at [dict get $corner name]: $microseconds us of PRBS7 data at [dict get $data average_ua] uA average"
    puts [format "%-10s %11s %12s %9s" netlist resistors "s per us" "swing V"]
    foreach name [dict keys $netlists] {
        set log [dict get $Logs $name tran]
        set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $log]
        if {[llength $found] != 2 || ![string is double -strict [lindex $found 1]]} {
            error "ngspice gave no single analysis time for the $name netlist"
        }
        set swing [dict get [platiq::tables::figures $log swing] swing]
        set resistors [llength [regexp -all -inline -line -nocase {^r\S*\s} [Read [dict get $netlists $name path]]]]
        puts [format "%-10s %11d %12.2f %9.4f" $name $resistors [expr {[lindex $found 1] / $microseconds}] $swing]
    }
}
