source [file join [file dirname [file normalize [info script]]] support.tcl]

set limits [platiq::spec::read [file join $root signoff tia.limits.toml]]

# A one-corner, one-row limits text with lines swapped in
proc small {{corner {}} {row {}}} {
    if {$corner eq ""} {
        set corner "name = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 27"
    }
    if {$row eq ""} {
        set row "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = 120"
    }
    return "kind = \"analog\"\n\n\[\[corner\]\]\n$corner\n\n\[\[spec\]\]\n$row\n"
}

# The committed limits file

test spec-file-1 {five corners in file order} -body {
    dict keys [dict get $limits corners]
} -result {tt slow slow_lowr fast fast_highr}

test spec-file-2 {resistor and capacitor corners default to typ} -body {
    set tt [dict get $limits corners tt]
    set slow [dict get $limits corners slow]
    list [dict get $tt res] [dict get $tt cap] [dict get $slow res] [dict get $slow cap] [dict get $tt vdd]
} -result {typ typ wcs wcs 3.3}

test spec-file-3 {rows with their bounds} -body {
    set rows [dict get $limits rows]
    list [dict get $rows zt_max_gain min] [dict exists $rows zt_max_gain max] \
        [dict get $rows peaking max] [dict exists $rows peaking min] \
        [dict get $rows psrr stretch] [dict get $rows bw_3db stretch] \
        [dict get $rows supply_current at]
} -result {72 0 1.5 0 true false {{vdd = 3.3}}}

test spec-file-4 {every row gives exactly one bound} -body {
    lsort -unique [lmap {name row} [dict get $limits rows] {
        expr {[dict exists $row min] + [dict exists $row max]}
    }]
} -result 1

test spec-small {a small text parses} -body {
    set spec [platiq::spec::parse [small] LIMITS]
    list [dict get $spec top] [dict keys [dict get $spec corners]] [dict get $spec rows bw_3db min]
} -result {{kind analog} tt 120}

# Refused texts

foreach {name corner row message} {
    both      {} "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = 120\nmax = 400"
              {LIMITS: row bw_3db must give exactly one of min and max}
    neither   {} "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nunit = \"MHz\""
              {LIMITS: row bw_3db must give exactly one of min and max}
    garbled   {} "name = \"bw_3db\"\nfigure: ac.bw_mhz\nmin = 120"
              {LIMITS line 11: cannot read 'figure: ac.bw_mhz'}
    value     {} "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = 120 MHz"
              {LIMITS line 12: cannot read the value '120 MHz'}
    twice     {} "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = 120\nmin = 150"
              {LIMITS line 13: min is given twice in one [[spec]]}
    vdd       "name = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 27" {}
              {LIMITS: corner tt has vdd 'high', not a finite number}
    bound     {} "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = \"fast\""
              {LIMITS: row bw_3db has min 'fast', not a finite number}
    overflow  {} "name = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = 1e309"
              {LIMITS: row bw_3db has min '1e309', not a finite number}
    hot       "name = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 1e999" {}
              {LIMITS: corner tt has temp '1e999', not a finite number}
} {
    test spec-refuse-$name "limits text refused ($name)" -body {
        platiq::spec::parse [small $corner $row] LIMITS
    } -returnCodes error -result $message
}

test spec-refuse-corners {no corner} -body {
    platiq::spec::parse "kind = \"analog\"\n\[\[spec\]\]\nname = \"bw_3db\"\nfigure = \"ac.bw_mhz\"\nmin = 120\n" LIMITS
} -returnCodes error -result {LIMITS holds no [[corner]]}

test spec-refuse-missing {missing limits file} -body {
    platiq::spec::read [file join $scratch none.limits.toml]
} -returnCodes error -result "[file join $scratch none.limits.toml] not found"

test spec-refuse-kit {kit line without its quotes} -body {
    platiq::spec::read [file join $cases garbled.limits.toml]
} -returnCodes error -result "[file join $cases garbled.limits.toml] line 3: cannot read the value 'ihp-sg13g2'"

# Bounds and rows

foreach {name row value result} {
    min-inside  bw_3db  120.01 1
    min-on      bw_3db  120    1
    min-past    bw_3db  119.99 0
    max-inside  peaking 1.49   1
    max-on      peaking 1.5    1
    max-past    peaking 1.51   0
} {
    test spec-meets-$name "$row at $value" -body {
        platiq::spec::meets [dict get $limits rows $row] $value
    } -result $result
}

test spec-row-1 {row of a figure} -body {
    dict get [platiq::spec::row $limits ac.bw_mhz] name
} -result bw_3db

test spec-row-2 {figure without a row} -body {
    platiq::spec::row $limits ac.gain_db
} -returnCodes error -result {the specification has no row for ac.gain_db}

finish
