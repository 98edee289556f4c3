# Written by bin/platiq size tia from designs/tia/design.tcl, signoff/tia.limits.toml and the gm/ID tables; do not edit
# Least area that meets the binding rows and every row that a candidate met with margin, found after 200 evaluations in area order
# The search stopped at its bound of 200 evaluations; 5595 candidates from 1834 um2 up were not evaluated
# Input_range is met by no candidate that meets the binding rows; its best is 342 uA at slow (1815 um2), so the least area without it was taken
# Pam4_spacing is met by no candidate that meets the binding rows; its best is 17.64 % at slow (1815 um2), so the least area without it was taken

set design {
    cell tia

    input {w 12 l 0.45 ng 2 m 3}
    feedback {kind rppd w 0.5 ohm 5870}
    load {kind rppd w 0.75 ohm 3471}

    taps {
        1 {
            feedback {kind rppd w 0.5 ohm 4641}
            nswitch {w 1.85 l 0.45 ng 1 m 1}
            pswitch {w 3.7 l 0.40 ng 1 m 1}
            load {kind rhigh w 0.75 ohm 7889}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        2 {
            feedback {kind rppd w 0.5 ohm 2405}
            nswitch {w 3.7 l 0.45 ng 1 m 1}
            pswitch {w 7.4 l 0.40 ng 2 m 1}
            load {kind rhigh w 0.75 ohm 7889}
            loadswitch {w 4 l 0.40 ng 1 m 1}
        }
        3 {
            feedback {kind rppd w 0.5 ohm 1295}
            nswitch {w 7 l 0.45 ng 2 m 1}
            pswitch {w 12 l 0.40 ng 3 m 1}
            load {kind rhigh w 0.75 ohm 7889}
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

    chosen {length 0.45 gm_id 5.5 finger_um 6 units 3 unit_um 12 load_share 0.44 load_switch_um 4 step_weights {1 1 1}}

    predicted {
        area_um2 1797
        tt {
            dark {zt_dbohm 74.14 bw_mhz 209.5 peaking_db 0 noise_na 32.02 ct_pf 1.258 a0 6.575 vin_v 0.9631 vout_v 0.9631 iph_ua 0}
            lit {zt_dbohm 73.99 bw_mhz 188.1 peaking_db 0 noise_na 32.41 ct_pf 1.243 a0 5.809 vin_v 0.8922 vout_v 1.383 iph_ua 83.65}
            edges_ua {83.65 175.3 380.7}
            zt_setting_dbohm {74.14 67.68 61.21 54.73}
            idd_setting_ma {1.346 1.812 2.262 2.697}
            gain_range_db 19.41
            bw_worst_tap_mhz 188.1
            peaking_worst_tap_db 0
            reach_ua 441.2
            pam4_pct 8.392
            offset_setting_mv {9.028 10.51 11.23 11.66}
        }
        slow {
            dark {zt_dbohm 74.85 bw_mhz 165 peaking_db 0 noise_na 35.5 ct_pf 1.241 a0 5.654 vin_v 0.999 vout_v 0.999 iph_ua 0}
            lit {zt_dbohm 74.59 bw_mhz 140.3 peaking_db 0 noise_na 36.31 ct_pf 1.226 a0 4.72 vin_v 0.9131 vout_v 1.419 iph_ua 77.78}
            edges_ua {77.78 152.8 326}
            zt_setting_dbohm {74.85 68.77 62.48 56.05}
            idd_setting_ma {1.184 1.579 1.959 2.327}
            gain_range_db 18.79
            bw_worst_tap_mhz 140.3
            peaking_worst_tap_db 0
            reach_ua 341.9
            pam4_pct 69.26
        }
        slow_lowr {
            dark {zt_dbohm 73.02 bw_mhz 184.2 peaking_db 0 noise_na 37.71 ct_pf 1.237 a0 5.164 vin_v 1.033 vout_v 1.033 iph_ua 0}
            lit {zt_dbohm 72.74 bw_mhz 156.3 peaking_db 0 noise_na 38.44 ct_pf 1.222 a0 4.294 vin_v 0.9382 vout_v 1.453 iph_ua 96.28}
            edges_ua {96.28 183.1 382.5}
            zt_setting_dbohm {73.02 67.18 61.03 54.71}
            idd_setting_ma {1.417 1.972 2.501 3.007}
            gain_range_db 18.31
            bw_worst_tap_mhz 156.3
            peaking_worst_tap_db 0
            reach_ua 444.1
            pam4_pct 19.19
        }
        fast {
            dark {zt_dbohm 73.35 bw_mhz 269.2 peaking_db 0 noise_na 28.25 ct_pf 1.278 a0 7.697 vin_v 0.9144 vout_v 0.9144 iph_ua 0}
            lit {zt_dbohm 73.26 bw_mhz 251.3 peaking_db 0 noise_na 28.44 ct_pf 1.263 a0 7.07 vin_v 0.8555 vout_v 1.334 iph_ua 91.12}
            edges_ua {91.12 198.3 431.1}
            zt_setting_dbohm {73.35 66.64 60.12 53.69}
            idd_setting_ma {1.546 2.111 2.658 3.189}
            gain_range_db 19.66
            bw_worst_tap_mhz 251.3
            peaking_worst_tap_db 0
            reach_ua 593.7
            pam4_pct 1.6
        }
        fast_highr {
            dark {zt_dbohm 75.13 bw_mhz 239.9 peaking_db 0 noise_na 26.26 ct_pf 1.285 a0 8.384 vin_v 0.885 vout_v 0.885 iph_ua 0}
            lit {zt_dbohm 75.05 bw_mhz 223.9 peaking_db 0 noise_na 26.48 ct_pf 1.27 a0 7.698 vin_v 0.8312 vout_v 1.305 iph_ua 74.15}
            edges_ua {74.15 163.6 358.6}
            zt_setting_dbohm {75.13 68.33 61.76 55.3}
            idd_setting_ma {1.287 1.655 2.016 2.368}
            gain_range_db 19.83
            bw_worst_tap_mhz 223.9
            peaking_worst_tap_db 0
            reach_ua 443.4
            pam4_pct 5.423
        }
    }
}
