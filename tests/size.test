source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set spec [platiq::spec::read [file join $root signoff tia.limits.toml]]
set choices [platiq::size::choices tia $root]
set targets [platiq::size::targets $spec $choices]

# Margins

test size-target-1 {a dB margin raises a min row} -body {
    dict get $targets zt_max_gain bound
} -result 72.5

test size-target-2 {a percent margin raises a min row} -body {
    format %.2f [dict get $targets bw_3db bound]
} -result 134.40

test size-target-3 {a dB margin lowers a max row} -body {
    dict get $targets peaking bound
} -result 1.0

test size-target-4 {a percent margin lowers a max row} -body {
    format %.2f [dict get $targets supply_current bound]
} -result 4.75

test size-target-5 {rows the sizer cannot predict get no target} -body {
    lmap name {agc_tap_error input_range psrr offset} {dict exists $targets $name}
} -result {0 0 0 0}

test size-target-6 {a predicted row without a margin is refused} -body {
    set broken $choices
    dict unset broken margins noise_rms
    platiq::size::targets $spec $broken
} -returnCodes error -result {designs/tia/design.tcl gives no margin for row noise_rms}

test size-choices-1 {a margin without its unit is refused} -body {
    set broken $choices
    dict set broken margins bw_3db 12
    platiq::size::CheckChoices $broken tia designs/tia/design.tcl
} -returnCodes error -result {designs/tia/design.tcl: margin of bw_3db is '12', not a number and dB or %}

test size-choices-2 {an empty search range is refused} -body {
    set broken $choices
    dict set broken search gm_id {}
    platiq::size::CheckChoices $broken tia designs/tia/design.tcl
} -returnCodes error -result {designs/tia/design.tcl: 'search gm_id' lists nothing}

test size-choices-3 {a length between the tables' lengths is refused} -body {
    set broken $choices
    dict set broken search lengths {0.45 0.5}
    platiq::size::search $broken [platiq::size::corners $spec] $targets
} -returnCodes error -result {search length 0.5 um is not a length of the gm/ID tables (0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5 um)}

# Resistors of either kind

test size-resistor-kind {resistance and length follow the part's kind} -body {
    set corner {res bcs temp 85}
    lmap part {{ohm 6750 w 1.0} {ohm 6750 w 1.0 kind rhigh}} {
        list [format %.1f [platiq::size::resistance $part $corner]] [platiq::size::Length $part]
    }
} -result {{6145.4 26.0} {4459.9 4.46}}

test size-resistor-ratio {the sizer's starting ratio is that of the default rppd} -body {
    expr {[platiq::size::Ratio 5000 1.0 {res bcs temp 85}]
        == [platiq::kit::resistor_ohm rppd 5000 1.0 bcs 85] / 5000.0}
} -result 1

# Judging a result

proc result {zt bandwidth} {
    set worst [dict create zt_dbohm [list $zt {slow_lowr lit}] bw_mhz [list $bandwidth {slow lit}] \
        peaking_db {0 tt} noise_na {30 slow} idd_ma {4 fast} area_um2 {3000 layout} \
        bw_worst_tap_mhz [list $bandwidth slow] peaking_worst_tap_db {0 tt} gain_range_db {19 fast}]
    return [dict create worst $worst]
}

test size-failures-1 {a result just inside every bound fails nothing} -body {
    platiq::size::failures [result 72.5 134.5] $targets
} -result {}

test size-failures-2 {Zt just under its bound fails at its corner} -body {
    lindex [platiq::size::failures [result 72.49 134.5] $targets] 0
} -result {zt_max_gain 72.49 72.5 {slow_lowr lit}}

test size-failures-3 {bandwidth just under its bound fails both bandwidth rows} -body {
    lmap failure [platiq::size::failures [result 72.5 134.3] $targets] {lindex $failure 0}
} -result {bw_3db bw_every_tap}

