source [file join [file dirname [file normalize [info script]]] support.tcl]

set standin [file join $cases pex kpex]

# Sandbox with a layout in place. The stand-in for klayout-pex never reads
# it, so any text will do.
proc pex_sandbox {} {
    set folder [sandbox]
    write_text [file join $folder build gds tia.gds] "placeholder layout\n"
    return $folder
}

proc extract_with {folder case {environment {}}} {
    platiq_run $folder [list PLATIQ_KPEX=$::standin STAND_IN_CASE=$case {*}$environment] extract tia
}

proc netlists_left {folder} {
    lmap name {tia.spice tia.full.spice} {
        file exists [file join $folder build pex $name]
    }
}

# A run that must fail, started over the netlists of an earlier run
proc refused {case {environment {}}} {
    set folder [pex_sandbox]
    foreach name {tia.spice tia.full.spice} {
        write_text [file join $folder build pex $name] "* stale netlist\n"
    }
    set run [extract_with $folder $case $environment]
    list [dict get $run status] [dict get $run stderr] [netlists_left $folder]
}

proc device_names {text} {
    lsort [regexp -all -inline -line {^[XxRrCc]\S*} $text]
}

# MOS lines without exactly one trailing pre_layout=0, and other lines
# that carry pre_layout at all
proc pre_layout_faults {text} {
    set faults {}
    foreach line [split $text \n] {
        set count [regexp -all -nocase {pre_layout} $line]
        if {[regexp { sg13_hv_[np]mos } $line]} {
            if {$count != 1 || ![string match {* pre_layout=0} $line]} {
                lappend faults $line
            }
        } elseif {$count} {
            lappend faults $line
        }
    }
    return $faults
}

proc canned {name} {
    read_text [file join $::cases pex $name.spice]
}

# Refusals before klayout-pex runs

test pex-extract-no-gds {no layout, nothing changes} -setup {
    set folder [sandbox]
    write_text [file join $folder build pex tia.spice] "* earlier netlist\n"
    set before [snapshot $folder]
} -body {
    set run [extract_with $folder good]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: build/gds/tia.gds not found, run platiq draw tia} 1}

test pex-extract-no-schematic {no schematic netlist, nothing changes} -setup {
    set folder [pex_sandbox]
    file delete [file join $folder netlists tia.spice]
    write_text [file join $folder build pex tia.spice] "* earlier netlist\n"
    set before [snapshot $folder]
} -body {
    set run [extract_with $folder good]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: netlists/tia.spice not found, run platiq netlist tia} 1}

test pex-extract-not-installed {no stand-in and no build/kpex, nothing changes} -setup {
    set folder [pex_sandbox]
    write_text [file join $folder build pex tia.spice] "* earlier netlist\n"
    set before [snapshot $folder]
} -body {
    set run [platiq_run $folder {-u PLATIQ_KPEX} extract tia]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
} -result {1 {platiq: klayout-pex is not installed in build/kpex, run make pex} 1}

# Runs that reach klayout-pex and fail

test pex-extract-fail {klayout-pex exits 3 after writing its netlists} -setup {
    set folder [pex_sandbox]
} -body {
    set run [extract_with $folder fail]
    set log [read_text [file join $folder build pex tia.run kpex.log]]
    list [dict get $run status] [dict get $run stderr] [netlists_left $folder] \
        [string match {*ERROR: extraction failed*} $log]
} -result {1 {platiq: klayout-pex exited with status 3, see build/pex/tia.run/kpex.log} {0 0} 1}

set reduced build/pex/tia.run/reduced.spice
set unreduced build/pex/tia.run/tia__tia/tia_k25d_pex_netlist.spice

