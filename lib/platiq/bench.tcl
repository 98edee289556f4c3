# Testbench writer

# Every deck sets num_threads=1 in its control block, because ngspice built
# with OpenMP otherwise runs two threads whatever OMP_NUM_THREADS says.
namespace eval platiq::bench {}

# Writes the TIA's op, ac and noise decks into benches/ under root.
proc platiq::bench::write {cell design root} {
    if {$cell ne "tia"} {
        error "no testbenches are written for cell '$cell'"
    }
    set decks [dict create \
        tia_op    [op_deck $design] \
        tia_ac    [ac_deck $design] \
        tia_noise [noise_deck $design]]

    # Every deck is built before the first one is written
    dict for {name text} $decks {
        platiq::write_file [file join $root benches $name.sp] $text
    }
    return [dict keys $decks]
}

proc platiq::bench::title {name what} {
    return "$name: $what (written by bin/platiq benches tia from designs/tia/sizing.tcl)"
}

# Photodiode, dummy, output loads and supplies, shared by every deck
proc platiq::bench::circuit {design photocurrent controls} {
    set capacitance [platiq::design::photodiode_cap $design]
    set load "[dict get $design output_load_ff]e-15"
    set text [string map [list @CPD@ $capacitance @CLOAD@ $load @IPH@ $photocurrent] {
.param cpd = @CPD@
.param cload = @CLOAD@

Xdut inp inn outp outn t1 t2 t3 vdd vss tia

* photodiode model and its shielded dummy
Iph inp vss @IPH@
Cpd inp vss {cpd}
Cdummy inn vss {cpd}

* next-stage load
Cloadp outp vss {cload}
Cloadn outn vss {cload}

Vdd vdd 0 {vdd}
Vss vss 0 0
}]
    append text $controls
    return $text
}

proc platiq::bench::tap_sources {} {
    return {Vt1 t1 vss {tap1*vdd}
Vt2 t2 vss {tap2*vdd}
Vt3 t3 vss {tap3*vdd}
}
}

# Thermometer code: setting k closes taps 1 to k
proc platiq::bench::close_taps {indent} {
    set lines {}
    foreach tap {1 2 3} {
        lappend lines "if \$setting = $tap" "  alterparam tap$tap = 1" "end"
    }
    return "$indent[join $lines "\n$indent"]\n"
}

proc platiq::bench::window_list {design} {
    set currents {}
    foreach microamps [dict get $design window_top_ua] {
        lappend currents ${microamps}e-6
    }
    if {[llength $currents] != 4} {
        error "window_top_ua must give one current for each of the four gain settings"
    }
    return $currents
}

proc platiq::bench::op_deck {design} {
    set text [title tia_op "supply current and bias points of the TIA at every gain setting"]
    append text "\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc 0" [tap_sources]]
    append text "
.control
set noaskquit
set num_threads=1
foreach setting 0 1 2 3
[close_taps {  }]  reset
  op
  let idd_ma = -i(vdd) * 1e3
  let vin_v = v(inp)
  let vout_v = v(outp)
  let offset_mv = (v(outp) - v(outn)) * 1e3
  print idd_ma vin_v vout_v offset_mv
end
.endc
.end
"
    return $text
}

# Binding figures at maximum gain, and the worst over the four settings,
# each dark and at the setting's own window-top photocurrent.
proc platiq::bench::ac_deck {design} {
    set text [title tia_ac "transimpedance, bandwidth and peaking of the TIA"]
    append text "\n.param iph = 0\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc {iph} ac 1" [tap_sources]]
    append text "
.control
set noaskquit
set num_threads=1
compose window_top values [window_list $design]
let zt_dark = vector(4)
let bw_dark = vector(4)
let bw_lit = vector(4)
let peaking_dark = vector(4)
let peaking_lit = vector(4)

foreach setting 0 1 2 3
[close_taps {  }]  let top = window_top\[\$setting\]
  foreach current 0 \$&top
    alterparam iph = \$current
    reset
    ac dec 50 1meg 3g
    let zt_db = db(mag(v(outp) - v(outn)))
    let z1 = zt_db\[0\]
    let z3 = z1 - 3
    meas ac f3db when zt_db = z3 fall = 1
    let bw_mhz = f3db / 1e6
    let peaking_db = vecmax(zt_db) - z1
    if \$current = 0
      let zt_dark\[\$setting\] = z1
      let bw_dark\[\$setting\] = bw_mhz
      let peaking_dark\[\$setting\] = peaking_db
    else
      let bw_lit\[\$setting\] = bw_mhz
      let peaking_lit\[\$setting\] = peaking_db
    end
    if \$setting = 0
      let zt_dbohm = z1
      print zt_dbohm bw_mhz peaking_db
    end
    destroy ac1
  end
end

let zt_tap0_dbohm = zt_dark\[0\]
let zt_tap1_dbohm = zt_dark\[1\]
let zt_tap2_dbohm = zt_dark\[2\]
let zt_tap3_dbohm = zt_dark\[3\]
print zt_tap0_dbohm zt_tap1_dbohm zt_tap2_dbohm zt_tap3_dbohm
let gain_range_db = zt_dark\[0\] - zt_dark\[3\]
print gain_range_db
let bw_worst_tap_mhz = vecmin(bw_dark)
let peaking_worst_tap_db = vecmax(peaking_dark)
print bw_worst_tap_mhz peaking_worst_tap_db
let bw_worst_tap_mhz = vecmin(bw_lit)
let peaking_worst_tap_db = vecmax(peaking_lit)
print bw_worst_tap_mhz peaking_worst_tap_db
.endc
.end
"
    return $text
}

# Control lines that leave the input-referred noise from 1 Hz to 120 MHz in
# nA in the vector name. ngspice integrates inoise only up to the last point of
# a dec sweep (112 MHz for a 120 MHz stop) and reads high where the gain rolls
# off, so the band is split: a dec sweep up to 100 kHz, then a dense lin sweep
# that ends at 120 MHz. Each part is integrated from the spectrum, because
# ngspice's own inoise_total came out as nan on the extracted TIA at slow in
# the dark.
proc platiq::bench::noise_lines {name} {
    return [list \
        "noise v(outp, outn) iph dec 20 1 100k" \
        "setplot previous" \
        "let power = vecmax(integ(inoise_spectrum^2))" \
        "set low = \"\$&power\"" \
        "noise v(outp, outn) iph lin 1200 100k 120meg" \
        "setplot previous" \
        "let power = vecmax(integ(inoise_spectrum^2))" \
        "let $name = sqrt(\$low + power) * 1e9"]
}

proc platiq::bench::noise_deck {design} {
    set text [title tia_noise "input-referred noise current of the TIA at maximum gain"]
    append text "\n.param iph = 0\n"
    set controls "Vt1 t1 vss 0\nVt2 t2 vss 0\nVt3 t3 vss 0\n"
    append text [circuit $design "dc {iph} ac 1" $controls]
    append text "
.control
set noaskquit
set num_threads=1
foreach current 0 [lindex [window_list $design] 0]
  alterparam iph = \$current
  reset
  [join [noise_lines in_rms_na] "\n  "]
  print in_rms_na
end
.endc
.end
"
    return $text
}
