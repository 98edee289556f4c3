source [file join [file dirname [file normalize [info script]]] support.tcl]

# These cases read the gm/ID tables that make tables builds in build/gmid.
platiq::kit::use ihp-sg13g2
set platiq::tables::folder [file join $root build gmid]
foreach condition {tt ss ff} {
    if {![file isfile [file join $platiq::tables::folder sg13_hv_nmos_$condition.tbl]]} {
        error "build/gmid holds no sg13_hv_nmos table at $condition, run make tables first"
    }
}
set spec [platiq::spec::read [file join $root signoff tia.limits.toml]]
set choices [platiq::size::choices tia $root]
set corners [platiq::size::corners $spec]
set targets [platiq::size::targets $spec $choices]
set hand [platiq::design::evaluate hand_design.tcl [file join $cases hand_design.tcl]]

proc zt_failure {design} {
    set result [platiq::size::predict $design $::corners]
    foreach failure [platiq::size::failures $result $::targets] {
        if {[lindex $failure 0] eq "zt_max_gain"} {
            return [list [format %.2f [lindex $failure 1]] [lindex $failure 3]]
        }
    }
    return passes
}

# Design review, DR1

test size-tables-rfb-1 {a fixed design at Rfb = 5.0 kOhm is rejected at slow_lowr} -body {
    set design $hand
    dict set design feedback ohm 5000
    lassign [zt_failure $design] value where
    list [expr {$value < 72}] [lindex $where 0]
} -result {1 slow_lowr}

test size-tables-rfb-2 {the same design at Rfb = 5.85 kOhm meets Zt with margin} -body {
    zt_failure $hand
} -result passes

# Window edges are results: window tops, which the sizer no longer reads,
# change neither its predictions nor the benches

test size-tables-tops-1 {two lists of window tops give the same predictions and decks} -body {
    set results {}
    set decks {}
    foreach tops {{100 200 400 500} {100 175 275 500}} {
        set design [dict replace $hand window_top_ua $tops]
        lappend results [platiq::size::predict $design $corners]
        lappend decks [lmap name $platiq::bench::names {platiq::bench::${name}_deck $design}]
    }
    list [expr {[lindex $results 0] eq [lindex $results 1]}] [expr {[lindex $decks 0] eq [lindex $decks 1]}] \
        [dict exists [lindex $results 0] error]
} -result {1 1 0}

# Edges of the hand design

test size-tables-edge-1 {a small threshold crosses where the small-signal Zt says} -body {
    set corner [dict get $corners tt]
    set switches [dict get [lindex [platiq::size::prepare [list $hand] $corner] 0] switches]
    platiq::tables::select sg13_hv_nmos [dict get $corner condition]
    lassign [platiq::size::Operating $hand $corner 0 0 {} $switches] dark
    lassign [platiq::size::Edge $hand $corner 0 $dark $switches 0.001] edge
    expr {abs($edge * [dict get $dark zt_ohm] / 0.001 - 1) < 0.005}
} -result 1

test size-tables-edge-2 {a threshold that no setting reaches gives an error and no figure} -body {
    set result [platiq::size::predict [dict replace $hand window_high_v 5] $corners]
    list [dict exists $result corners tt edges_ua] [dict get $result error]
} -result {0 {setting 2 never reaches VH plus the detector offset (5.020 V) up to 1 mA at tt}}

test size-tables-edge-3 {edges rise with the setting at every corner} -body {
    set result [platiq::size::predict $hand $corners]
    lsort -unique [dict values [dict map {name figures} [dict get $result corners] {
        set edges [dict get $figures edges_ua]
        expr {[lindex $edges 0] < [lindex $edges 1] && [lindex $edges 1] < [lindex $edges 2]}
    }]]
} -result 1

# Switches at their own operating point (DR18): the hand design at slow,
# setting 3, 480 uA, against an ngspice operating point of its schematic

