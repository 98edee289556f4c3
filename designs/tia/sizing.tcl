# Written by bin/platiq size tia from designs/tia/design.tcl, signoff/tia.limits.toml and the gm/ID tables; do not edit
# Least area of 24 candidates that meet every row with margin, out of 156 evaluated

set design {
    cell tia

    input {w 12 l 0.45 ng 2 m 5}
    feedback {ohm 5870 w 1.0}
    load {ohm 2082 w 1.0}

    taps {
        1 {
            feedback {ohm 4456 w 1.0}
            nswitch {w 1.9 l 0.45 ng 1 m 1}
            pswitch {w 3.8 l 0.40 ng 1 m 1}
            load {ohm 6506 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        2 {
            feedback {ohm 2234 w 1.0}
            nswitch {w 3.85 l 0.45 ng 1 m 1}
            pswitch {w 7.7 l 0.40 ng 2 m 1}
            load {ohm 6506 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        3 {
            feedback {ohm 1161 w 1.0}
            nswitch {w 7.5 l 0.45 ng 2 m 1}
            pswitch {w 15 l 0.40 ng 4 m 1}
            load {ohm 6506 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
    }

    inverter {
        nmos {w 1 l 0.45 ng 1 m 1}
        pmos {w 2 l 0.40 ng 1 m 1}
    }

    photodiode {diameter_um 300 cap_ff_per_um2 0.0158}
    output_load_ff 150
    window_top_ua {100 200 400 500}
    window_high_v 0.4

    chosen {length 0.45 gm_id 5.5 finger_um 6 units 5 unit_um 12}

    predicted {
        area_um2 3248
        tt {
            dark {zt_dbohm 74.29 bw_mhz 207.3 peaking_db 0 noise_na 29.98 ct_pf 1.369 a0 7.483 vin_v 0.9632 vout_v 0.9632}
            lit {zt_dbohm 74.16 bw_mhz 189.4 peaking_db 0 noise_na 30.25 ct_pf 1.341 a0 6.658 vin_v 0.8891 vout_v 1.476}
            zt_setting_dbohm {74.29 67.76 61.24 54.73}
            idd_setting_ma {2.245 2.803 3.346 3.875}
            gain_range_db 19.55
            bw_worst_tap_mhz 189.4
            peaking_worst_tap_db 0
        }
        slow {
            dark {zt_dbohm 75.03 bw_mhz 165.1 peaking_db 0 noise_na 32.65 ct_pf 1.339 a0 6.466 vin_v 0.9993 vout_v 0.9993}
            lit {zt_dbohm 74.79 bw_mhz 140.3 peaking_db 0 noise_na 33.28 ct_pf 1.308 a0 5.321 vin_v 0.9024 vout_v 1.554}
            zt_setting_dbohm {75.03 68.92 62.62 56.2}
            idd_setting_ma {1.976 2.468 2.945 3.409}
            gain_range_db 18.84
            bw_worst_tap_mhz 140.3
            peaking_worst_tap_db 0
        }
        slow_lowr {
            dark {zt_dbohm 73.2 bw_mhz 185.7 peaking_db 0 noise_na 35.03 ct_pf 1.33 a0 5.916 vin_v 1.033 vout_v 1.033}
            lit {zt_dbohm 73.01 bw_mhz 164.7 peaking_db 0 noise_na 35.44 ct_pf 1.307 a0 5.117 vin_v 0.9487 vout_v 1.483}
            zt_setting_dbohm {73.2 67.36 61.2 54.88}
            idd_setting_ma {2.362 2.928 3.476 4.008}
            gain_range_db 18.33
            bw_worst_tap_mhz 164.7
            peaking_worst_tap_db 0
        }
        fast {
            dark {zt_dbohm 73.45 bw_mhz 263.1 peaking_db 0 noise_na 26.89 ct_pf 1.405 a0 8.714 vin_v 0.9142 vout_v 0.9142}
            lit {zt_dbohm 73.39 bw_mhz 252.5 peaking_db 0 noise_na 27 ct_pf 1.38 a0 8.156 vin_v 0.8578 vout_v 1.382}
            zt_setting_dbohm {73.45 66.74 60.18 53.7}
            idd_setting_ma {2.574 3.212 3.835 4.445}
            gain_range_db 19.75
            bw_worst_tap_mhz 252.5
            peaking_worst_tap_db 0
        }
        fast_highr {
            dark {zt_dbohm 75.24 bw_mhz 232.6 peaking_db 0 noise_na 24.8 ct_pf 1.419 a0 9.468 vin_v 0.8851 vout_v 0.8851}
            lit {zt_dbohm 75.16 bw_mhz 218.6 peaking_db 0 noise_na 24.98 ct_pf 1.385 a0 8.622 vin_v 0.8208 vout_v 1.46}
            zt_setting_dbohm {75.24 68.41 61.79 55.29}
            idd_setting_ma {2.146 2.695 3.233 3.761}
            gain_range_db 19.95
            bw_worst_tap_mhz 218.6
            peaking_worst_tap_db 0
        }
    }
}
