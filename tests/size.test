source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set spec [platiq::spec::read [file join $root signoff tia.limits.toml]]
set choices [platiq::size::choices tia $root]
set targets [platiq::size::targets $spec $choices]
set cheap [dict filter $targets script {name target} {expr {![dict get $target costly]}}]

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
    lmap name {agc_tap_error agc_settle psrr input_range pam4_spacing offset} {dict exists $targets $name}
} -result {0 0 0 1 1 1}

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

foreach {name keys value message} {
    share {search load_share} {0.44 1e999} {'search load_share' holds '1e999', not a finite number}
    whole {search load_share} {0.44 1} {'search load_share' holds '1', not a positive number below 1}
    margin {margins bw_3db} {1e999 %} {margin of bw_3db is '1e999 %', not a number and dB or %}
    width {resistors load w} {0.5 1e309} {'resistors load w' holds '1e309', not a finite number}
    threshold {search window_high_v} {0.3 1e999} {'search window_high_v' holds '1e999', not a finite number}
    diameter {photodiode diameter_um} 1e999 {'photodiode diameter_um' is '1e999', not a finite number}
} {
    test size-choices-$name "design choice $keys = '$value' is refused where it is read" -body {
        set broken $choices
        dict set broken {*}$keys $value
        platiq::size::CheckChoices $broken tia designs/tia/design.tcl
    } -returnCodes error -result "designs/tia/design.tcl: $message"
}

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
    platiq::size::failures [result 72.5 134.5] $cheap
} -result {}

test size-failures-2 {Zt just under its bound fails at its corner} -body {
    lindex [platiq::size::failures [result 72.49 134.5] $cheap] 0
} -result {zt_max_gain 72.49 72.5 {slow_lowr lit}}

test size-failures-3 {bandwidth just under its bound fails both bandwidth rows} -body {
    lmap failure [platiq::size::failures [result 72.5 134.3] $cheap] {lindex $failure 0}
} -result {bw_3db bw_every_tap}

test size-failures-4 {a result that could not be predicted fails} -body {
    platiq::size::failures {error {VSB 1.2 V is outside the table}} $targets
} -result {{model {VSB 1.2 V is outside the table} {} {}}}

# Maximum rows at their bound and just past it

foreach {row key inside past} {
    peaking            peaking_db            1.0    1.01
    noise_rms          noise_na              54     54.01
    supply_current     idd_ma                4.75   4.76
    core_area          area_um2              20000  20000.1
    peaking_every_tap  peaking_worst_tap_db  1.0    1.01
} {
    test size-max-$row "$row at its bound fails nothing, just past it fails $row alone" -body {
        lmap value [list $inside $past] {
            set judged [result 72.5 134.5]
            dict set judged worst $key [list $value tt]
            lmap failure [platiq::size::failures $judged $cheap] {lindex $failure 0}
        }
    } -result [list {} $row]
}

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

# Each change is made to corner_figures 73 30 of its corner, and the worst
# is taken with slow first and with fast first.
foreach {name slow fast worst} {
    bw-lit        {lit bw_mhz 131}               {dark bw_mhz 138}              {131 {slow lit}}
    bw-dark       {lit bw_mhz 138}               {dark bw_mhz 131}              {131 {fast dark}}
    peaking-lit   {lit peaking_db 0.9}           {dark peaking_db 0.4}          {0.9 {slow lit}}
    peaking-dark  {lit peaking_db 0.4}           {dark peaking_db 0.9}          {0.9 {fast dark}}
    zt-lit        {lit zt_dbohm 72.6}            {dark zt_dbohm 72.9}           {72.6 {slow lit}}
    noise-lit     {dark noise_na 36}             {lit noise_na 41}              {41 {fast lit}}
    supply        {idd_ma 4.2}                   {idd_ma 4.6}                   {4.6 fast}
    range         {gain_range_db 18.4}           {gain_range_db 19.1}           {18.4 slow}
    bw-tap        {bw_worst_tap_mhz 141}         {bw_worst_tap_mhz 128}         {128 fast}
    peaking-tap   {peaking_worst_tap_db 1.1}     {peaking_worst_tap_db 0.7}     {1.1 slow}
    reach         {reach_ua 480}                 {reach_ua 530}                 {480 slow}
    pam4          {pam4_pct 3.2}                 {pam4_pct 4.1}                 {4.1 fast}
    offset        {offset_mv 11}                 {offset_mv 9}                  {11 slow}
} {
    test size-summary-$name "worst [lindex $slow end-1] at [lindex $worst 1], in both orders of the corners" -body {
        set changes [dict create slow $slow fast $fast]
        lmap order {{slow fast} {fast slow}} {
            set corners {}
            foreach corner $order {
                set figures [corner_figures 73 30]
                dict set figures {*}[dict get $changes $corner]
                dict set corners $corner $figures
            }
            dict get [platiq::size::Summary [dict create area_um2 3000 corners $corners]] worst [lindex $slow end-1]
        }
    } -result [list $worst $worst]
}

