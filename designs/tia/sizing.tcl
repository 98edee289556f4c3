# Written by bin/platiq size tia from designs/tia/design.tcl, signoff/tia.limits.toml and the gm/ID tables; do not edit
# Least area that meets the binding rows and every row that a candidate met with margin, found after 200 evaluations in area order
# The search stopped at its bound of 200 evaluations; 5588 candidates from 1839 um2 up were not evaluated
# The row input_range is met by no candidate that meets the binding rows; its best is 240.9 uA at slow (1788 um2), so the least area without it was taken
# The row pam4_spacing is met by no candidate that meets the binding rows; its best is 58.5 % at slow (1788 um2), so the least area without it was taken

set design {
    cell tia

    input {w 12 l 0.45 ng 2 m 3}
    feedback {kind rppd w 0.5 ohm 5880}
    load {kind rppd w 0.5 ohm 4194}

    taps {
        1 {
            feedback {kind rppd w 0.5 ohm 4562}
            nswitch {w 1.85 l 0.45 ng 1 m 1}
            pswitch {w 3.7 l 0.40 ng 1 m 1}
            load {kind rhigh w 0.75 ohm 11037}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        2 {
            feedback {kind rppd w 0.5 ohm 2335}
            nswitch {w 3.65 l 0.45 ng 1 m 1}
            pswitch {w 7.3 l 0.40 ng 2 m 1}
            load {kind rhigh w 0.75 ohm 11037}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        3 {
            feedback {kind rppd w 0.5 ohm 1262}
            nswitch {w 7 l 0.45 ng 2 m 1}
            pswitch {w 12 l 0.40 ng 3 m 1}
            load {kind rhigh w 0.75 ohm 11037}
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

    chosen {length 0.45 gm_id 6 finger_um 6 units 3 unit_um 12 load_share 0.38 load_switch_um 4 step_weights {1 1 1}}

    predicted {
        area_um2 1788
        tt {
            dark {zt_dbohm 74.18 bw_mhz 216.9 peaking_db 0 noise_na 32.32 ct_pf 1.259 a0 6.732 vin_v 0.9333 vout_v 0.9333 iph_ua 0}
            lit {zt_dbohm 74.01 bw_mhz 191.3 peaking_db 0 noise_na 32.8 ct_pf 1.243 a0 5.83 vin_v 0.863 vout_v 1.353 iph_ua 83.41}
            edges_ua {83.41 177.1 397}
            zt_setting_dbohm {74.18 67.63 61.08 54.53}
            idd_setting_ma {1.129 1.485 1.831 2.167}
            gain_range_db 19.65
            bw_worst_tap_mhz 191.3
            peaking_worst_tap_db 0
            reach_ua 323.5
            pam4_pct 17.01
            offset_setting_mv {9.984 10.4 10.63 10.79}
        }
        slow {
            dark {zt_dbohm 74.89 bw_mhz 170.6 peaking_db 0 noise_na 35.96 ct_pf 1.242 a0 5.774 vin_v 0.9686 vout_v 0.9686 iph_ua 0}
            lit {zt_dbohm 74.6 bw_mhz 142 peaking_db 0 noise_na 36.94 ct_pf 1.225 a0 4.705 vin_v 0.8832 vout_v 1.389 iph_ua 77.57}
            edges_ua {77.57 155.5 348.2}
            zt_setting_dbohm {74.89 68.74 62.38 55.91}
            idd_setting_ma {0.9954 1.301 1.596 1.884}
            gain_range_db 18.99
            bw_worst_tap_mhz 142
            peaking_worst_tap_db 0
            reach_ua 240.9
            pam4_pct 311.8
        }
        slow_lowr {
            dark {zt_dbohm 73.07 bw_mhz 191.3 peaking_db 0 noise_na 38.08 ct_pf 1.238 a0 5.295 vin_v 1 vout_v 1 iph_ua 0}
            lit {zt_dbohm 72.75 bw_mhz 158.5 peaking_db 0 noise_na 38.98 ct_pf 1.222 a0 4.289 vin_v 0.9059 vout_v 1.42 iph_ua 96.04}
            edges_ua {96.04 186 401.9}
            zt_setting_dbohm {73.07 67.2 61.05 54.75}
            idd_setting_ma {1.191 1.64 2.069 2.482}
            gain_range_db 18.32
            bw_worst_tap_mhz 158.5
            peaking_worst_tap_db 0
            reach_ua 327
            pam4_pct 26.93
        }
        fast {
            dark {zt_dbohm 73.39 bw_mhz 278.6 peaking_db 0 noise_na 28.42 ct_pf 1.279 a0 7.897 vin_v 0.8857 vout_v 0.8857 iph_ua 0}
            lit {zt_dbohm 73.29 bw_mhz 256.1 peaking_db 0 noise_na 28.66 ct_pf 1.263 a0 7.134 vin_v 0.8277 vout_v 1.306 iph_ua 90.79}
            edges_ua {90.79 199.3 443.9}
            zt_setting_dbohm {73.39 66.6 59.98 53.48}
            idd_setting_ma {1.293 1.721 2.139 2.547}
            gain_range_db 19.91
            bw_worst_tap_mhz 256.1
            peaking_worst_tap_db 0
            reach_ua 457.5
            pam4_pct 4.84
        }
        fast_highr {
            dark {zt_dbohm 75.17 bw_mhz 246.9 peaking_db 0 noise_na 26.48 ct_pf 1.287 a0 8.573 vin_v 0.8588 vout_v 0.8588 iph_ua 0}
            lit {zt_dbohm 75.07 bw_mhz 227.1 peaking_db 0 noise_na 26.75 ct_pf 1.269 a0 7.742 vin_v 0.8056 vout_v 1.279 iph_ua 73.93}
            edges_ua {73.93 164.5 369.9}
            zt_setting_dbohm {75.17 68.27 61.58 55.03}
            idd_setting_ma {1.076 1.351 1.62 1.884}
            gain_range_db 20.14
            bw_worst_tap_mhz 227.1
            peaking_worst_tap_db 0
            reach_ua 346.3
            pam4_pct 13.51
        }
    }
}
