# Written by bin/platiq size tia from designs/tia/design.tcl, signoff/tia.limits.toml and the gm/ID tables; do not edit
# Least area that meets the binding rows and every row that a candidate met with margin, found after 160 evaluations in area order
# The search stopped at its bound of 160 evaluations; 1437 candidates from 1874 um2 up were not evaluated
# The row input_range is met by no candidate that meets the binding rows; its best is 454.3 uA at slow (2130 um2), so the least area without it was taken

set design {
    cell tia

    input {w 12 l 0.45 ng 2 m 4}
    feedback {kind rppd w 0.5 ohm 5870}
    load {kind rppd w 0.5 ohm 2603}

    taps {
        1 {
            feedback {kind rppd w 0.5 ohm 4472}
            nswitch {w 1.95 l 0.45 ng 1 m 1}
            pswitch {w 3.9 l 0.40 ng 1 m 1}
            load {kind rhigh w 1.0 ohm 5916}
            loadswitch {w 8 l 0.40 ng 2 m 1}
        }
        2 {
            feedback {kind rppd w 0.5 ohm 2241}
            nswitch {w 3.95 l 0.45 ng 1 m 1}
            pswitch {w 7.9 l 0.40 ng 2 m 1}
            load {kind rhigh w 1.0 ohm 5916}
            loadswitch {w 8 l 0.40 ng 2 m 1}
        }
        3 {
            feedback {kind rppd w 0.5 ohm 1171}
            nswitch {w 7.8 l 0.45 ng 2 m 1}
            pswitch {w 15.6 l 0.40 ng 4 m 1}
            load {kind rhigh w 1.0 ohm 5916}
            loadswitch {w 8 l 0.40 ng 2 m 1}
        }
    }

    inverter {
        nmos {w 1 l 0.45 ng 1 m 1}
        pmos {w 2 l 0.40 ng 1 m 1}
    }

    photodiode {diameter_um 300 cap_ff_per_um2 0.0158}
    output_load_ff 150
    window_high_v 0.3
    detector_offset_v 0.02
    range_end_ua 500

    chosen {length 0.45 gm_id 5.5 finger_um 6 units 4 unit_um 12 load_share 0.44 load_switch_um 8 step_weights {1 1 1}}

    predicted {
        area_um2 2130
        tt {
            dark {zt_dbohm 74.23 bw_mhz 211.3 peaking_db 0 noise_na 30.77 ct_pf 1.313 a0 7.114 vin_v 0.9631 vout_v 0.9631 iph_ua 0}
            lit {zt_dbohm 74.15 bw_mhz 200.5 peaking_db 0 noise_na 30.95 ct_pf 1.299 a0 6.655 vin_v 0.9151 vout_v 1.283 iph_ua 62.71}
            edges_ua {62.71 133.1 288.3}
            zt_setting_dbohm {74.23 67.65 61.08 54.5}
            idd_setting_ma {1.796 2.449 3.078 3.686}
            gain_range_db 19.73
            bw_worst_tap_mhz 200.5
            peaking_worst_tap_db 0
            reach_ua 599.4
            pam4_pct 2.147
            offset_setting_mv {11.06 11.31 11.45 11.53}
        }
        slow {
            dark {zt_dbohm 74.95 bw_mhz 167.3 peaking_db 0 noise_na 33.76 ct_pf 1.29 a0 6.131 vin_v 0.9997 vout_v 0.9997 iph_ua 0}
            lit {zt_dbohm 74.82 bw_mhz 153.6 peaking_db 0 noise_na 34.13 ct_pf 1.276 a0 5.544 vin_v 0.9424 vout_v 1.32 iph_ua 58.01}
            edges_ua {58.01 116.3 246.2}
            zt_setting_dbohm {74.95 68.79 62.45 55.97}
            idd_setting_ma {1.585 2.146 2.684 3.202}
            gain_range_db 18.98
            bw_worst_tap_mhz 153.6
            peaking_worst_tap_db 0
            reach_ua 454.3
            pam4_pct 3.762
        }
        slow_lowr {
            dark {zt_dbohm 73.13 bw_mhz 187.5 peaking_db 0 noise_na 36.06 ct_pf 1.283 a0 5.611 vin_v 1.033 vout_v 1.033 iph_ua 0}
            lit {zt_dbohm 72.99 bw_mhz 171.9 peaking_db 0 noise_na 36.39 ct_pf 1.27 a0 5.066 vin_v 0.97 vout_v 1.353 iph_ua 71.6}
            edges_ua {71.6 139.3 289.1}
            zt_setting_dbohm {73.13 67.25 61.12 54.81}
            idd_setting_ma {1.888 2.71 3.488 4.228}
            gain_range_db 18.32
            bw_worst_tap_mhz 171.9
            peaking_worst_tap_db 0
            reach_ua 578.4
            pam4_pct 2.039
        }
        fast {
            dark {zt_dbohm 73.42 bw_mhz 270 peaking_db 0 noise_na 27.4 ct_pf 1.341 a0 8.312 vin_v 0.9136 vout_v 0.9136 iph_ua 0}
            lit {zt_dbohm 73.38 bw_mhz 262.7 peaking_db 0 noise_na 27.48 ct_pf 1.328 a0 7.966 vin_v 0.8734 vout_v 1.234 iph_ua 68.54}
            edges_ua {68.54 150.7 329}
            zt_setting_dbohm {73.42 66.59 59.94 53.39}
            idd_setting_ma {2.051 2.838 3.598 4.335}
            gain_range_db 20.04
            bw_worst_tap_mhz 262.7
            peaking_worst_tap_db 0
            reach_ua 774.2
            pam4_pct 0.7768
        }
        fast_highr {
            dark {zt_dbohm 75.2 bw_mhz 239.6 peaking_db 0 noise_na 25.36 ct_pf 1.351 a0 9.029 vin_v 0.8851 vout_v 0.8851 iph_ua 0}
            lit {zt_dbohm 75.16 bw_mhz 233.2 peaking_db 0 noise_na 25.46 ct_pf 1.337 a0 8.653 vin_v 0.8482 vout_v 1.205 iph_ua 55.85}
            edges_ua {55.85 124.2 272.7}
            zt_setting_dbohm {75.2 68.26 61.55 54.95}
            idd_setting_ma {1.717 2.222 2.715 3.198}
            gain_range_db 20.25
            bw_worst_tap_mhz 233.2
            peaking_worst_tap_db 0
            reach_ua 608.2
            pam4_pct 2.303
        }
    }
}
