source [file join [file dirname [file normalize [info script]]] support.tcl]

platiq::kit::use ihp-sg13g2
set base [file join $env(PDK_ROOT) ihp-sg13g2]
set models [file join $base libs.tech ngspice models]

# Kit name from the limits file

test kit-name-1 {kit of the TIA from its limits file} -body {
    platiq::kit::name_of [file join $root signoff tia.limits.toml]
} -result ihp-sg13g2

test kit-name-2 {kit line without quotes} -body {
    platiq::kit::name_of [file join $cases garbled.limits.toml]
} -returnCodes error -match glob -result {*garbled.limits.toml: garbled kit line 'kit = ihp-sg13g2'}

test kit-name-3 {limits file without a kit line} -body {
    platiq::kit::name_of [file join $cases no_kit.limits.toml]
} -returnCodes error -match glob -result {*no_kit.limits.toml has no kit = "..." line}

test kit-name-4 {missing limits file} -body {
    platiq::kit::name_of [file join $cases nothing.limits.toml]
} -returnCodes error -match glob -result {*nothing.limits.toml not found*}

# Names and paths

test kit-facts-1 {device names} -body {
    lmap kind {nmos pmos rppd rhigh} {platiq::kit::device $kind}
} -result {sg13_hv_nmos sg13_hv_pmos rppd rhigh}

test kit-facts-2 {PCell names} -body {
    lmap kind {library nmos pmos rppd rhigh ptap ntap} {platiq::kit::pcell $kind}
} -result {SG13_dev nmosHV pmosHV rppd rhigh ptap1 ntap1}

test kit-facts-3 {KLayout technology and path} -body {
    list [platiq::kit::technology] [platiq::kit::klayout_path]
} -result [list sg13g2 [file join $base libs.tech klayout]]

test kit-facts-4 {ngspice models and spiceinit} -body {
    list [platiq::kit::model_folder] [platiq::kit::spiceinit] [file isfile [platiq::kit::spiceinit]]
} -result [list $models [file join $base libs.tech ngspice .spiceinit] 1]

test kit-facts-5 {ngspice environment names the kit} -body {
    dict get [platiq::kit::spice_environment] PDK
} -result ihp-sg13g2

test kit-facts-6 {unknown device kind} -body {
    platiq::kit::device varactor
} -returnCodes error -result {kit ihp-sg13g2 has no devices varactor}

# Refused kits

test kit-refuse-1 {unknown kit} -body {
    platiq::kit::use nokit
} -returnCodes error -result {unknown kit 'nokit' (known: ihp-sg13g2)}

test kit-refuse-2 {PDK_ROOT unset} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    platiq::kit::use ihp-sg13g2
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-refuse-3 {PDK_ROOT at an empty folder} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $scratch empty]
    file mkdir $env(PDK_ROOT)
} -body {
    platiq::kit::use ihp-sg13g2
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit ihp-sg13g2 not found: */empty/ihp-sg13g2 is not a folder*}

foreach {name environment arguments message} [list \
    nokit {} {--kit nokit netlist tia} {platiq: unknown kit 'nokit'*} \
    unset {-u PDK_ROOT} {netlist tia} {platiq: PDK_ROOT is not set*} \
    empty [list PDK_ROOT=[file join $scratch empty]] {netlist tia} {platiq: kit ihp-sg13g2 not found*} \
    draw {-u PDK_ROOT} {draw tia} {platiq: PDK_ROOT is not set*} \
] {
    test kit-refuse-cli-$name "platiq refuses the kit ($name) and writes nothing" -setup {
        set folder [sandbox]
        set before [snapshot $folder]
    } -body {
        set run [platiq_run $folder $environment {*}$arguments]
        list [dict get $run status] [string match $message [dict get $run stderr]] \
            [expr {[snapshot $folder] eq $before}]
    } -result {1 1 1}
}

# Mismatch parameters

test kit-mismatch-1 {MOS mismatch as in sg13g2_moshv_mismatch.lib} -body {
    list [platiq::kit::mos_mismatch sg13_hv_nmos] [platiq::kit::mos_mismatch sg13_hv_pmos]
} -result {{delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9} {delvto 0.0045 factuo 0.004 dw 3e-9 dl 3e-9}}

