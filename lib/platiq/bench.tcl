# Testbench writer

# Every deck sets num_threads=1 in its control block, because ngspice built
# with OpenMP otherwise runs two threads whatever OMP_NUM_THREADS says.
namespace eval platiq::bench {
    variable names {op ac noise range psrr pam4 mc}
}

# Writes the TIA's decks into benches/ under root.
proc platiq::bench::write {cell design root} {
    variable names
    if {$cell ne "tia"} {
        error "no testbenches are written for cell '$cell'"
    }
    set decks {}
    foreach name $names {
        dict set decks tia_$name [${name}_deck $design]
    }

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
proc platiq::bench::circuit {design photocurrent controls {supply "{vdd}"}} {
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

Vdd vdd 0 @SUPPLY@
Vss vss 0 0
}]
    set text [string map [list @SUPPLY@ $supply] $text]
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

# Every tap open again
proc platiq::bench::open_taps {{indent {}}} {
    return "${indent}alterparam tap1 = 0\n${indent}alterparam tap2 = 0\n${indent}alterparam tap3 = 0\n"
}

# One figure for each of the four settings, named and computed from a form in
# which @ stands for the setting, then printed on one line
proc platiq::bench::per_setting {name form indent} {
    set lines {}
    set names {}
    foreach setting {0 1 2 3} {
        set figure [string map [list @ $setting] $name]
        lappend lines "${indent}let $figure = [string map [list @ $setting] $form]"
        lappend names $figure
    }
    lappend lines "${indent}print [join $names]"
    return [join $lines \n]\n
}

# The loop leaves a setting where the averaged output reaches VH, and that
# current moves with the corner, so each deck finds it in its own run. The
# detector may trip anywhere within its offset of VH, so the step-down edge
# of a setting is the first rising crossing of VH plus the offset, the most
# light that the setting can hold; the crossing of VH less the offset is the
# earliest step. The lowest setting holds everything above the edge of
# setting 2, up to the end of the supported range. A setting that never
# reaches the threshold by 1 mA ends the run with an error and no figure.
# Leaves the vectors edges and early_edges in A, four entries each, with
# every tap open again and the circuit reset.
proc platiq::bench::edge_lines {design {settings {0 1 2}}} {
    foreach key {window_high_v detector_offset_v range_end_ua} {
        if {![dict exists $design $key]} {
            error "the design has no $key, so the window edges are not known"
        }
    }
    set vh [dict get $design window_high_v]
    set offset [dict get $design detector_offset_v]
    set end [dict get $design range_end_ua]e-6
    set text "
* step-down edges of the gain settings
let vh = $vh
let detector_offset = $offset
let upper = vh + detector_offset
let lower = vh - detector_offset
let edges = vector(4) * 0 + $end
let early_edges = vector(4) * 0 + $end
foreach setting [join $settings]
[close_taps {  }]  reset
  dc Iph 0 1m 1u
  let vd = v(outp) - v(outn)
  if vd\[0\] >= lower
    echo \"Error: setting \$setting reads above VH less the detector offset with no light\"
    quit 1
  end
  if vecmax(vd) < upper
    echo \"Error: setting \$setting never reaches VH plus the detector offset up to 1 mA\"
    quit 1
  end
  meas dc crossing when vd = upper rise = 1
  let edges\[\$setting\] = crossing
  meas dc crossing when vd = lower rise = 1
  let early_edges\[\$setting\] = crossing
  destroy \$curplot
end
[open_taps]reset
"
    return $text
}

