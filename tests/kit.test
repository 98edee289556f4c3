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
    list [platiq::kit::device nmos] [platiq::kit::device pmos] [platiq::kit::device resistor]
} -result {sg13_hv_nmos sg13_hv_pmos rppd}

test kit-facts-2 {PCell names} -body {
    lmap kind {library nmos pmos resistor ptap ntap} {platiq::kit::pcell $kind}
} -result {SG13_dev nmosHV pmosHV rppd ptap1 ntap1}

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

test kit-mismatch-2 {rppd mismatch as in resistors_mod_mismatch.lib} -body {
    platiq::kit::rppd_mismatch
} -result {rsh_percent 1.5 w_um 0.01 l_um 0.01}

test kit-mismatch-3 {unknown device} -body {
    platiq::kit::mos_mismatch nfet
} -returnCodes error -match glob -result {kit ihp-sg13g2 has no MOS device 'nfet'*}

# A copy of the model files that use reads, with one mismatch line changed
proc kit_copy {file from to} {
    set models [platiq::kit::model_folder]
    set base [file join $::scratch kit-[incr ::sandboxes]]
    set folder [file join $base ihp-sg13g2 libs.tech ngspice models]
    file mkdir $folder
    foreach name {cornerMOShv.lib cornerRES.lib cornerCAP.lib resistors_mod.lib
            resistors_mod_mismatch.lib sg13g2_moshv_mismatch.lib} {
        file copy [file join $models $name] $folder
    }
    set text [read_text [file join $folder $file]]
    write_text [file join $folder $file] [string map [list $from $to] $text]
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

foreach {name file from to message} {
    delvto sg13g2_moshv_mismatch.lib {sg13g2_hv_nmos_delvto_mm  = 0.007} {sg13g2_hv_nmos_delvto_mm  = seven}
        {*sg13g2_moshv_mismatch.lib: no usable .param sg13g2_hv_nmos_delvto_mm}
    dl sg13g2_moshv_mismatch.lib {.param sg13g2_hv_pmos_dl_mm} {* sg13g2_hv_pmos_dl_mm}
        {*sg13g2_moshv_mismatch.lib: no usable .param sg13g2_hv_pmos_dl_mm}
    rsh resistors_mod_mismatch.lib {+smm_rsh=1.5} {+smm_rsh=x}
        {*resistors_mod_mismatch.lib: model res_rppd has no usable smm_rsh}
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

# rppd sheet and temperature coefficient

test kit-rppd-sheet-1 {sheet per corner as in cornerRES.lib} -body {
    lmap corner {typ bcs wcs} {platiq::kit::sheet_resistance $corner}
} -result {260.0 234.0 286.0}

test kit-rppd-sheet-2 {unknown resistor corner} -body {
    platiq::kit::sheet_resistance hot
} -returnCodes error -match glob -result {unknown resistor corner 'hot'*}

test kit-rppd-tc1 {first-order temperature coefficient} -body {
    expr {[platiq::kit::tc1] == 170e-6}
} -result 1

# rppd length

test kit-rppd-length-1 {design feedback resistor} -body {
    platiq::kit::rppd_length 5850 1.0
} -result 22.5

test kit-rppd-length-2 {the fit's own points} -body {
    list [platiq::kit::rppd_length 5208.4 1] [platiq::kit::rppd_length 2679.2 0.5]
} -result {20.0 5.0}

test kit-rppd-length-3 {rounding to 0.01 um} -body {
    list [platiq::kit::rppd_length 1950 1.0] [platiq::kit::rppd_length 4850 1.0]
} -result {7.32 18.61}

test kit-rppd-length-4 {just above the head resistance} -body {
    platiq::kit::rppd_length 100 1.0
} -result 0.12

test kit-rppd-length-5 {at the head resistance} -body {
    platiq::kit::rppd_length 70 1.0
} -returnCodes error -result {rppd of 70 Ohm at w=1.0 um is not above its head resistance of 70 Ohm}

test kit-rppd-length-6 {below the head resistance of a narrow resistor} -body {
    platiq::kit::rppd_length 139 0.5
} -returnCodes error -match glob -result {rppd of 139 Ohm at w=0.5 um is not above*}

test kit-rppd-length-7 {garbled width} -body {
    platiq::kit::rppd_length 1000 wide
} -returnCodes error -result {rppd width 'wide' is not a positive number}

# The kit's .spiceinit is copied beside the deck because ngspice reads it
# from the working folder, never from an empty HOME.
proc rppd_ngspice {ohm width res temperature} {
    set length [platiq::kit::rppd_length $ohm $width]
    set folder [file join $::scratch ngspice-$res-$temperature]
    file mkdir $folder
    file copy -force [platiq::kit::spiceinit] [file join $folder .spiceinit]
    set library [lsearch -inline [platiq::kit::lib_lines [list process tt res $res cap typ]] *res_$res]
    write_text [file join $folder rppd.cir] [join [list \
        "* rppd of $ohm Ohm at w=$width um" \
        $library \
        ".temp $temperature" \
        "V1 a 0 1" \
        "XR1 a 0 0 rppd w=${width}u l=${length}u" \
        ".control" \
        "op" \
        "let ohm = 1 / abs(i(V1))" \
        "print ohm" \
        ".endc" \
        ".end"] \n]\n
    file mkdir [file join $::scratch home]
    set environment [list OMP_NUM_THREADS=1 HOME=[file join $::scratch home]]
    dict for {name value} [platiq::kit::spice_environment] {
        lappend environment $name=$value
    }
    set output [exec sh -c {cd "$1" && shift && exec env "$@" ngspice -b rppd.cir 2>&1} \
        sh $folder {*}$environment]
    if {![regexp -line {^ohm\s*=\s*(\S+)$} $output -> simulated]} {
        error "ngspice printed no resistance:\n$output"
    }
    return $simulated
}

test kit-rppd-ngspice {rppd at the computed length in ngspice} -body {
    set simulated [rppd_ngspice 3000 0.5 typ 27]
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
        set computed [platiq::kit::rppd_resistance 5850 1.0 $res $temperature]
        set simulated [rppd_ngspice 5850 1.0 $res $temperature]
        list [expr {abs($computed / $simulated - 1) <= 0.002}] [format %.3f [expr {$computed / 5850}]]
    } -result [list 1 $ratio]
}

test kit-rppd-corner-typ {rppd at typ and 27 C is its drawn value within the 0.01 um length step} -body {
    expr {abs([platiq::kit::rppd_resistance 5850 1.0 typ 27] - 5850) < 2}
} -result 1

finish