test kit-mismatch-2 {resistor mismatch as in resistors_mod_mismatch.lib} -body {
    lmap kind {rppd rhigh} {platiq::kit::resistor_mismatch $kind}
} -result {{rsh_percent 1.5 w_um 0.01 l_um 0.01} {rsh_percent 5 w_um 0.01 l_um 0.01}}

test kit-mismatch-3 {unknown device} -body {
    platiq::kit::mos_mismatch nfet
} -returnCodes error -match glob -result {kit ihp-sg13g2 has no MOS device 'nfet'*}

# A copy of the model files that use reads, with one text changed, in the
# whole file or only between .subckt within and its .ends
proc kit_copy {file from to {within {}}} {
    set models [platiq::kit::model_folder]
    set base [file join $::scratch kit-[incr ::sandboxes]]
    set folder [file join $base ihp-sg13g2 libs.tech ngspice models]
    file mkdir $folder
    foreach name {cornerMOShv.lib cornerRES.lib cornerCAP.lib resistors_mod.lib
            resistors_mod_mismatch.lib sg13g2_moshv_mismatch.lib} {
        file copy [file join $models $name] $folder
    }
    set text [read_text [file join $folder $file]]
    set first 0
    set last end
    if {$within ne ""} {
        set first [string first ".subckt $within " $text]
        set last [string first ".ends $within" $text $first]
    }
    set part [string range $text $first $last]
    if {$first < 0 || $last < 0 || [string first $from $part] < 0} {
        error "$file has no '$from' to change"
    }
    set text [string replace $text $first $last [string map [list $from $to] $part]]
    write_text [file join $folder $file] $text
    return $base
}

test kit-mismatch-copy {the unchanged copy is a usable kit} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [kit_copy sg13g2_moshv_mismatch.lib {.param} {.param}]
} -body {
    platiq::kit::use ihp-sg13g2
    platiq::kit::mos_mismatch sg13_hv_nmos
} -cleanup {
    set env(PDK_ROOT) $saved
    platiq::kit::use ihp-sg13g2
} -result {delvto 0.007 factuo 0.005 dw 3e-9 dl 3e-9}

# Least drawn sizes of the resistors, from the PCells' rules

test kit-resistor-minimum {least length and width of each kind} -body {
    list [platiq::kit::resistor_minimum rppd] [platiq::kit::resistor_minimum rhigh]
} -result {{0.50 0.50} {0.96 0.50}}

test kit-resistor-minimum-missing {a kit without the PCells' rules gives no least size} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [kit_copy sg13g2_moshv_mismatch.lib {.param} {.param}]
} -body {
    platiq::kit::use ihp-sg13g2
    platiq::kit::resistor_minimum rhigh
} -cleanup {
    set env(PDK_ROOT) $saved
    platiq::kit::use ihp-sg13g2
} -returnCodes error -match glob -result {kit file */sg13g2_tech.json not found}

foreach {name file from to message} {
    delvto sg13g2_moshv_mismatch.lib {sg13g2_hv_nmos_delvto_mm  = 0.007} {sg13g2_hv_nmos_delvto_mm  = seven}
        {*sg13g2_moshv_mismatch.lib: no usable .param sg13g2_hv_nmos_delvto_mm}
    dl sg13g2_moshv_mismatch.lib {.param sg13g2_hv_pmos_dl_mm} {* sg13g2_hv_pmos_dl_mm}
        {*sg13g2_moshv_mismatch.lib: no usable .param sg13g2_hv_pmos_dl_mm}
    rsh resistors_mod_mismatch.lib {+smm_rsh=1.5} {+smm_rsh=x}
        {*resistors_mod_mismatch.lib: model res_rppd has no usable smm_rsh}
    rhigh-rsh resistors_mod_mismatch.lib {+smm_rsh=5 } {+smm_rsh=five }
        {*resistors_mod_mismatch.lib: model rmod_rhigh has no usable smm_rsh}
    rhigh-geometry resistors_mod_mismatch.lib {+smm_rsh=5 } "+sw_mmgeo=1\n+smm_rsh=5 "
        {*resistors_mod_mismatch.lib: model rmod_rhigh sets sw_mmgeo, which the kit module does not follow}
} {
    test kit-mismatch-garbled-$name "a kit whose $name mismatch cannot be read" -setup {
        set saved $env(PDK_ROOT)
        set env(PDK_ROOT) [kit_copy $file $from $to]
    } -body {
        platiq::kit::use ihp-sg13g2
    } -cleanup {
        set env(PDK_ROOT) $saved
        platiq::kit::use ihp-sg13g2
    } -returnCodes error -match glob -result $message
}