test size-failures-4 {a result that could not be predicted fails} -body {
    platiq::size::failures {error {VSB 1.2 V is outside the table}} $targets
} -result {{model {VSB 1.2 V is outside the table} {} {}}}

# Worst over corners

proc corner_figures {zt noise} {
    set state [dict create zt_dbohm $zt bw_mhz 150 peaking_db 0 noise_na $noise]
    return [dict create dark $state lit $state idd_ma 4 gain_range_db 19 \
        bw_worst_tap_mhz 150 peaking_worst_tap_db 0]
}

test size-summary-1 {the lower Zt and the higher noise, first corner worst} -body {
    set result [dict create area_um2 3000 corners [dict create \
        slow_lowr [corner_figures 72.8 38] fast [corner_figures 73.4 27]]]
    set worst [dict get [platiq::size::Summary $result] worst]
    list [dict get $worst zt_dbohm] [dict get $worst noise_na]
} -result {{72.8 {slow_lowr dark}} {38 {slow_lowr dark}}}

test size-summary-2 {the lower Zt and the higher noise, second corner worst} -body {
    set result [dict create area_um2 3000 corners [dict create \
        fast [corner_figures 73.4 27] slow_lowr [corner_figures 72.8 38]]]
    set worst [dict get [platiq::size::Summary $result] worst]
    list [dict get $worst zt_dbohm] [dict get $worst noise_na]
} -result {{72.8 {slow_lowr dark}} {38 {slow_lowr dark}}}

# Step-down edges over the corners

test size-edges-1 {least and greatest edge of each setting, in both orders} -body {
    lmap order {{slow fast} {fast slow}} {
        set corners {}
        foreach name $order {
            dict set corners $name edges_ua [expr {$name eq "slow" ? {76.5 148.8 307.2} : {90.8 196.8 424.1}}]
        }
        platiq::size::edge_extremes [dict create corners $corners]
    }
} -result {{0 {76.5 slow 90.8 fast} 1 {148.8 slow 196.8 fast} 2 {307.2 slow 424.1 fast}} {0 {76.5 slow 90.8 fast} 1 {148.8 slow 196.8 fast} 2 {307.2 slow 424.1 fast}}}

test size-edges-2 {a corner that is least at one setting and greatest at another} -body {
    platiq::size::edge_extremes [dict create corners [dict create \
        tt {edges_ua {82.9 172.5 367.1}} fast_highr {edges_ua {73.7 180.0 350.7}}]]
} -result {0 {73.7 fast_highr 82.9 tt} 1 {172.5 tt 180.0 fast_highr} 2 {350.7 fast_highr 367.1 tt}}

test size-edges-3 {equal edges go to the earlier corner} -body {
    platiq::size::edge_extremes [dict create corners [dict create \
        slow {edges_ua {80 150 300}} fast {edges_ua {80 150 300}}]]
} -result {0 {80 slow 80 slow} 1 {150 slow 150 slow} 2 {300 slow 300 slow}}

# Least area

test size-least-1 {the smaller of two candidates, smaller first} -body {
    dict get [platiq::size::least {{name a area_um2 3000} {name b area_um2 3500}}] name
} -result a

test size-least-2 {the smaller of two candidates, smaller last} -body {
    dict get [platiq::size::least {{name b area_um2 3500} {name a area_um2 3000}}] name
} -result a

test size-least-3 {equal areas go to the earlier candidate} -body {
    dict get [platiq::size::least {{name b area_um2 3000} {name a area_um2 3000}}] name
} -result b

# Exact second-order response

test size-response-1 {a slow pole gives the first-order bandwidth of equation 6.4} -body {
    lassign [platiq::size::response 7 1e-15 5000 1.3e-12] bandwidth peaking
    list [format %.4g [expr {$bandwidth / (8 / (2 * acos(-1) * 5000 * 1.3e-12))}]] $peaking
} -result {1 0.0}

