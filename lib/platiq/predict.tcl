# The sizer's predictions against ngspice at the typical corner

namespace eval platiq::predict {
    # Largest differences allowed, in dB, in V or as a fraction of the
    # simulated value. A dict literal holds no comments, so the reasons stand
    # here. On the committed sizing at tt the gate capacitance read 1.3% high,
    # A0 0.5% low in the dark and 0.2% high lit, and vin and vout 5 mV low,
    # within one VGS step of the tables. The sizer's DC solution of a half
    # read the reach 14% low, and at setting 0, where no switch is closed, the
    # 4-PAM error 6% low at its worst and 11% at 75 uA.
    variable bounds {
        zt_dbohm     {1 dB}
        bw_mhz       {0.25 fraction}
        peaking_db   {1 dB}
        device_ff    {0.05 fraction}
        a0           {0.1 fraction}
        vin_v        {0.025 V}
        vout_v       {0.025 V}
        noise_na     {0.25 fraction}
        idd_ma       {0.25 fraction}
        edge_tap0_ua {0.1 fraction}
        edge_tap1_ua {0.1 fraction}
        edge_tap2_ua {0.1 fraction}
        reach_ua     {0.2 fraction}
        pam4_pct     {0.3 fraction}
    }

    # Figures judged in each state
    variable figures {
        dark  {zt_dbohm bw_mhz peaking_db device_ff a0 vin_v vout_v noise_na idd_ma edge_tap0_ua edge_tap1_ua edge_tap2_ua}
        lit   {zt_dbohm bw_mhz peaking_db device_ff a0 vin_v vout_v noise_na}
        range {reach_ua}
        pam4  {pam4_pct}
    }
    variable folder build/predict

    # The bench's 1 mA sweep caps every reach at 500 uA, and setting 3
    # reaches past that at tt, so this deck sweeps twice as far.
    variable range_stop_ma 2
    variable Simulated {}
}

# The predicted values at the typical corner, dark and at the step-down
# edge of maximum gain.
# device_ff is the gate and Miller part of C_T, without the photodiode.
proc platiq::predict::expected {design corner} {
    set path designs/tia/sizing.tcl
    set cpd [platiq::design::photodiode_cap $design]
    set result {}
    foreach state {dark lit} {
        foreach key {zt_dbohm bw_mhz peaking_db noise_na ct_pf a0 vin_v vout_v iph_ua} {
            set keys [list predicted $corner $state $key]
            if {![dict exists $design {*}$keys]} {
                error "$path has no [join $keys], run platiq size tia"
            }
            set value [dict get $design {*}$keys]
            if {![platiq::finite $value]} {
                error "$path: '[join $keys]' is '$value', not a finite number"
            }
            dict set result $state $key $value
        }
        dict set result $state device_ff [expr {([dict get $result $state ct_pf] * 1e-12 - $cpd) * 1e15}]
    }

    # The step-down edges and the supply current are predicted in the dark
    set keys [list predicted $corner edges_ua]
    if {![dict exists $design {*}$keys] || [llength [dict get $design {*}$keys]] != 3} {
        error "$path has no [join $keys] with three edges, run platiq size tia"
    }
    foreach setting {0 1 2} value [dict get $design {*}$keys] {
        if {![platiq::finite $value]} {
            error "$path: '[join $keys]' holds '$value', not a finite number"
        }
        dict set result dark edge_tap${setting}_ua $value
    }

    # Supply current
    set keys [list predicted $corner idd_setting_ma]
    if {![dict exists $design {*}$keys]} {
        error "$path has no [join $keys], run platiq size tia"
    }
    set value [lindex [dict get $design {*}$keys] 0]
    if {![platiq::finite $value]} {
        error "$path: '[join $keys]' starts with '$value', not a finite number"
    }
    dict set result dark idd_ma $value
    return $result
}