# Corner mapping

test kit-corner-1 {slow corner with worst-case passives} -body {
    platiq::kit::lib_lines {name slow process ss res wcs cap wcs}
} -result [list \
    ".lib [file join $models cornerMOShv.lib] mos_ss" \
    ".lib [file join $models cornerRES.lib] res_wcs" \
    ".lib [file join $models cornerCAP.lib] cap_wcs"]

test kit-corner-2 {every MOS section} -body {
    lmap process {tt ss ff sf fs} {
        lindex [platiq::kit::lib_lines [list process $process res typ cap typ]] 0 end
    }
} -result {mos_tt mos_ss mos_ff mos_sf mos_fs}

test kit-corner-3 {best-case passives} -body {
    lmap line [lrange [platiq::kit::lib_lines {process ff res bcs cap bcs}] 1 2] {lindex $line end}
} -result {res_bcs cap_bcs}

test kit-corner-4 {unknown MOS section} -body {
    platiq::kit::lib_lines {process tf res typ cap typ}
} -returnCodes error -result {unknown process corner 'tf' (known: tt, ss, ff, sf, fs)}

test kit-corner-5 {unknown resistor section} -body {
    platiq::kit::lib_lines {process tt res hot cap typ}
} -returnCodes error -result {unknown res corner 'hot' (known: typ, bcs, wcs)}

test kit-corner-6 {corner without a capacitor section} -body {
    platiq::kit::lib_lines {process tt res typ}
} -returnCodes error -result {corner {process tt res typ} gives no cap}

# Operating-point probes

test kit-probes-1 {a terminal capacitance is the sum of its PSP outputs} -body {
    platiq::kit::probes sg13_hv_nmos xdut.xminp cgd
} -result {{@n.xdut.xminp.nsg13_hv_nmos[cgd]} {@n.xdut.xminp.nsg13_hv_nmos[cgdol]}}