foreach {name case environment message} [list \
    fail-stale fail {} \
        "klayout-pex exited with status 3, see build/pex/tia.run/kpex.log" \
    silent silent {} \
        "klayout-pex exited 0 but wrote no netlist, see build/pex/tia.run/kpex.log" \
    no-unreduced good {STAND_IN_FULL=none} \
        "klayout-pex left 0 unreduced netlists of tia in build/pex/tia.run, not one" \
    other-cell other_cell {} \
        "$reduced holds no subcircuit tia" \
    cell-twice twice_cell {} \
        "$reduced holds the subcircuit tia twice" \
    cut cut {} \
        "$reduced is cut off: the subcircuit tia has no .ends" \
    cut-unreduced good {STAND_IN_FULL=cut} \
        "$unreduced is cut off: the subcircuit tia has no .ends" \
    missing-port missing_port {} \
        "$reduced: the subcircuit tia lacks the schematic's port t3" \
    extra-port extra_port {} \
        "$reduced: the subcircuit tia has port sub, which the schematic lacks" \
    port-twice twice_port {} \
        "$reduced: the subcircuit tia names a port twice (inp inn outp outn vdd t1 t2 t3 vss vss)" \
    no-mos no_mos {} \
        "$reduced: the subcircuit tia holds no sg13_hv_nmos or sg13_hv_pmos" \
] {
    test pex-extract-$name "extraction refused ($case [join $environment])" -body {
        refused $case $environment
    } -result [list 1 "platiq: $message" {0 0}]
}

test pex-extract-killed {SIGKILL to platiq ends klayout-pex and the KLayout child it started} -setup {
    set folder [pex_sandbox]
    set pids [file join $folder build pex tia.run hang.pids]
    set processes {}
} -body {
    set channel [platiq_start $folder [list PLATIQ_KPEX=$standin STAND_IN_CASE=hang] extract tia]
    set started [wait_until {[file exists $pids] && [llength [read_text $pids]] == 2}]
    set processes [read_text $pids]
    exec kill -KILL [pid $channel]
    set ended [wait_until {![alive [lindex $processes 0]] && ![alive [lindex $processes 1]]}]
    catch {close $channel}
    list $started $ended [netlists_left $folder]
} -cleanup {
    foreach process $processes {
        if {[string is integer -strict $process] && [alive $process]} {
            exec kill $process
        }
    }
} -result {1 1 {0 0}}

test pex-extract-tap {a tap written as a device} -body {
    lassign [refused tap] status message left
    list $status [string match {*: the tap X$21 is written as a ntap1 device, so its well is not tied} $message] $left
} -result {1 1 {0 0}}

# X$21 is on line 15 of the file, after three devices that each take a
# continuation line.
test pex-extract-tap-line {the tap is reported at its line in the file} -body {
    lassign [refused tap] status message
    regexp {, line (\d+):} $message -> line
    set line
} -result 15

# A good run, inspected by the cases below

set good [pex_sandbox]
set good_run [extract_with $good good]
set good_reduced [read_text [file join $good build pex tia.spice]]
set good_unreduced [read_text [file join $good build pex tia.full.spice]]

test pex-extract-good {both netlists are written} -body {
    list [dict get $good_run status] [dict get $good_run stderr] [netlists_left $good]
} -result {0 {} {1 1}}

test pex-extract-good-title {the first line names the command and the netlist} -body {
    list \
        [string match {\* tia: written by bin/platiq extract tia from build/gds/tia.gds (*, reduced)} \
            [lindex [split $good_reduced \n] 0]] \
        [string match {\* tia: written by bin/platiq extract tia from build/gds/tia.gds (*, unreduced)} \
            [lindex [split $good_unreduced \n] 0]]
} -result {1 1}

test pex-extract-good-unreduced {the full netlist holds the unreduced resistors} -body {
    lmap text [list $good_reduced $good_unreduced] {
        llength [regexp -all -inline -line {^R\S*} $text]
    }
} -result {5 7}

test pex-extract-good-ports {klayout-pex port order becomes the schematic's} -body {
    lmap text [list $good_reduced $good_unreduced] {
        set lines [split [string trimright $text \n] \n]
        list [lindex $lines 1] [lindex $lines end]
    }
} -result [lrepeat 2 {{.subckt tia inp inn outp outn t1 t2 t3 vdd vss} {.ends tia}}]