# Reach of setting 3 and the worst 4-PAM level error, which only this check
# needs, so check-pex can still read a sizing without them
proc platiq::predict::expected_range {design corner} {
    set path designs/tia/sizing.tcl
    set result {}
    foreach {state key} {range reach_ua pam4 pam4_pct} {
        set keys [list predicted $corner $key]
        if {![dict exists $design {*}$keys]} {
            error "$path has no [join $keys], run platiq size tia"
        }
        set value [dict get $design {*}$keys]
        if {![platiq::finite $value]} {
            error "$path: '[join $keys]' is '$value', not a finite number"
        }
        dict set result $state $key $value
    }
    return $result
}

# Copy of the netlist with a 0 V source (Vgate) between inp and the input
# device's gate. Its ac current gives the gate capacitance with the Miller
# part at the amplifier's own gain. The PSP devices are OSDI models, and
# ngspice gives no terminal currents for those, savecurrents included.
proc platiq::predict::probe {text path} {
    set lines [regexp -all -inline -line -nocase {^XMINP\s.*$} $text]
    if {[llength $lines] != 1} {
        error "$path has [llength $lines] lines of XMINP, not one"
    }
    if {![regexp -nocase {^XMINP\s+\S+\s+(\S+)} [lindex $lines 0] -> gate]} {
        error "$path has XMINP without its gate"
    }
    if {![string equal -nocase $gate inp]} {
        error "$path has the gate of XMINP on $gate, not on inp"
    }
    regsub -line -nocase {^(XMINP\s+\S+\s+)inp(\s.*)$} $text "\\1inp_gate\\2\nVgate inp inp_gate 0" text
    return $text
}