test kit-probes-2 {an unknown value is refused} -body {
    platiq::kit::probes sg13_hv_pmos xm1 beta
} -returnCodes error -match glob -result {no operating-point value 'beta' (known: id, gm,*}

# Resistor kinds

test kit-kind-1 {a part without a kind is the default rppd} -body {
    list [platiq::kit::default_resistor] [platiq::kit::resistor_kind {ohm 5850 w 1.0}]
} -result {rppd rppd}

test kit-kind-2 {a part of kind rhigh} -body {
    platiq::kit::resistor_kind {ohm 5850 w 1.0 kind rhigh}
} -result rhigh

test kit-kind-3 {a garbled kind in a part names the key} -body {
    platiq::kit::resistor_kind {ohm 5850 w 1.0 kind rpoly}
} -returnCodes error -result {resistor {ohm 5850 w 1.0 kind rpoly}: kind 'rpoly' is not a resistor of kit ihp-sg13g2 (known: rppd, rhigh)}

test kit-kind-4 {a garbled kind given to the kit} -body {
    platiq::kit::resistor_ohm rpoly 5850 1.0 typ 27
} -returnCodes error -result {kit ihp-sg13g2 has no resistor kind 'rpoly' (known: rppd, rhigh)}

test kit-kind-5 {a MOS device is no resistor kind} -body {
    platiq::kit::resistor_length nmos 5850 1.0
} -returnCodes error -match glob -result {kit ihp-sg13g2 has no resistor kind 'nmos'*}

# Sheet, widths, heads and temperature coefficients, read from the subcircuit
# and its model

test kit-sheet-1 {sheet per corner as in cornerRES.lib} -body {
    lmap kind {rppd rhigh} {lmap corner {typ bcs wcs} {platiq::kit::sheet_resistance $kind $corner}}
} -result {{260.0 234.0 286.0} {1360 1020 1700}}

test kit-sheet-2 {unknown resistor corner} -body {
    platiq::kit::sheet_resistance rhigh hot
} -returnCodes error -match glob -result {unknown resistor corner 'hot'*}

test kit-tc-1 {rppd heads have no tc2rc, which r3_cmc takes as 0} -body {
    platiq::kit::temperature_coefficients rppd
} -result {tc1 170e-6 tc2 0.4e-6 tc1rc -950e-6 tc2rc 0.0}

test kit-tc-2 {rhigh body and heads} -body {
    platiq::kit::temperature_coefficients rhigh
} -result {tc1 -2300e-6 tc2 2.1e-6 tc1rc -2300e-6 tc2rc 2.1e-6}

# rppd: weff = w + 0.006 um and xw = 0.006 um, rzspec 35 Ohm um at each end.
# rhigh: weff = w - 0.04 um and xw = -0.04 um, rzspec 80 Ohm um at each end.
test kit-widths {body and instance widths of a 1 um resistor} -body {
    lmap kind {rppd rhigh} {
        list [platiq::kit::resistor_width $kind 1.0] [platiq::kit::resistor_instance_width $kind 1.0]
    }
} -result {{1.012 1.006} {0.92 0.96}}

test kit-heads {both heads over the drawn width} -body {
    lmap kind {rppd rppd rhigh rhigh} width {1.0 0.5 1.0 0.5} {platiq::kit::head_resistance $kind $width}
} -result {70.0 140.0 160.0 320.0}

# Each of these copies of the model file changes one thing that the kit
# module would otherwise compute wrongly, and use must refuse it.
foreach {name from to message} {
    rzspec {+rzspec=80e-6} {+rzspec=eighty}
        {*resistors_mod.lib: subcircuit rhigh: rzspec=eighty is not a positive number}
    weff {+weff=w-0.04e-6} {+weff=0.9*w}
        {*resistors_mod.lib: subcircuit rhigh: weff=0.9*w is not w plus a width offset}
    rz {+rz=rzspec/w-} {+rz=rzspec/weff-}
        {*resistors_mod.lib: subcircuit rhigh: rz=rzspec/weff-(postsim>0)*rqrc/w is not rzspec/w}
    contacts {+c1=1 c2=1} {+c1=1 c2=0}
        {*resistors_mod.lib: subcircuit rhigh passes c2=0, not a positive number}
    xl {+xw=-0.04} "+xw=-0.04\n+xl=0.1"
        {*resistors_mod.lib: model rmod_rhigh sets xl, which the kit module does not follow}
    tc2rc {+tc2rc=2.1e-6} {+tc2rc=2.1u}
        {*resistors_mod.lib: model rmod_rhigh has no usable tc2rc}
    tc1 {+tc1=-2300e-6} {*tc1=-2300e-6}
        {*resistors_mod.lib: model rmod_rhigh has no usable tc1}
} {
    test kit-rhigh-garbled-$name "a kit whose rhigh $name cannot be followed" -setup {
        set saved $env(PDK_ROOT)
        set env(PDK_ROOT) [kit_copy resistors_mod.lib $from $to rhigh]
    } -body {
        platiq::kit::use ihp-sg13g2
    } -cleanup {
        set env(PDK_ROOT) $saved
        platiq::kit::use ihp-sg13g2
    } -returnCodes error -match glob -result $message
}

test kit-rhigh-garbled-sheet {a resistor corner without rsh_rhigh} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [kit_copy cornerRES.lib {.param rsh_rhigh = 1020} {.param rsh_high = 1020}]
} -body {
    platiq::kit::use ihp-sg13g2
} -cleanup {
    set env(PDK_ROOT) $saved
    platiq::kit::use ihp-sg13g2
} -returnCodes error -match glob -result {*cornerRES.lib: no usable .param rsh_rhigh in section res_bcs}

# Lengths

test kit-length-1 {design feedback resistor} -body {
    platiq::kit::resistor_length rppd 5850 1.0
} -result 22.5