proc switch_point {design corner photocurrent} {
    set folder [file join $::scratch switches-[incr ::sandboxes]]
    file mkdir $folder
    set netlist [file join $folder tia.spice]
    write_text $netlist [platiq::netlist::text tia $design]
    set lines [platiq::bench::corner_head "tia switches at slow" $corner $netlist $design "dc $photocurrent"]
    set nmos [platiq::kit::probe sg13_hv_nmos xdut.xmswn3p ids]
    set pmos [platiq::kit::probe sg13_hv_pmos xdut.xmswp3p ids]
    set load [platiq::kit::probe sg13_hv_pmos xdut.xmlsw3p ids]
    lappend lines .control "set noaskquit" "set num_threads=1" \
        "alterparam tap1 = 1" "alterparam tap2 = 1" "alterparam tap3 = 1" "reset" "op" \
        "let gate_ohm = (v(outp) - v(xdut.tap3_p)) / abs($nmos + $pmos)" \
        "let load_ohm = (v(vdd) - v(xdut.load3_p)) / abs($load)" \
        "let vout = v(outp)" \
        "print gate_ohm load_ohm vout" .endc .end
    set ::Switched {}
    platiq::spice::run_all [list [dict create name switches deck [join $lines \n]\n]] $folder 1 \
        {apply {{job folder log} {set ::Switched [platiq::tables::figures $log {gate_ohm load_ohm vout}]}}}
    return $::Switched
}

test size-tables-switch-1 {load switch and tap 3 gate at slow against ngspice} -body {
    set corner [dict get $corners slow]
    set simulated [switch_point $hand $corner 480e-6]
    set switches [dict get [lindex [platiq::size::prepare [list $hand] [platiq::size::typical $corners]] 0] switches]
    platiq::tables::select sg13_hv_nmos [dict get $corner condition]
    lassign [platiq::size::Operating $hand $corner 3 480e-6 {} $switches] half settled
    set load [dict get $settled load 3]
    set gate [dict get $settled tap 3]
    list [expr {abs($load / [dict get $simulated load_ohm] - 1) < 0.05}] \
        [expr {abs($gate / [dict get $simulated gate_ohm] - 1) < 0.1}] \
        [expr {$load > 1.4 * [dict get $switches load 3]}]
} -result {1 1 1}

# VSB past 1 V: the gate's pmos sits about 2 V below its n-well at vdd

test size-tables-body-1 {the pmos of a tap gate draws less at VSB 1.8 V than at 1 V, at every condition} -body {
    lmap condition {tt ss ff} {
        platiq::tables::select sg13_hv_pmos $condition
        set currents [lmap vsb {1 1.5 1.8 2} {dict get [platiq::tables::lookup 0.4 1.5 0.1 $vsb 3.8] id}]
        lassign $currents at1 at15 at18 at2
        list [expr {$at18 < 0.6 * $at1}] [expr {$at1 > $at15 && $at15 > $at18 && $at18 > $at2}]
    }
} -result {{1 1} {1 1} {1 1}}

test size-tables-body-2 {past the table's last VSB a lookup is refused and Body clamps to it} -body {
    platiq::tables::select sg13_hv_pmos tt
    set refused [catch {platiq::tables::lookup 0.4 1.5 0.1 2.0001 3.8} message]
    set clamped [dict get [platiq::tables::lookup 0.4 1.5 0.1 [platiq::size::Body 2.5] 3.8] id]
    list $refused $message [lmap vsb {1.8 2 2.0001 2.5} {platiq::size::Body $vsb}] \
        [expr {$clamped == [dict get [platiq::tables::lookup 0.4 1.5 0.1 2 3.8] id]}]
} -result {1 {VSB 2.0001 V is outside the table of sg13_hv_pmos at tt (0 to 2 V)} {1.8 2 2 2} 1}

test size-tables-body-3 {Body with no table loaded, or with a garbled VSB, is an error} -body {
    platiq::tables::select sg13_hv_pmos tt
    set garbled [catch {platiq::size::Body high} first]
    set platiq::tables::table {}
    list $garbled $first [catch {platiq::size::Body 1.8} second] $second
} -cleanup {
    platiq::tables::select sg13_hv_nmos tt
} -result {1 {expected floating-point number but got "high"} 1 {no gm/ID table is loaded}}