# Least and greatest over the gain settings, on stand-in halves

# Bandwidth in MHz and peaking in dB of settings 0 to 3 dark and lit, and
# the supply current in mA. The arrangement reverses the settings, swaps
# dark and lit, or both.
set levels {
    bw {dark {150 146 142 139} lit {148 144 140 131}}
    peaking {dark {0.2 0.3 0.5 0.9} lit {0.1 0.2 0.4 0.6}}
    idd {3.1 3.4 3.8 4.4}
}

proc standin_half {setting state} {
    lassign $::arrangement reversed swapped
    set index [expr {$reversed ? 3 - $setting : $setting}]
    if {$swapped} {
        set state [dict get {dark lit lit dark} $state]
    }
    dict create zt_ohm [lindex {5000 2500 1000 500} $setting] \
        bandwidth [expr {[lindex [dict get $::levels bw $state] $index] * 1e6}] \
        peaking [lindex [dict get $::levels peaking $state] $index] \
        idd [expr {[lindex [dict get $::levels idd] $index] / 2e3}] \
        noise_power 1e-15 ct 1.2e-12 a0 8 vin 1.0 vout 1.0 photocurrent 0
}

test size-settings-1 {least bandwidth, greatest peaking and supply, and the range from setting 0 to 3} -setup {
    stand_in Operating {sizing corner setting photocurrent vdd switches} {
        list [standin_half $setting [expr {$photocurrent == 0 ? "dark" : "lit"}]] $switches
    }
    stand_in Edge {sizing corner setting dark switches threshold} {
        list [expr {($setting + 1) * 1e-4}] [standin_half $setting lit]
    }
} -body {
    lmap ::arrangement {{0 0} {1 0} {0 1} {1 1}} {
        set figures [platiq::size::Corner {window_high_v 0.4 detector_offset_v 0.02 range_end_ua 500 switches {}} \
            {name slow}]
        lmap key {bw_worst_tap_mhz peaking_worst_tap_db idd_ma gain_range_db} {format %.4g [dict get $figures $key]}
    }
} -cleanup {
    restore Operating Edge
} -result [lrepeat 4 {131 0.9 4.4 20}]

test size-settings-2 {the offset row takes the greatest setting, in both orders} -setup {
    stand_in Use {device condition} {}
    stand_in Offsets {sizing corner switches} {set ::offsets}
    stand_in Reach {sizing corner switches} {return 600.0}
    stand_in Pam4 {sizing corner switches edges} {return 3.0}
} -body {
    lmap ::offsets {{9.7 6.2 4.1 3.0} {3.0 4.1 6.2 9.7}} {
        set result [platiq::size::Costly {switches {}} {area_um2 3000 corners {tt {edges_ua {100 200 300}}}} \
            {tt {name tt condition tt}} {name tt condition tt} \
            [dict filter $targets script {name target} {dict get $target costly}]]
        dict get $result worst offset_mv
    }
} -cleanup {
    restore Use Offsets Reach Pam4
} -result {{9.7 tt} {9.7 tt}}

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

# Staged search in area order, on stand-ins

# A stand-in sizing: its drawn area, the figures a stand-in judge gives it,
# and what the starvation rule compares
proc standin {name area args} {
    return [dict create name $name area $area input {w 10} feedback {} load {} \
        window_high_v [dict get $args vh] \
        plan [dict create weights {1 1 1} parts {} step 6 share [dict get $args share] \
            loadswitch [dict create w [dict get $args switch]] mends 0] \
        figures [dict get $args figures]]
}