# Photocurrent at which a setting is judged lit: its step-down edge, within
# the supported range
proc platiq::bench::lit_current {indent} {
    return "${indent}let top = edges\[\$setting\]\n${indent}if top > edges\[3\]\n${indent}  let top = edges\[3\]\n${indent}end\n"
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
# each dark and at the setting's own step-down edge.
proc platiq::bench::ac_deck {design} {
    set text [title tia_ac "transimpedance, bandwidth and peaking of the TIA"]
    append text "\n.param iph = 0\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc {iph} ac 1" [tap_sources]]
    append text "
.control
set noaskquit
set num_threads=1
[edge_lines $design]
let zt_dark = vector(4)
let bw_dark = vector(4)
let bw_lit = vector(4)
let peaking_dark = vector(4)
let peaking_lit = vector(4)

foreach setting 0 1 2 3
[close_taps {  }][lit_current {  }]  foreach current 0 \$&top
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

[per_setting zt_tap@_dbohm {zt_dark[@]} {}]let gain_range_db = zt_dark\[0\] - zt_dark\[3\]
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

# Opening lines of a deck that runs a netlist of the TIA at one corner, at
# maximum gain until its taps are closed, up to its .control block
proc platiq::bench::corner_head {title corner netlist design photocurrent} {
    return [list $title \
        {*}[platiq::kit::lib_lines [dict create process [dict get $corner process] \
            res [dict get $corner res] cap [dict get $corner cap]]] \
        ".temp [dict get $corner temp]" \
        ".param vdd = [dict get $corner vdd]" \
        ".include [file normalize $netlist]" \
        ".param tap1 = 0 tap2 = 0 tap3 = 0" \
        [circuit $design $photocurrent [tap_sources]]]
}

# Transimpedance at 1 MHz, -3 dB bandwidth and peaking at the current
# state, as zt_dbohm, bw_mhz and peaking_db
proc platiq::bench::zt_lines {} {
    return [list \
        "ac dec 50 1meg 3g" \
        "let zt_db = db(mag(v(outp) - v(outn)))" \
        "let zt_dbohm = zt_db\[0\]" \
        "let z3 = zt_dbohm - 3" \
        "meas ac f3db when zt_db = z3 fall = 1" \
        "let bw_mhz = f3db / 1e6" \
        "let peaking_db = vecmax(zt_db) - zt_dbohm"]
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
    append text "\n.param iph = 0\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc {iph} ac 1" [tap_sources]]
    append text "
.control
set noaskquit
set num_threads=1
[edge_lines $design 0]
let top = edges\[0\]
foreach current 0 \$&top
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

# Step-down edges of settings 0 to 2 in uA, latest and earliest
proc platiq::bench::edge_prints {} {
    set lines {}
    set names {}
    foreach setting {0 1 2} {
        lappend lines "let edge_tap${setting}_ua = edges\[$setting\] * 1e6" \
            "let early_edge_tap${setting}_ua = early_edges\[$setting\] * 1e6"
        lappend names edge_tap${setting}_ua early_edge_tap${setting}_ua
    }
    lappend lines "print [join $names]"
    return [join $lines \n]
}

proc platiq::bench::range_deck {design} {
    set text [title tia_range "input range and fold-back of the TIA from its DC transfer"]
    append text "\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc 0" [tap_sources]]
    append text "\n.control\nset noaskquit\nset num_threads=1\n[range_control $design].endc\n.end\n"
    return $text
}

# DC transfer at every setting up to stop_ma (1 mA in the bench), against
# the small-signal transimpedance from tf at zero current. A setting holds
# an average photocurrent when the chord transimpedance over the whole on-off
# swing, from zero to twice the average, stays within 1 dB of its
# small-signal value, so each setting's reach is half the current where the
# chord first leaves that band, or half the sweep when it never does. The
# fold-back is the current where the output at maximum gain, having passed
# VH, falls below it again. The data mean of each setting is the mean of its
# outputs at 0 and at the end of the sweep, which full-depth on-off data at
# 500 uA average gives for a 1 mA sweep when the TIA follows it without
# memory.
proc platiq::bench::range_control {design {stop_ma 1}} {
    return "[edge_lines $design]
[edge_prints]
let step = 2e-6
let reach = vector(4)
let slopes = vector(4)
let data_mean = vector(4)
let broken = 0

foreach setting 0 1 2 3
[close_taps {  }]  reset
  tf v(outp, outn) Iph
  let slopes\[\$setting\] = transfer_function
  dc Iph 0 ${stop_ma}m 2u
  let vd = v(outp) - v(outn)
  let n = length(vd)
  let current = vector(n) * step
  let slope = slopes\[\$setting\]

  * first point where the chord leaves the 1 dB band, between grid points
  let edge = current\[n - 1\]
  if slope > 0
    let before = 0
    let k = 1
    while k < n
      let error = abs(db((vd\[k\] - vd\[0\]) / (current\[k\] * slope)))
      if error > 1
        let edge = current\[k\] - step * (error - 1) / (error - before)
        break
      end
      let before = error
      let k = k + 1
    end
  else
    let broken = 1
  end
  let reach\[\$setting\] = edge / 2
  let data_mean\[\$setting\] = (vd\[0\] + vd\[n - 1\]) / 2

  if \$setting = 0
    let k = 1
    let above = 0
    let foldback = 0
    while k < n
      if above = 0
        if vd\[k\] >= vh
          let above = 1
        end
      else
        if vd\[k\] < vh
          let foldback = current\[k\] - step * (vh - vd\[k\]) / (vd\[k - 1\] - vd\[k\])
          break
        end
      end
      let k = k + 1
    end
    if foldback > 0
      let foldback_ua = foldback * 1e6
      print foldback_ua
    else
      echo \"no fold-back below VH at maximum gain up to [expr {round($stop_ma * 1000)}] uA\"
    end
  end
end

if broken = 0
[per_setting zt_dc_tap@_dbohm {db(slopes[@])} {  }][per_setting reach_tap@_ua {reach[@] * 1e6} {  }][per_setting data_mean_tap@_v {data_mean[@]} {  }]  let max_input_ua = vecmax(reach) * 1e6
  print max_input_ua
else
  echo \"Error: a setting has no positive transimpedance, so the range is not measured\"
end
"
}

