# Sizing of commit 5ea9a70 plus reach_ua and pam4_pct at tt, taken from the present sizer's DC solution of a half

set design {
    cell tia

    input {w 10 l 0.45 ng 2 m 5}
    feedback {ohm 5860 w 1.0}
    load {ohm 2046 w 1.0}

    taps {
        1 {
            feedback {ohm 4551 w 1.0}
            nswitch {w 1.9 l 0.45 ng 1 m 1}
            pswitch {w 3.8 l 0.40 ng 1 m 1}
            load {ohm 6394 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        2 {
            feedback {ohm 2315 w 1.0}
            nswitch {w 3.85 l 0.45 ng 1 m 1}
            pswitch {w 7.7 l 0.40 ng 2 m 1}
            load {ohm 6394 w 1.0}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        3 {
            feedback {ohm 1221 w 1.0}
            nswitch {w 7.5 l 0.45 ng 2 m 1}
            pswitch {w 15 l 0.40 ng 4 m 1}
            load {ohm 6394 w 1.0}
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

    chosen {length 0.45 gm_id 5 finger_um 5 units 5 unit_um 10}

    predicted {
        area_um2 3187
        tt {
            dark {zt_dbohm 74.18 bw_mhz 197.6 peaking_db 0 noise_na 30.4 ct_pf 1.318 a0 6.87 vin_v 0.9976 vout_v 0.9976 iph_ua 0}
            lit {zt_dbohm 74.08 bw_mhz 184.6 peaking_db 0 noise_na 30.61 ct_pf 1.301 a0 6.298 vin_v 0.932 vout_v 1.418 iph_ua 82.85}
            edges_ua {82.85 172.5 367.1}
            reach_ua 532.2
            pam4_pct 3.224
            zt_setting_dbohm {74.18 67.72 61.25 54.77}
            idd_setting_ma {2.251 2.797 3.328 3.844}
            gain_range_db 19.41
            bw_worst_tap_mhz 184.6
            peaking_worst_tap_db 0
        }
        slow {
            dark {zt_dbohm 74.91 bw_mhz 156.7 peaking_db 0 noise_na 33.2 ct_pf 1.295 a0 5.926 vin_v 1.034 vout_v 1.034 iph_ua 0}
            lit {zt_dbohm 74.74 bw_mhz 140.4 peaking_db 0 noise_na 33.63 ct_pf 1.277 a0 5.203 vin_v 0.9559 vout_v 1.454 iph_ua 76.53}
            edges_ua {76.53 148.8 307.2}
            zt_setting_dbohm {74.91 68.86 62.58 56.16}
            idd_setting_ma {1.978 2.426 2.86 3.283}
            gain_range_db 18.75
            bw_worst_tap_mhz 140.4
            peaking_worst_tap_db 0
        }
        slow_lowr {
            dark {zt_dbohm 73.07 bw_mhz 174.9 peaking_db 0 noise_na 35.61 ct_pf 1.288 a0 5.385 vin_v 1.071 vout_v 1.071 iph_ua 0}
            lit {zt_dbohm 72.88 bw_mhz 156.9 peaking_db 0 noise_na 35.99 ct_pf 1.271 a0 4.724 vin_v 0.9843 vout_v 1.491 iph_ua 94.89}
            edges_ua {94.89 178.7 364.8}
            zt_setting_dbohm {73.07 67.25 61.1 54.73}
            idd_setting_ma {2.36 2.864 3.353 3.827}
            gain_range_db 18.33
            bw_worst_tap_mhz 156.9
            peaking_worst_tap_db 0
        }
        fast {
            dark {zt_dbohm 73.36 bw_mhz 251.9 peaking_db 0 noise_na 27.21 ct_pf 1.347 a0 7.995 vin_v 0.9473 vout_v 0.9473 iph_ua 0}
            lit {zt_dbohm 73.3 bw_mhz 243.2 peaking_db 0 noise_na 27.3 ct_pf 1.329 a0 7.571 vin_v 0.8921 vout_v 1.367 iph_ua 90.75}
            edges_ua {90.75 196.8 424.1}
            zt_setting_dbohm {73.36 66.64 60.1 53.64}
            idd_setting_ma {2.585 3.245 3.887 4.513}
            gain_range_db 19.72
            bw_worst_tap_mhz 243.2
            peaking_worst_tap_db 0
        }
        fast_highr {
            dark {zt_dbohm 75.16 bw_mhz 223.9 peaking_db 0 noise_na 25.1 ct_pf 1.357 a0 8.725 vin_v 0.9152 vout_v 0.9152 iph_ua 0}
            lit {zt_dbohm 75.11 bw_mhz 216.5 peaking_db 0 noise_na 25.21 ct_pf 1.339 a0 8.266 vin_v 0.8649 vout_v 1.335 iph_ua 73.68}
            edges_ua {73.68 162.3 350.7}
            zt_setting_dbohm {75.16 68.34 61.76 55.31}
            idd_setting_ma {2.158 2.724 3.277 3.817}
            gain_range_db 19.85
            bw_worst_tap_mhz 216.5
            peaking_worst_tap_db 0
        }
    }
}