set rows [dict create \
    zt {figure ac.zt_dbohm key zt sense min bound 72.5 stretch 0 costly 0 unit dBOhm} \
    reach {figure range.max_input_ua key reach sense min bound 525 stretch 1 costly 1 unit uA} \
    pam4 {figure pam4.level_error_pct key pam4 sense max bound 4.5 stretch 1 costly 1 unit %}]
set binding [dict filter $rows script {name row} {expr {![dict get $row costly]}}]
set costly [dict filter $rows script {name row} {dict get $row costly}]

# The judge gives the binding figures, and starves a sizing whose figures say so
proc standin_judge {sizing area} {
    set figures [dict get $sizing figures]
    if {[dict exists $figures starved]} {
        return [dict create error "setting 2 at slow has no bias point past 400.0 uA"]
    }
    return [dict create worst [dict create zt [list [dict get $figures zt] slow_lowr]]]
}

proc standin_costly {sizing result} {
    set figures [dict get $sizing figures]
    dict set result worst reach [list [dict get $figures reach] slow]
    dict set result worst pam4 [list [dict get $figures pam4] slow]
    return $result
}

proc standin_steps {{successors {}}} {
    return [dict create prepare {apply {{sizings} {set sizings}}} judge standin_judge costly standin_costly \
        current {reach pam4} \
        successors [list apply {{next sizing failed targets} {
            expr {[dict get $sizing name] eq [lindex $next 0] ? [lrange $next 1 end] : {}}}} $successors] \
        area {apply {{sizing} {dict get $sizing area}}}]
}

proc queue_of {args} {
    lsort -real -index 0 [lmap sizing $args {list [dict get $sizing area] sizing $sizing}]
}

proc names {walked} {
    lmap candidate [dict get $walked passers] {dict get $candidate name}
}

set good {zt 73 reach 600 pam4 3}

test size-walk-1 {the least area that meets every row wins, smaller first} -body {
    set walked [platiq::size::walk [queue_of [standin a 1800 vh 0.4 share 0.3 switch 4 figures $good] \
        [standin b 1900 vh 0.4 share 0.3 switch 4 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [dict get $walked evaluations]
} -result {a 1}

test size-walk-2 {the least area that meets every row wins, smaller last} -body {
    set walked [platiq::size::walk [queue_of [standin b 1900 vh 0.4 share 0.3 switch 4 figures $good] \
        [standin a 1800 vh 0.4 share 0.3 switch 4 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [dict get $walked evaluations]
} -result {a 1}

test size-walk-3 {the least area misses a costly row and the next one wins} -body {
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.4 share 0.3 switch 4 figures {zt 73 reach 600 pam4 4.6}] \
        [standin b 1900 vh 0.4 share 0.32 switch 4 figures $good] \
        [standin c 2000 vh 0.4 share 0.38 switch 4 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [names $walked] [dict get $walked evaluations]
} -result {b {a b} 2}

test size-walk-4 {a binding miss never reaches the costly rows} -body {
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.4 share 0.3 switch 4 figures {zt 72.4 reach 600 pam4 3}] \
        [standin b 1900 vh 0.4 share 0.3 switch 4 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [names $walked] [lindex [dict get $walked closest] 1]
} -result {b b {{zt 72.4 72.5 slow_lowr}}}

test size-walk-5 {the count bound stops the search with the rest left in the queue} -body {
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.4 share 0.3 switch 4 figures {zt 73 reach 600 pam4 4.6}] \
        [standin b 1900 vh 0.4 share 0.3 switch 4 figures $good]] 1 $binding $costly [standin_steps]]
    list [dict get $walked winner] [dict get $walked evaluations] [lmap entry [dict get $walked queue] {lindex $entry 0}]
} -result {{} 1 1900}

test size-walk-6 {a group is sized and its members enter at their own areas} -body {
    set members [list [standin c 2100 vh 0.4 share 0.44 switch 4 figures {zt 73 reach 600 pam4 9}] \
        [standin a 1850 vh 0.4 share 0.32 switch 4 figures {zt 73 reach 600 pam4 9}]]
    set queue [lsort -real -index 0 [list [list 1700 group $members] \
        [list 1900 sizing [standin b 1900 vh 0.4 share 0.38 switch 4 figures {zt 73 reach 600 pam4 9}]]]]
    names [platiq::size::walk $queue 10 $binding $costly [standin_steps]]
} -result {a b c}

test size-walk-7 {a successor enters at its own area} -body {
    set better [standin d 1950 vh 0.35 share 0.3 switch 4 figures $good]
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.4 share 0.3 switch 4 figures {zt 73 reach 600 pam4 4.6}] \
        [standin b 2000 vh 0.4 share 0.3 switch 4 figures $good]] 10 $binding $costly [standin_steps [list a $better]]]
    dict get $walked winner name
} -result d