# Supply ripple to the differential output, at every setting, dark and at
# the setting's step-down edge. The halves of the schematic match
# exactly in the dark, so the ratio gets a floor of 1e-12 (240 dB) to keep
# db() finite.
proc platiq::bench::psrr_deck {design} {
    set text [title tia_psrr "differential supply rejection of the TIA from 1 kHz to 10 MHz"]
    append text "\n.param iph = 0\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc {iph}" [tap_sources] "dc {vdd} ac 1"]
    append text "
.control
set noaskquit
set num_threads=1
[edge_lines $design]
foreach setting 0 1 2 3
[close_taps {  }][lit_current {  }]  foreach current 0 \$&top
    alterparam iph = \$current
    reset
    ac dec 20 1k 10meg
    let psrr_db = vecmin(-db(mag(v(outp) - v(outn)) + 1e-12))
    print psrr_db
    destroy ac1
  end
end
.endc
.end
"
    return $text
}

proc platiq::bench::pam4_deck {design} {
    set text [title tia_pam4 "4-PAM level spacing of the TIA at the setting that the AGC loop holds"]
    append text "\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc 0" [tap_sources]]
    append text "\n.control\nset noaskquit\nset num_threads=1\n[pam4_control $design].endc\n.end\n"
    return $text
}

# Four equally spaced levels from zero to twice the average, each step
# against the mean step, for averages up to 300 uA on a 25 uA grid and at
# every step-down edge up to 300 uA. Each is judged at the setting that the
# loop holds there, the highest gain whose edge the average does not pass,
# so an edge itself is judged on its own setting. The sweep stops half a step
# past the top level so that rounding cannot drop it.
proc platiq::bench::pam4_control {design} {
    set grid {}
    for {set average 25} {$average <= 300} {incr average 25} {
        lappend grid ${average}e-6
    }
    set count [expr {[llength $grid] + 3}]
    return "[edge_lines $design]
compose averages values [join $grid] 0 0 0
let averages\[[llength $grid]\] = edges\[0\]
let averages\[[expr {[llength $grid] + 1}]\] = edges\[1\]
let averages\[[expr {[llength $grid] + 2}]\] = edges\[2\]
let point = 0
while point < $count
  let average = averages\[point\]
  if average le 300e-6
    let setting = (average gt edges\[0\]) + (average gt edges\[1\]) + (average gt edges\[2\])
[open_taps {    }]    if setting > 0.5
      alterparam tap1 = 1
    end
    if setting > 1.5
      alterparam tap2 = 1
    end
    if setting > 2.5
      alterparam tap3 = 1
    end
    reset
    let stop = 7 * average / 3
    let step = 2 * average / 3
    dc Iph 0 \$&stop \$&step
    let vd = v(outp) - v(outn)
    let mean_step = (vd\[3\] - vd\[0\]) / 3
    let spread = vecmax(abs(vd\[1,3\] - vd\[0,2\] - mean_step))
    let level_error_pct = 100 * spread / mean_step
    let average_ua = average * 1e6
    echo \"pam4 at \$&average_ua uA average, setting \$&setting\"
    print level_error_pct
    destroy \$curplot
  end
  let point = point + 1
end
"
}

# One mismatch sample per run, in the dark: the offset at maximum gain, and
# at every setting, because the AGC decides at every tap
proc platiq::bench::mc_deck {design} {
    set text [title tia_mc "differential output offset of the TIA at every gain setting"]
    append text "\n.param tap1 = 0 tap2 = 0 tap3 = 0\n"
    append text [circuit $design "dc 0" [tap_sources]]
    append text "
.control
set noaskquit
set num_threads=1
let offsets = vector(4)
foreach setting 0 1 2 3
[close_taps {  }]  reset
  op
  let offsets\[\$setting\] = (v(outp) - v(outn)) * 1e3
  destroy \$curplot
end
let offset_mv = offsets\[0\]
print offset_mv
[per_setting offset_tap@_mv {offsets[@]} {}].endc
.end
"
    return $text
}
