# TIA design with an input width that overflows to infinity

set design {
    cell tia

    input {w 1e999 l 0.45 ng 2 m 6}
    feedback {ohm 5850 w 1.0}
    load {ohm 2150 w 1.0}

    taps {
        1 {
            feedback {ohm 4850 w 1.0}
            nswitch {w 2 l 0.45 ng 1 m 1}
            pswitch {w 4 l 0.40 ng 1 m 1}
            load {ohm 6750 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        2 {
            feedback {ohm 2540 w 1.0}
            nswitch {w 4 l 0.45 ng 1 m 1}
            pswitch {w 8 l 0.40 ng 2 m 1}
            load {ohm 6750 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        3 {
            feedback {ohm 1280 w 1.0}
            nswitch {w 8 l 0.45 ng 2 m 1}
            pswitch {w 16 l 0.40 ng 4 m 1}
            load {ohm 6750 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
    }

    inverter {
        nmos {w 1 l 0.45 ng 1 m 1}
        pmos {w 2 l 0.40 ng 1 m 1}
    }

    photodiode {diameter_um 300 cap_ff_per_um2 0.0158}
    output_load_ff 150
    window_high_v 0.4
    detector_offset_v 0.02
    range_end_ua 500
}