test size-walk-8 {a starved sizing passes over those with less share, a narrower switch or a higher VH} -body {
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.35 share 0.38 switch 8 figures {starved 1}] \
        [standin b 1810 vh 0.35 share 0.32 switch 8 figures $good] \
        [standin c 1820 vh 0.35 share 0.38 switch 4 figures $good] \
        [standin d 1830 vh 0.4 share 0.38 switch 8 figures $good] \
        [standin e 1840 vh 0.35 share 0.44 switch 8 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [dict get $walked skipped] [dict get $walked unpredicted]
} -result {e 3 1}

test size-walk-9 {a sizing with a lower VH than a starved one is evaluated} -body {
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.35 share 0.38 switch 8 figures {starved 1}] \
        [standin b 1810 vh 0.3 share 0.38 switch 8 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [dict get $walked skipped]
} -result {b 0}

test size-walk-10 {a sizing that misses only rows of current passes over those with less} -body {
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.35 share 0.38 switch 8 figures {zt 73 reach 480 pam4 3}] \
        [standin b 1810 vh 0.35 share 0.32 switch 8 figures $good] \
        [standin c 1820 vh 0.35 share 0.38 switch 4 figures $good] \
        [standin d 1830 vh 0.4 share 0.38 switch 8 figures $good] \
        [standin e 1840 vh 0.35 share 0.44 switch 8 figures $good]] 10 $binding $costly [standin_steps]]
    list [dict get $walked winner name] [dict get $walked skipped] [names $walked]
} -result {e 3 {a e}}

test size-walk-11 {a sizing that misses a row besides those of current passes over none} -body {
    set strict [dict merge $costly [dict create offset {figure mc.offset_mv key offset sense max bound 12 stretch 1 costly 1 unit mV}]]
    set steps [standin_steps]
    dict set steps costly {apply {{sizing result} {
        set result [standin_costly $sizing $result]
        dict set result worst offset [list [dict get $sizing figures offset] tt]
        return $result
    }}}
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.35 share 0.38 switch 8 figures {zt 73 reach 480 pam4 3 offset 13}] \
        [standin b 1810 vh 0.35 share 0.32 switch 8 figures {zt 73 reach 600 pam4 3 offset 11}]] \
        10 $binding $strict $steps]
    list [dict get $walked winner name] [dict get $walked skipped]
} -result {b 0}

# The glance sees a stand-in's reach and 4-PAM figures before it is judged
proc standin_glance {rows sizing} {
    set figures [dict get $sizing figures]
    set failed {}
    if {[dict get $figures reach] < [dict get $rows reach bound]} {
        lappend failed [list reach [dict get $figures reach] [dict get $rows reach bound] slow]
    }
    if {[dict get $figures pam4] > [dict get $rows pam4 bound]} {
        lappend failed [list pam4 [dict get $figures pam4] [dict get $rows pam4 bound] slow]
    }
    return $failed
}

test size-walk-12 {a glance that sees every row of current missed sets the sizing aside unjudged} -body {
    set steps [standin_steps]
    dict set steps glance [list standin_glance $costly]
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.35 share 0.38 switch 8 figures {zt 73 reach 480 pam4 9}] \
        [standin b 1810 vh 0.35 share 0.44 switch 8 figures {zt 73 reach 480 pam4 3}] \
        [standin c 1820 vh 0.35 share 0.44 switch 12 figures $good]] 10 $binding $costly $steps]
    list [dict get $walked winner name] [dict get $walked evaluations] [dict get $walked glances] \
        [lmap entry [dict get $walked deferred] {dict get [lindex $entry 2] name}] [names $walked]
} -result {c 2 3 a {b c}}