test kit-length-2 {the rppd fit's own points} -body {
    list [platiq::kit::resistor_length rppd 5208.4 1] [platiq::kit::resistor_length rppd 2679.2 0.5]
} -result {20.0 5.0}

test kit-length-3 {rounding to 0.01 um} -body {
    list [platiq::kit::resistor_length rppd 1950 1.0] [platiq::kit::resistor_length rppd 4850 1.0]
} -result {7.32 18.61}

test kit-length-4 {just above the head resistance} -body {
    list [platiq::kit::resistor_length rppd 100 1.0] [platiq::kit::resistor_length rhigh 170 1.0]
} -result {0.12 0.01}

test kit-length-5 {at the head resistance} -body {
    platiq::kit::resistor_length rppd 70 1.0
} -returnCodes error -result {rppd of 70 Ohm at w=1.0 um is not above its head resistance of 70 Ohm}

test kit-length-6 {below the head resistance of a narrow resistor} -body {
    platiq::kit::resistor_length rppd 139 0.5
} -returnCodes error -match glob -result {rppd of 139 Ohm at w=0.5 um is not above*}

test kit-length-7 {garbled width} -body {
    platiq::kit::resistor_length rppd 1000 wide
} -returnCodes error -result {rppd width 'wide' is not a positive number}

test kit-length-8 {an rppd value as rhigh is below its heads} -body {
    platiq::kit::resistor_length rhigh 160 1.0
} -returnCodes error -result {rhigh of 160 Ohm at w=1.0 um is not above its head resistance of 160 Ohm}

# 3500 Ohm = 1360 Ohm/sq x L / 0.42 um + 320 Ohm gives L = 0.982 um, just
# above the 0.96 um that the kit's rhigh PCell allows
test kit-length-9 {a short rhigh} -body {
    platiq::kit::resistor_length rhigh 3500 0.5
} -result 0.98

# The kit's .spiceinit is copied beside the deck because ngspice reads it
# from the working folder, never from an empty HOME. 0.1 V keeps r3_cmc's
# velocity saturation out of the comparison; at 1 V it adds 0.05% to a
# 1 um long rhigh.
proc resistor_ngspice {kind ohm width res temperature} {
    set length [platiq::kit::resistor_length $kind $ohm $width]
    set folder [file join $::scratch ngspice-$kind-$ohm-$width-$res-$temperature]
    file mkdir $folder
    file copy -force [platiq::kit::spiceinit] [file join $folder .spiceinit]
    set library [lsearch -inline [platiq::kit::lib_lines [list process tt res $res cap typ]] *res_$res]
    write_text [file join $folder resistor.cir] [join [list \
        "* $kind of $ohm Ohm at w=$width um" \
        $library \
        ".temp $temperature" \
        "V1 a 0 0.1" \
        "XR1 a 0 0 [platiq::kit::device $kind] w=${width}u l=${length}u" \
        ".control" \
        "op" \
        "let ohm = 0.1 / abs(i(V1))" \
        "print ohm" \
        ".endc" \
        ".end"] \n]\n
    file mkdir [file join $::scratch home]
    set environment [list OMP_NUM_THREADS=1 HOME=[file join $::scratch home]]
    dict for {name value} [platiq::kit::spice_environment] {
        lappend environment $name=$value
    }
    set output [exec sh -c {cd "$1" && shift && exec env "$@" ngspice -b resistor.cir 2>&1} \
        sh $folder {*}$environment]
    if {![regexp -line {^ohm\s*=\s*(\S+)$} $output -> simulated]} {
        error "ngspice printed no resistance:\n$output"
    }
    return $simulated
}

test kit-rppd-ngspice {rppd at the computed length in ngspice} -body {
    set simulated [resistor_ngspice rppd 3000 0.5 typ 27]
    set error [expr {abs($simulated / 3000.0 - 1)}]
    if {$error > 0.005} {
        error "ngspice gives $simulated Ohm for 3000 Ohm"
    }
    return ok
} -result ok