# One deck per state. The dark and lit decks run on the probe copy of the
# netlist. Their op gives the input device's gm and gds, its current and the
# nodes around it, the ac sweep the transimpedance, bandwidth and peaking as
# in the ac testbench, and the gate admittance at its first point. The range
# and pam4 states run the control blocks of those testbenches.
proc platiq::predict::deck {design corner state {probe {}}} {
    variable range_stop_ma
    if {$state in {range pam4}} {
        set lines [platiq::bench::corner_head \
            "tia $state: predicted figures against ngspice (written by bin/platiq check-predict tia)" \
            $corner netlists/tia.spice $design "dc 0"]
        if {$state eq "range"} {
            set control [platiq::bench::range_control $design $range_stop_ma]
        } else {
            set control [platiq::bench::pam4_control $design]
        }
        lappend lines \
            ".control" \
            "set noaskquit" \
            "set num_threads=1" \
            [string trimright $control \n] \
            ".endc" \
            ".end"
        return [join $lines \n]\n
    }
    if {$probe eq ""} {
        error "the $state deck needs the probe copy of the netlist"
    }

    set photocurrent 0
    if {$state eq "lit"} {
        set photocurrent [expr {[dict get [expected $design [dict get $corner name]] lit iph_ua] * 1e-6}]
    }
    set device [platiq::kit::device nmos]
    set lines [platiq::bench::corner_head \
        "tia $state: predicted figures against ngspice (written by bin/platiq check-predict tia)" \
        $corner $probe $design "dc $photocurrent ac 1"]
    lappend lines \
        ".control" \
        "set noaskquit" \
        "set num_threads=1"
    if {$state eq "dark"} {
        lappend lines [platiq::bench::edge_lines $design] [platiq::bench::edge_prints]
    }
    lappend lines "op"
    foreach name {id gm gds} {
        lappend lines "let $name = [join [platiq::kit::probes $device xdut.xminp $name] { + }]"
    }
    lappend lines \
        "let iph = @iph\[dc\]" \
        "let supply = v(vdd)" \
        "let vin_v = v(inp)" \
        "let vout_v = v(outp)" \
        "let idd_ma = -i(vdd) * 1e3" \
        "print id gm gds iph supply vin_v vout_v idd_ma" \
        {*}[platiq::bench::zt_lines] \
        "print zt_dbohm bw_mhz peaking_db" \
        "let gate_susceptance = imag(i(v.xdut.vgate)\[0\] / v(inp)\[0\])" \
        "let frequency_hz = real(frequency\[0\])" \
        "print gate_susceptance frequency_hz" \
        {*}[platiq::bench::noise_lines noise_na] \
        "print noise_na" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

# Feedback resistance in ohm from the op of the lit deck, across it over the
# photocurrent. In the dark no current flows in the feedback resistor, so the
# dark state takes its resistance from the lit run.
proc platiq::predict::feedback {log} {
    set values [platiq::tables::figures $log {iph vin_v vout_v}]
    set current [dict get $values iph]
    if {$current <= 0} {
        error "the lit deck ran with a photocurrent of $current A, so the feedback resistance is not measured"
    }
    set ohm [expr {([dict get $values vout_v] - [dict get $values vin_v]) / $current}]
    if {$ohm <= 0} {
        error "the lit deck gave a feedback resistance of $ohm ohm"
    }
    return $ohm
}

# Simulated figures from the log of one state, with the feedback resistance
# in ohm from the lit run. The load is its own current (the device's and the
# photocurrent) over the drop across it.
#
# Vgate's current flows into the gate, so the gate admittance is positive
# imaginary for a capacitance. With the drain swinging -A times the gate, it
# holds cgs, cgb and cgd (1 + A), which is what the sizer means by
# cgg + cgd A0.
proc platiq::predict::simulated {log state feedback} {
    set names {id gm gds iph supply vin_v vout_v idd_ma zt_dbohm bw_mhz peaking_db
        gate_susceptance frequency_hz noise_na}
    if {$state eq "dark"} {
        lappend names edge_tap0_ua edge_tap1_ua edge_tap2_ua
    }
    set values [platiq::tables::figures $log $names]
    dict with values {}

    set drop [expr {$supply - $vout_v}]
    if {$drop <= 0} {
        error "the $state deck has its output at $vout_v V, not below the supply of $supply V"
    }
    set load [expr {($id + $iph) / $drop}]
    dict set values a0 [expr {$gm / ($gds + $load + 1.0 / $feedback)}]

    if {$frequency_hz <= 0} {
        error "the $state deck gave the gate admittance at $frequency_hz Hz"
    }
    dict set values device_ff [expr {$gate_susceptance / (2 * acos(-1) * $frequency_hz) * 1e15}]
    return $values
}

# Reach of setting 3 in uA from the log of the range deck. A chord that
# never leaves the band gives half the sweep, which is no reach at all.
proc platiq::predict::reach {log} {
    variable range_stop_ma
    set value [dict get [platiq::tables::figures $log reach_tap3_ua] reach_tap3_ua]
    if {$value >= $range_stop_ma * 500 * (1 - 1e-6)} {
        error "the chord of setting 3 stays within 1 dB up to $range_stop_ma mA, so its reach is not measured"
    }
    return $value
}

# Greatest 4-PAM level error in % from the log of the pam4 deck, with the
# average in uA and the setting where it falls. Every average that the deck
# announces must be followed by exactly one value.
proc platiq::predict::pam4_worst {log} {
    set lines [regexp -all -inline -line \
        {^(?:pam4 at (\S+) uA average, setting (\S+)|level_error_pct\s*=\s*(\S+))\s*$} $log]
    set worst {}
    set average {}
    set count 0
    foreach {line at setting value} $lines {
        if {$at ne ""} {
            if {$average ne ""} {
                error "ngspice printed no level_error_pct at $average uA"
            }
            set average $at
            set held $setting
            continue
        }
        if {$average eq ""} {
            error "ngspice printed level_error_pct = $value without its average"
        }
        if {![platiq::finite $value]} {
            error "ngspice printed level_error_pct = $value at $average uA, which is not a number"
        }
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $average $held]
        }
        set average {}
        incr count
    }
    if {$average ne ""} {
        error "ngspice printed no level_error_pct at $average uA"
    }
    if {$count == 0} {
        error "ngspice printed no level_error_pct"
    }
    return $worst
}

# Difference of a predicted value from the simulated one and whether it is
# inside its bound
proc platiq::predict::judge {name predicted simulated} {
    variable bounds
    if {![dict exists $bounds $name]} {
        error "no bound is set for $name"
    }
    foreach value [list $predicted $simulated] {
        if {![platiq::finite $value]} {
            error "$name: '$value' is not a number"
        }
    }
    lassign [dict get $bounds $name] bound unit
    if {$unit in {dB V}} {
        set difference [expr {$predicted - $simulated}]
    } else {
        if {$simulated <= 0} {
            error "$name: the simulated value $simulated is not positive"
        }
        set difference [expr {$predicted / double($simulated) - 1}]
    }
    return [list $difference [expr {abs($difference) <= $bound}]]
}