test size-walk-13 {a glance that sees one row of current missed lets the sizing be judged} -body {
    set steps [standin_steps]
    dict set steps glance [list standin_glance $costly]
    set walked [platiq::size::walk [queue_of \
        [standin a 1800 vh 0.35 share 0.38 switch 8 figures {zt 73 reach 600 pam4 9}]] 10 $binding $costly $steps]
    list [dict get $walked evaluations] [dict get $walked deferred] [names $walked]
} -result {1 {} a}

# A stretch row that no candidate meets

proc passer {name area reach pam4} {
    dict create name $name area_um2 $area \
        result [dict create worst [dict create zt {73 tt} reach [list $reach slow] pam4 [list $pam4 slow]]]
}

test size-fallback-1 {a row met by none is set aside with its best figure, smaller first} -body {
    lassign [platiq::size::Fallback [list [passer a 1800 480 3] [passer b 1900 490 3]] $costly $rows] winner aside
    list [dict get $winner name] $aside
} -result {a {reach {490 slow 1900}}}

test size-fallback-2 {a row met by none is set aside with its best figure, smaller last} -body {
    lassign [platiq::size::Fallback [list [passer b 1900 490 3] [passer a 1800 480 3]] $costly $rows] winner aside
    list [dict get $winner name] $aside
} -result {b {reach {490 slow 1900}}}

test size-fallback-3 {a row that one candidate meets is held} -body {
    lassign [platiq::size::Fallback [list [passer a 1800 480 3] [passer b 1900 530 5]] $costly $rows] winner aside
    list [dict get $winner name] $aside
} -result {b {pam4 {5 slow 1900}}}

test size-fallback-4 {rows met only apart set aside the later one} -body {
    lassign [platiq::size::Fallback [list [passer a 1800 480 3] [passer b 1900 530 5]] \
        [dict create reach [dict get $rows reach] pam4 [dict get $rows pam4]] $rows] winner aside
    list [dict get $winner name] [dict keys $aside]
} -result {b pam4}

test size-fallback-5 {a binding costly row met by none is an error} -body {
    set strict $costly
    dict set strict reach stretch 0
    platiq::size::Fallback [list [passer a 1800 480 3]] $strict $rows
} -returnCodes error -result {no candidate that meets the binding rows meets reach; the best is 480 uA}

# The new rows' margins

proc costly_result {reach pam4 offset} {
    dict create worst [dict create reach_ua [list $reach slow] pam4_pct [list $pam4 slow] offset_mv [list $offset tt]]
}

test size-costly-1 {just inside each costly row's margin fails nothing} -body {
    platiq::size::failures [costly_result 525 4.5 12] \
        [dict filter $targets script {name target} {dict get $target costly}]
} -result {}

test size-costly-2 {just past each costly row's margin fails that row} -body {
    lmap failure [platiq::size::failures [costly_result 524.9 4.51 12.01] \
        [dict filter $targets script {name target} {dict get $target costly}]] {lindex $failure 0}
} -result {input_range pam4_spacing offset}