# A pmos table whose VSB ends at 1 V beside the nmos table that goes to 2 V.
# The synthetic pmos at VSG 1 V, VSD 0.5 V and VBS clamped at 1 V carries
# 1e-4 * 1.05 * 0.8 A, and at 2 V it would be refused.
test size-tables-body-4 {each device of a gate is clamped at its own table's last VSB, whichever was loaded before} -setup {
    set folder [file join $scratch mixed]
    file mkdir $folder
    file copy [file join $cases gmid_vsb1 sg13_hv_pmos_tt.tbl] $folder
    file link -symbolic [file join $folder sg13_hv_nmos_tt.tbl] \
        [file join $platiq::tables::folder sg13_hv_nmos_tt.tbl]
    set saved $platiq::tables::folder
    set platiq::tables::folder $folder
} -body {
    set nswitch {w 1.9 l 0.45 ng 1 m 1}
    set pswitch {w 10 l 1 ng 1 m 1}
    platiq::tables::select sg13_hv_nmos tt
    # the nmos's conductance is interpolated between VDS 0.375 and 0.7 V
    set low [expr {[dict get [platiq::tables::lookup 0.45 2.8 0.375 0.5 1.9] id] / 0.375}]
    set high [expr {[dict get [platiq::tables::lookup 0.45 2.8 0.7 0.5 1.9] id] / 0.7}]
    set nmos [expr {0.5 * ($low + ($high - $low) * (0.5 - 0.375) / 0.325)}]
    set expected [expr {0.5 / ($nmos + 8.4e-5)}]
    lmap first {sg13_hv_nmos sg13_hv_pmos} {
        platiq::tables::select $first tt
        set chord [lindex [platiq::size::Transmission $nswitch $pswitch tt 3.3 1.0 0.5] 0]
        expr {abs($chord / $expected - 1) < 1e-9}
    }
} -cleanup {
    set platiq::tables::folder $saved
    platiq::tables::select sg13_hv_nmos tt
} -result {1 1}

# Bias solve of a 10 um device at tt with Rf = 10 kOhm. A drop of 3.2399 V
# leaves the bracket from 0.05 to 0.0501 V, where 31 Ohm of load balances
# the photocurrent. The table ends at 3.3 V, so a supply of 3.6 V leaves
# no more room.

foreach {name vdd photocurrent load result} {
    drop-past      3.3  3.2401e-4  0.0322  {1 {the photocurrent drops 3.2401 V over the feedback, no bias is left}}
    drop-past-3.6  3.6  3.2401e-4  0.0322  {1 {the photocurrent drops 3.2401 V over the feedback, no bias is left}}
    drop-inside    3.3  3.2399e-4  0.0322  {0 0.050}
    no-load        3.3  0          0       {1 {no bias point between 0.05 and 3.29 V}}
    heavy-load     3.3  0          1.0     {1 {no bias point between 0.05 and 3.29 V}}
} {
    test size-tables-bias-$name "bias at $vdd V, [expr {$photocurrent * 1e6}] uA and $load S of load" -body {
        platiq::tables::select sg13_hv_nmos tt
        if {[catch {platiq::size::Bias 0.45 10 1e4 $load $vdd $photocurrent} answer]} {
            return [list 1 $answer]
        }
        list 0 [format %.3f [lindex $answer 0]]
    } -result $result
}

# Below 1 V the stand-in balance is -1 A and above it 10 pA, so the
# regula falsi creeps towards 1 V and never gets within 1 pA.
test size-tables-bias-steps {a balance that is never met within 1 pA is refused after 60 steps} -setup {
    stand_in Balance {length width vin drop load vdd photocurrent} {
        expr {$vin < 1.0 ? -1.0 : 1e-11}
    }
} -body {
    platiq::size::Bias 0.45 10 1e4 0.0322 3.3 0
} -cleanup {
    restore Balance
} -returnCodes error -result {bias did not settle in 60 steps}

# Tap sizing of the hand design in equal steps, with the switch rules of
# designs/tia/design.tcl written out. Tap 1 needs a path from a step of
# about 0.08 dB, and tap 3 leaves 201 Ohm beside its switch at 11.68 dB and
# 200 Ohm at 11.69 dB.

proc tap_sizing {step} {
    set sizing $::hand
    dict set sizing plan [dict create step $step weights {1 1 1} share 0.44 \
        taps {nswitch {l 0.45 finger_um 4 share 0.2} pswitch {l 0.40 ratio 2} loadswitch {l 0.40 finger_um 4}} \
        parts {tap {kind rppd w 0.5} switched_load {kind rhigh w 0.5}} loadswitch {w 8 l 0.40 ng 2 m 1}]
    set prepared [lindex [platiq::size::prepare [list $sizing] [platiq::size::typical $::corners] 1] 0]
    if {[dict exists $prepared prepare_error]} {
        return [dict get $prepared prepare_error]
    }
    return sized
}