test pex-extract-good-devices {every device line is kept} -body {
    list [expr {[device_names $good_reduced] eq [device_names [canned good]]}] \
        [expr {[device_names $good_unreduced] eq [device_names [canned good.full]]}] \
        [llength [device_names $good_reduced]]
} -result {1 1 14}

test pex-extract-continuation {continuation lines are joined} -body {
    list [regexp -line {^\+} $good_reduced] \
        [lsearch -inline -glob [split $good_reduced \n] {X$1 *}]
} -result {0 {X$1 outp.P0.nSD inp.P0.GatPoly vss vss sg13_hv_nmos w=6e-06 l=4.5e-07 as=2.04e-12 ad=1.14e-12 ps=1.268e-05 pd=6.38e-06 pre_layout=0}}

test pex-extract-pre-layout {each MOS ends in one pre_layout=0, rppd gets none} -body {
    lmap text [list $good_reduced $good_unreduced] {
        list [llength [regexp -all -inline { sg13_hv_[np]mos } $text]] \
            [llength [regexp -all -inline { rppd } $text]] [pre_layout_faults $text]
    }
} -result {{4 2 {}} {4 2 {}}}

test pex-extract-log {kpex.log holds the stand-in's output, its arguments and one thread} -body {
    set log [read_text [file join $good build pex tia.run kpex.log]]
    set arguments [lrange [lindex [split $log \n] 0] 1 end]
    list [lindex $arguments 0] {*}[lmap option {--gds --schematic --cell --out-dir} {
            lindex $arguments [lsearch -exact $arguments $option]+1
        }] [string match *OMP_NUM_THREADS=1\n* $log] [string match {*stand-in note on stderr*} $log]
} -result {extract build/gds/tia.gds netlists/tia.spice tia build/pex/tia.run 1 1}

test pex-extract-reversed {ports reversed over a continuation line} -setup {
    set folder [pex_sandbox]
} -body {
    set run [extract_with $folder reversed]
    set text [read_text [file join $folder build pex tia.spice]]
    list [dict get $run status] [lindex [split $text \n] 1] \
        [expr {[device_names $text] eq [device_names [canned reversed]]}] [pre_layout_faults $text]
} -result {0 {.subckt tia inp inn outp outn t1 t2 t3 vdd vss} 1 {}}

# Wiring capacitance of a net

set kpex_text {.SUBCKT tia inp inn outp outn vdd t1 t2 t3 vss
Rred_1 inp inp.P0.GatPoly 28.4394558453
Cred_1 inp.P0.GatPoly vss.$72.Metal1 1.5f
Cred_2 inp.P1.GatPoly \$27 0.5f
Cred_3 inp.P0.GatPoly inp.P1.GatPoly 2f
Cred_4 outp.P0.nSD inp.P1.GatPoly 3.9e-16
Cred_5 inp vss 0.001p
Cred_6 inpx.P0.Metal1 vss 7f
Cred_7 outp.P0.nSD vss.$72.Metal1 0.25p
.ENDS tia
}

set magic_text {.subckt tia inp inn outp outn t1 t2 t3 vdd vss
Rw0 inp inp__label0xt8 5.0005
Cw0 inp__label0xt8 vss__label8xt1 2.1f
Cw1 inp inp__label0xt8 4f
Cw2 inn__label2xn3 inp__label0xn3 3.91848e-16
Cw3 inpx__label5xt2 vss 5f
Cw4 outp__label1xt8 vss 1.2f
.ends
}

test pex-capacitance-kpex {klayout-pex nets} -body {
    lmap net {inp outp vss inpx} {
        format %.3f [platiq::pex::net_capacitance $kpex_text $net . kpex.spice]
    }
} -result {3.390 250.390 259.500 7.000}