test size-response-2 {damping of 1/sqrt(2) is the edge of peaking} -body {
    # with A0 = 1, a1^2 = 2 a2 when tau = Rfb C_T
    set tau [expr {5000 * 1.3e-12}]
    list [format %.4f [platiq::size::damping 1 $tau 5000 1.3e-12]] \
        [format %.4f [lindex [platiq::size::response 1 $tau 5000 1.3e-12] 1]]
} -result {0.7071 0.0000}

# Area

test size-area-1 {the hand design's estimate matches its drawn cell of 3488.6 um2} -body {
    set hand [platiq::design::evaluate hand_design.tcl [file join $cases hand_design.tcl]]
    format %.1f [platiq::size::area $hand]
} -result 3488.6

# Sizes the generator cannot draw, each just past its limit and just inside it

proc hand_area {args} {
    set sizing [platiq::design::evaluate hand_design.tcl [file join $::cases hand_design.tcl]]
    foreach {keys value} $args {
        dict set sizing {*}$keys $value
    }
    format %.1f [platiq::size::area $sizing]
}

test size-area-finger {an input finger under 3 um is refused} -body {
    hand_area input {w 5.98 l 0.45 ng 2 m 6}
} -returnCodes error -result {input: a finger of 2.99 um leaves no room for two drain lanes, which need 3 um}

test size-area-finger-limit {an input finger of 3 um is drawn, a box of 3385.7 um2} -body {
    hand_area input {w 6 l 0.45 ng 2 m 6}
} -result 3385.7

test size-area-contacts {a switch finger under 0.3 um is refused} -body {
    hand_area {taps 2 nswitch} {w 0.29 l 0.45 ng 1 m 1}
} -returnCodes error -result {taps 2 nswitch: a finger of 0.29 um (w 0.29, ng 1) gets no contacts, it must be at least 0.3 um and on the 10 nm grid}

test size-area-grid {a finger off the 10 nm grid is refused} -body {
    hand_area {inverter pmos} {w 2.005 l 0.40 ng 1 m 1}
} -returnCodes error -result {inverter pmos: a finger of 2.005 um (w 2.005, ng 1) gets no contacts, it must be at least 0.3 um and on the 10 nm grid}

test size-area-narrow {a resistor under 0.5 um wide is refused} -body {
    hand_area {taps 3 load} {ohm 6750 w 0.49}
} -returnCodes error -result {taps 3 load: a rppd body 0.49 um in width cannot be drawn, the kit's rules want at least 0.5 um}

test size-area-short {a resistor body under 0.5 um long is refused} -body {
    # 197 Ohm at w 1 gives 0.49 um of rppd, 198 Ohm gives 0.50 um
    hand_area {taps 3 feedback} {ohm 197 w 1.0}
} -returnCodes error -result {taps 3 feedback: a rppd body 0.49 um in length cannot be drawn, the kit's rules want at least 0.5 um}

test size-area-limits {a resistor of exactly 0.5 um by 0.5 um is drawn} -body {
    list [hand_area {taps 3 feedback} {ohm 198 w 1.0}] [hand_area {taps 3 load} {ohm 6750 w 0.5}]
} -result {3488.6 3450.0}

test size-area-garbled {a garbled resistor names its part} -body {
    hand_area feedback {ohm 58x0 w 1.0}
} -returnCodes error -result {feedback: rppd resistance '58x0' is not a positive number}

test size-area-heads {a resistor below its head resistance names its part} -body {
    hand_area {taps 1 load} {ohm 150 w 1.0 kind rhigh}
} -returnCodes error -result {taps 1 load: rhigh of 150 Ohm at w=1.0 um is not above its head resistance of 160 Ohm}

test size-area-kind {a resistor kind without a PCell names its part} -body {
    hand_area {taps 1 load} {ohm 6750 w 1.0 kind rpoly}
} -returnCodes error -match glob -result {taps 1 load: resistor {ohm 6750 w 1.0 kind rpoly}: kind 'rpoly' is not a resistor of kit ihp-sg13g2*}

finish