foreach {name step result} {
    path-past    0.07   {tap 1 needs no path for a 0.07 dB step}
    path-inside  0.085  sized
    ohm-inside   11.68  sized
    ohm-past     11.69  {tap 3 leaves 200 Ohm beside its switch}
} {
    test size-tables-taps-$name "taps for steps of $step dB" -body {
        tap_sizing $step
    } -result $result
}

# Refusals

# Sandbox whose sizer sees the project's tables and a changed design file
proc sizer_sandbox {changes} {
    set folder [sandbox]
    file mkdir [file join $folder build]
    file link -symbolic [file join $folder build gmid] [file join $::root build gmid]
    set path [file join $folder designs tia design.tcl]
    set text [read_text $path]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "design file has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    write_text $path $text
    return $folder
}

set narrow {
    "lengths {0.45 0.6}" "lengths {0.45}"
    "gm_id {5 5.5 6 7}" "gm_id {5.5 6}"
    "finger_um {4 5 6}" "finger_um {6}"
    "extra_units 2" "extra_units 1"
    "load_share {0.38 0.44}" "load_share {0.44}"
    "load_switch_um {8 12}" "load_switch_um {8}"
    "step_weights {{1 1 1} {0.9 1 1.1}}" "step_weights {{1 1 1}}"
    "window_high_v {0.4 0.35 0.3}" "window_high_v {0.3}"
    "switched_load {kinds {rhigh rppd} w {0.5 0.75 1.0}}" "switched_load {kinds {rhigh} w {1.0}}"
}

test size-tables-refuse-1 {with no candidate left the sizer names the row, corner and shortfall, and writes nothing} -setup {
    set folder [sizer_sandbox [list {*}$narrow "bw_3db {12 %}" "bw_3db {60 %}"]]
    set before [snapshot [file join $folder designs]]
} -body {
    set run [platiq_run $folder {} size tia]
    list [dict get $run status] \
        [regexp {bw_3db[^\n]* at slow[^\n]*needs at least 192(\.0)? MHz with margin[^\n]*short by [0-9.]+ MHz} \
            [dict get $run stderr]] \
        [expr {[snapshot [file join $folder designs]] eq $before}]
} -result {1 1 1}

test size-tables-refuse-overflow {a share that overflows to infinity is refused before the search, and nothing is written} -setup {
    set folder [sizer_sandbox {"load_share {0.38 0.44}" "load_share {0.38 1e999}"}]
    set before [snapshot [file join $folder designs]]
} -body {
    set run [platiq_run $folder {} size tia]
    list [dict get $run status] [dict get $run stderr] [expr {[snapshot [file join $folder designs]] eq $before}]
} -result {1 {platiq: designs/tia/design.tcl: 'search load_share' holds '1e999', not a finite number} 1}

test size-tables-run-1 {a narrow search writes a sizing that meets every target} -setup {
    set folder [sizer_sandbox $narrow]
} -body {
    set run [platiq_run $folder {} size tia]
    set path [file join $folder designs tia sizing.tcl]
    set sizing [platiq::design::read_file designs/tia/sizing.tcl $path tia]
    set chosen [dict get $sizing chosen]
    list [dict get $run status] \
        [string match "# Written by bin/platiq size tia *" [lindex [split [read_text $path] \n] 0]] \
        [dict get $chosen length] [expr {[dict get $chosen gm_id] in {5.5 6}}] [dict get $chosen finger_um] \
        [expr {[dict get $sizing predicted slow_lowr lit zt_dbohm] >= 72.5}] \
        [expr {[dict get $sizing predicted slow lit bw_mhz] >= 134.4}]
} -result {0 1 0.45 1 6 1 1}

test size-tables-run-2 {a bound of one evaluation leaves nothing that meets the binding rows, and says so} -setup {
    set folder [sizer_sandbox [list {*}$narrow "evaluations 160" "evaluations 1"]]
    set before [snapshot [file join $folder designs]]
} -body {
    set run [platiq_run $folder {} size tia]
    list [dict get $run status] \
        [regexp {the search stopped at its bound of 1 evaluations with [0-9]+ candidates left, from [0-9]+ um2 up} \
            [dict get $run stderr]] \
        [expr {[snapshot [file join $folder designs]] eq $before}]
} -result {1 1 1}

finish