# Table lines of one state's figures against their predictions, and the
# number outside their bounds. Every figure of the state must be predicted
# and simulated.
proc platiq::predict::compare {state expected values} {
    variable bounds
    variable figures
    if {![dict exists $figures $state]} {
        error "no figures are judged in state '$state'"
    }
    set lines {}
    set misses 0
    foreach key [dict get $figures $state] {
        if {![dict exists $expected $state $key]} {
            error "$state $key has no predicted value"
        }
        if {![dict exists $values $key]} {
            error "$state $key has no simulated value"
        }
        set predicted [dict get $expected $state $key]
        set ngspice [dict get $values $key]
        lassign [judge $key $predicted $ngspice] difference ok
        if {!$ok} {
            incr misses
        }
        lassign [dict get $bounds $key] limit unit
        switch -- $unit {
            dB {
                set shown [format "%+.2f dB" $difference]
                set limit "$limit dB"
            }
            V {
                set shown [format "%+.1f mV" [expr {1e3 * $difference}]]
                set limit "[expr {round(1e3 * $limit)}] mV"
            }
            default {
                set shown [format "%+.1f%%" [expr {100 * $difference}]]
                set limit "[expr {round(100 * $limit)}]%"
            }
        }
        lappend lines [format "%-6s %-12s %10.4g %10.4g %10s %8s  %s" $state $key $predicted $ngspice \
            $shown $limit [expr {$ok ? "ok" : "MISS"}]]
    }
    return [list $lines $misses]
}

# Runs every state and prints one line per value; returns the number of
# values outside their bounds.
proc platiq::predict::run {cell root} {
    variable folder
    variable Simulated
    if {$cell ne "tia"} {
        error "no predictions are known for cell '$cell', only for tia"
    }
    set spec [platiq::spec::read [file join $root signoff $cell.limits.toml]]
    set corner [platiq::size::typical [platiq::size::corners $spec]]
    set name [dict get $corner name]
    set design [platiq::design::load $cell $root]
    set expected [dict merge [expected $design $name] [expected_range $design $name]]
    set netlist [file join $root netlists $cell.spice]
    if {![file isfile $netlist]} {
        error "netlists/$cell.spice not found, run platiq netlist $cell"
    }

    # Probe copy beside the worker folders, which are emptied for every run
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set probe [file join $root $folder ${cell}_probe.spice]
    platiq::write_file $probe [probe $text netlists/$cell.spice]

    set jobs {}
    foreach state {dark lit range pam4} {
        lappend jobs [dict create name "$cell $state" state $state deck [deck $design $corner $state $probe]]
    }
    set Simulated {}
    platiq::spice::run_all $jobs [file join $root $folder] [platiq::spice::workers] platiq::predict::Collected
    set feedback [feedback [dict get $Simulated lit]]

    puts "$cell at $name: the sizer's predictions against ngspice"
    puts [format "%-6s %-12s %10s %10s %10s %8s  %s" state value predicted ngspice difference bound result]
    set misses 0
    set where {}
    foreach state {dark lit range pam4} {
        set log [dict get $Simulated $state]
        switch -- $state {
            range {
                set values [dict create reach_ua [reach $log]]
            }
            pam4 {
                lassign [pam4_worst $log] worst average setting
                set values [dict create pam4_pct $worst]
                set where "worst 4-PAM level error in ngspice at $average uA, setting $setting"
            }
            default {
                set values [simulated $log $state $feedback]
            }
        }
        lassign [compare $state $expected $values] lines count
        puts [join $lines \n]
        incr misses $count
    }
    puts [format "feedback resistance %.0f ohm from the lit op, for A0 dark and lit" $feedback]
    puts $where
    set Simulated {}
    return $misses
}

proc platiq::predict::Collected {job folder log} {
    variable Simulated
    dict set Simulated [dict get $job state] $log
}