test size-costly-3 {a costly figure that was not computed counts as missed} -body {
    platiq::size::failures [dict create worst [dict create reach_ua {} pam4_pct {} offset_mv {12.5 tt}]] \
        [dict filter $targets script {name target} {dict get $target costly}]
} -result {{input_range {} 525.0 {}} {pam4_spacing {} 4.5 {}} {offset 12.5 12.0 tt}}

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
} -returnCodes error -result {taps 3 load: a rppd body 0.49 um in width cannot be drawn, the kit's PCell wants at least 0.50 um}

test size-area-short {a resistor body under 0.5 um long is refused} -body {
    # 197 Ohm at w 1 gives 0.49 um of rppd, 198 Ohm gives 0.50 um
    hand_area {taps 3 feedback} {ohm 197 w 1.0}
} -returnCodes error -result {taps 3 feedback: a rppd body 0.49 um in length cannot be drawn, the kit's PCell wants at least 0.50 um}

# rhigh's PCell wants a longer body: 1570 Ohm at w 1 gives 0.95 um of rhigh,
# 1579 Ohm gives 0.96 um
test size-area-short-rhigh {an rhigh body under its PCell's 0.96 um is refused} -body {
    hand_area {taps 3 load} {ohm 1570 w 1.0 kind rhigh}
} -returnCodes error -result {taps 3 load: a rhigh body 0.95 um in length cannot be drawn, the kit's PCell wants at least 0.96 um}

test size-area-rhigh-limit {an rhigh body of exactly 0.96 um is drawn} -body {
    string is double -strict [hand_area {taps 3 load} {ohm 1579 w 1.0 kind rhigh}]
} -result 1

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

# Settling and the least width

test size-settle-corners {settling is refused without corners at both resistor extremes} -body {
    set corners [platiq::size::corners $spec]
    lmap kind {wcs bcs} {
        set kept [dict filter $corners script {name corner} {expr {[dict get $corner res] ne $kind}}]
        list [catch {platiq::size::Settle {} $choices $kept $targets {kind rppd w 0.5}} message] $message
    }
} -result [lrepeat 2 {1 {the specification needs corners with low (bcs) and high (wcs) resistors}}]

test size-settle-steps {a settle bound of zero is never met, so the 40th step refuses} -body {
    set per_um {gm 8e-5 gds 2e-6 load 6.5e-6 cdd 4.7e-16 cgg 1.8e-15 cgd 3.1e-16}
    set start [dict create per_um [dict create slow $per_um slow_lowr $per_um fast $per_um fast_highr $per_um]]
    lmap percent {0.1 0} {
        set strict $choices
        dict set strict search settle_percent $percent
        if {[catch {platiq::size::Settle $start $strict [platiq::size::corners $spec] $targets {kind rppd w 0.5}} sized]} {
            set sized
        } else {
            expr {[dict get $sized steps] < 40}
        }
    }
} -result {1 {C_T did not settle in 40 steps}}

# Two stand-in devices at Rfb = 1 kOhm and C_T = 1 pF with no output pole.
# Rising has A0 = 0.1 w, so (A0 + 1) / (2 pi Rfb C_T) = (0.1 w + 1) 159.155 MHz
# is greatest at the ladder's last width, 0.5 um x 1.05^188 = 4814.6 um.
# Falling has A0 = 0 and C_T = 1 pF + 2 fF/um w, greatest at the first
# width of 0.5 um, where C_T = 1.001 pF gives 159.0 MHz.
foreach {name per_um bandwidth message} {
    rising {gm 1e-4 gds 0 load 0 cdd 0 cgg 0 cgd 0} 80000e6
    {bw_3db at slow: the most that any width reaches is 76785.5 MHz at 4815 um, needs at least 80000.0 MHz with margin, short by 3.21e+03 MHz (A0 481.46, C_T 1.000 pF, equation 6.4 gives 76785.5 MHz)}
    falling {gm 0 gds 0 load 0 cdd 0 cgg 2e-15 cgd 0} 200e6
    {bw_3db at slow: the most that any width reaches is 159.0 MHz at 0.5 um, needs at least 200.0 MHz with margin, short by 41 MHz (A0 0.00, C_T 1.001 pF, equation 6.4 gives 159.0 MHz)}
} {
    test size-least-width-$name "a bandwidth that no width reaches is refused with the greatest reached, $name with width" -body {
        platiq::size::LeastWidth $per_um 1000 [dict create bandwidth $bandwidth peaking 1.0 cpd 1e-12 cload 0] slow
    } -returnCodes error -result $message
}

test size-least-width-inside {just under the greatest bandwidth a width is found near the end of the ladder} -body {
    # (0.1 w + 1) 159.155 MHz reaches 76000 MHz at w = 4765.2 um
    set width [platiq::size::LeastWidth {gm 1e-4 gds 0 load 0 cdd 0 cgg 0 cgd 0} 1000 \
        {bandwidth 76000e6 peaking 1.0 cpd 1e-12 cload 0} slow]
    expr {$width >= 4765.2 && $width < 4766.2}
} -result 1

# Switch fingers

test size-fingers-limit {a switch is cut into fingers of at most finger_um on the 50 nm grid} -body {
    lmap width {4.0 4.05 7.9} {platiq::size::Fingers $width 0.40 4}
} -result {{w 4 l 0.40 ng 1 m 1} {w 4.1 l 0.40 ng 2 m 1} {w 7.9 l 0.40 ng 2 m 1}}

test size-fingers-whole {a width written as a whole number is cut like any other} -body {
    lmap width {2 6} {
        catch {platiq::size::Fingers $width 0.40 4} switch
        set switch
    }
} -result {{w 2 l 0.40 ng 1 m 1} {w 6 l 0.40 ng 2 m 1}}

finish