test pex-capacitance-magic {Magic nets} -body {
    lmap net {inp inn outp vss} {
        format %.4f [platiq::pex::net_capacitance $magic_text $net __ magic.spice]
    }
} -result {2.4918 0.3918 1.2000 8.3000}

test pex-capacitance-suffixes {f, p and exponent values} -body {
    format %.3f [platiq::pex::net_capacitance "C1 inp vss 1f\nC2 inp.P0.GatPoly vss 2p\nC3 inp vss 3.9e-16\n" inp . kpex.spice]
} -result 2001.390

test pex-capacitance-prefix {inpx is another net than inp} -body {
    lmap {text separator} {
        "C1 inpx.P0.Metal1 vss 7f\nC2 inpx vss 9f\nC3 inp.P0.GatPoly vss 1f\n" .
        "C1 inpx__label0xt1 vss 7f\nC2 inpx vss 9f\nC3 inp__label0xt8 vss 1f\n" __
    } {
        format %.3f [platiq::pex::net_capacitance $text inp $separator test.spice]
    }
} -result {1.000 1.000}

foreach {name text net message} {
    same-net  "C1 inp.P0.GatPoly inp.P1.Metal1 2f\nC2 outp vss 1f\n" inp
        {kpex.spice: no capacitor touches the net inp}
    untouched "C1 inp.P0.GatPoly vss 2f\n" inn
        {kpex.spice: no capacitor touches the net inn}
    garbled   "R1 inp inp.P0.GatPoly 12.4\nC1 inp.P0.GatPoly vss 1,5f\n" inp
        {kpex.spice, line 2: '1,5f' is not a number}
    short     "C1 inp.P0.GatPoly vss 2f\nC2 inp.P0.GatPoly 1f\n" inp
        {kpex.spice, line 2: 'C2 inp.P0.GatPoly 1f' is not a capacitor}
} {
    test pex-capacitance-$name "capacitance refused ($name)" -body {
        platiq::pex::net_capacitance $text $net . kpex.spice
    } -returnCodes error -result $message
}

# Capacitance ratio, bound 1.5 either way

foreach {name first second result} {
    first-inside  14.9 10   {1.490 1}
    second-inside 10   14.9 {1.490 1}
    first-past    15.1 10   {1.510 0}
    second-past   10   15.1 {1.510 0}
} {
    test pex-ratio-$name "$first fF against $second fF" -body {
        lassign [platiq::pex::compare_capacitance $first $second 1.5] ratio ok
        list [format %.3f $ratio] $ok
    } -result $result
}

foreach {name first second wrong} {
    zero     0   10  0
    negative 10  -4  -4
    text     abc 10  abc
    infinite 10  Inf Inf
} {
    test pex-ratio-$name "ratio refused ($name)" -body {
        platiq::pex::compare_capacitance $first $second 1.5
    } -returnCodes error -result "'$wrong' is not a positive capacitance"
}

# Figures against their reference

foreach {name value reference bound unit result} {
    db-above-inside    74.09 74  0.1  dB    1
    db-above-past      74.11 74  0.1  dB    0
    db-below-inside    73.91 74  0.1  dB    1
    db-below-past      73.89 74  0.1  dB    0
    db-negative        -2.95 -3  0.1  dB    1
    ratio-above-inside 101.9 100 0.02 ratio 1
    ratio-above-past   102.1 100 0.02 ratio 0
    ratio-below-inside 98.1  100 0.02 ratio 1
    ratio-below-past   97.9  100 0.02 ratio 0
} {
    test pex-judge-$name "$value against $reference ($unit)" -body {
        lindex [platiq::pex::judge $value $reference $bound $unit] 1
    } -result $result
}

test pex-judge-difference {difference in dB and as a fraction} -body {
    lmap {value reference unit} {73.91 74 dB 101.9 100 ratio} {
        format %.3f [lindex [platiq::pex::judge $value $reference 0.1 $unit] 0]
    }
} -result {-0.090 0.019}