# Low resistors at -40 C and high ones at 85 C bind the TIA's corners. By
# hand at bcs, -40 C: the body 5780 Ohm x 234/260 x (1 - 67 tc1 + 67^2 tc2)
# = 5152 Ohm and the heads 70 Ohm x (1 + 67 x 950e-6) = 74 Ohm, 0.894 of 5850.
foreach {res temperature ratio} {bcs -40 0.894 wcs 85 1.110} {
    test kit-rppd-corner-$res {rppd at $res and $temperature C against ngspice and by hand} -body {
        set computed [platiq::kit::resistor_ohm rppd 5850 1.0 $res $temperature]
        set simulated [resistor_ngspice rppd 5850 1.0 $res $temperature]
        list [expr {abs($computed / $simulated - 1) <= 0.002}] [format %.3f [expr {$computed / 5850}]]
    } -result [list 1 $ratio]
}

test kit-rppd-corner-typ {rppd at typ and 27 C is its drawn value within the 0.01 um length step} -body {
    expr {abs([platiq::kit::resistor_ohm rppd 5850 1.0 typ 27] - 5850) < 2}
} -result 1

# The shortest narrow rhigh at slow_lowr (bcs, 85 C), where the heads are an
# eighth of the total. By hand: the body 1020 Ohm/sq x 0.98 / 0.42 x (1 - 58 x
# 2300e-6 + 58^2 x 2.1e-6) = 2079 Ohm and the heads 320 Ohm x 0.874 = 280 Ohm.
# The kit module and ngspice agree to 1e-5 here, so 0.1% leaves room for the
# field across so short a body and still catches a head term off by 2x either
# way (12% and 6%), heads over the body's width instead of the drawn one
# (2.3%) and heads without their own temperature coefficient (1.7%).
test kit-rhigh-ngspice {short rhigh at bcs and 85 C against ngspice, and wrong head terms against it} -body {
    set computed [platiq::kit::resistor_ohm rhigh 3500 0.5 bcs 85]
    set simulated [resistor_ngspice rhigh 3500 0.5 bcs 85]
    set tcs [platiq::kit::temperature_coefficients rhigh]
    set scale [expr {1 + [dict get $tcs tc1rc] * 58 + [dict get $tcs tc2rc] * 58 ** 2}]
    set heads [expr {[platiq::kit::head_resistance rhigh 0.5] * $scale}]
    set wrong [dict create \
        double [expr {$computed + $heads}] \
        half [expr {$computed - $heads / 2}] \
        body_width [expr {$computed + $heads * (0.5 / [platiq::kit::resistor_width rhigh 0.5] - 1)}] \
        no_tc [expr {$computed + $heads / $scale - $heads}]]
    list [expr {abs($computed / $simulated - 1) <= 0.001}] [format %.0f $computed] [format %.0f $heads] \
        [dict map {name value} $wrong {expr {abs($value / $simulated - 1) > 0.001}}]
} -result {1 2359 280 {double 1 half 1 body_width 1 no_tc 1}}

# A long rhigh follows its sheet and tc1/tc2 with little help from the heads.
# rppd of the same value for comparison: 0.910 and 1.089.
foreach {corner res temperature ratio} {slow_lowr bcs 85 0.657 fast_highr wcs -40 1.452} {
    test kit-rhigh-corner-$corner "20 kOhm rhigh at $res and $temperature C against ngspice" -body {
        set computed [platiq::kit::resistor_ohm rhigh 20000 1.0 $res $temperature]
        set typical [platiq::kit::resistor_ohm rhigh 20000 1.0 typ 27]
        set simulated [resistor_ngspice rhigh 20000 1.0 $res $temperature]
        list [expr {abs($computed / $simulated - 1) <= 0.001}] [format %.3f [expr {$computed / $typical}]]
    } -result [list 1 $ratio]
}

test kit-rppd-ratio {20 kOhm rppd at slow_lowr and fast_highr} -body {
    set typical [platiq::kit::resistor_ohm rppd 20000 1.0 typ 27]
    lmap {res temperature} {bcs 85 wcs -40} {
        format %.3f [expr {[platiq::kit::resistor_ohm rppd 20000 1.0 $res $temperature] / $typical}]
    }
} -result {0.910 1.089}

finish