foreach {name arguments message} {
    zero      {100 0 0.02 ratio}    {the reference value 0 is not positive}
    negative  {100 -100 0.02 ratio} {the reference value -100 is not positive}
    garbled   {abc 74 0.1 dB}       {'abc' is not a number}
    infinite  {74 Inf 0.1 dB}       {'Inf' is not a number}
} {
    test pex-judge-$name "judgement refused ($name)" -body {
        platiq::pex::judge {*}$arguments
    } -returnCodes error -result $message
}

# SPICE numbers

foreach {name text result} {
    femto    1.5f     1.5e-15
    pico     2p       2e-12
    exponent 3.9e-16  3.9e-16
    mega     1meg     1e+06
} {
    test pex-number-$name "$text" -body {
        format %.6g [platiq::pex::Number $text]
    } -result $result
}

test pex-number-garbage {garbage} -body {
    platiq::pex::Number garbage
} -returnCodes error -result {'garbage' is not a number}

test pex-number-overflow {too large for a double} -body {
    platiq::pex::Number 1e400
} -returnCodes error -result {'1e400' is not a finite number}

# PRBS7 data source

proc pwl_points {bits} {
    string range [platiq::pex::data_source $bits 10 0.5 100] 4 end-1
}

test pex-data-points {two points per bit after the start, in time order} -body {
    set words [pwl_points 100]
    set times [lmap {time level} $words {platiq::pex::Number $time}]
    list [expr {[llength $words] / 2}] [lrange $words 0 5] \
        [expr {$times eq [lsort -real -unique $times]}]
} -result {201 {0 0 0.5n 0u 10n 0u} 1}

test pex-data-levels {levels are zero and twice the average} -body {
    lsort -unique [lmap {time level} [pwl_points 100] {
        format %g [expr {[platiq::pex::Number $level] * 1e6}]
    }]
} -result {0 200}

test pex-data-period {the sequence repeats after 127 bits} -body {
    set bits [lmap {start level end same} [lrange [pwl_points 254] 2 end] {
        expr {$level ne "0u"}
    }]
    set differ 0
    for {set bit 0} {$bit < 127} {incr bit} {
        incr differ [expr {[lindex $bits $bit] != [lindex $bits $bit+127]}]
    }
    list [llength $bits] [lindex $bits 0] [lindex $bits 127] $differ \
        [tcl::mathop::+ {*}[lrange $bits 0 126]] [join [lrange $bits 0 13] {}]
} -result {254 0 0 0 64 00000010000011}

# Command line refusals

foreach {name files arguments message} {
    no-cell {} {extract}
        {platiq: extract needs a cell name, for example: platiq extract tia}
    ctle {} {extract ctle}
        {platiq: signoff/ctle.limits.toml not found, so the kit is not known (give --kit NAME)}
    ctle-kit {} {--kit ihp-sg13g2 extract ctle}
        {platiq: no netlist is known for cell 'ctle', only for tia}
    check-no-magic {} {check-pex tia}
        {platiq: build/magic/tia.spice not found, run make check-pex, which has signoff extract it}
    check-no-reduced {build/magic/tia.spice} {check-pex tia}
        {platiq: build/pex/tia.spice not found, run platiq extract tia}
    check-no-unreduced {build/magic/tia.spice build/pex/tia.spice} {check-pex tia}
        {platiq: build/pex/tia.full.spice not found, run platiq extract tia}
    cost-no-reduced {build/magic/tia.spice} {pex-cost tia}
        {platiq: build/pex/tia.spice not found, run platiq extract tia}
} {
    test pex-cli-$name "platiq [join $arguments] is refused" -setup {
        set folder [pex_sandbox]
        foreach path $files {
            write_text [file join $folder $path] "* placeholder\n"
        }
        set before [snapshot $folder]
    } -body {
        set run [platiq_run $folder [list PLATIQ_KPEX=$standin STAND_IN_CASE=good] {*}$arguments]
        list [dict get $run status] [dict get $run stderr] [expr {[snapshot $folder] eq $before}]
    } -result [list 1 $message 1]
}

finish
