# TIA design choices for bin/platiq size tia, worked through in doc/tia.md
#
# Margins tighten the specification's rows for the sizer's estimates, in dB
# or in percent of the limit; the limits come from signoff/tia.limits.toml.
# Each closed tap adds a parallel feedback path and a switched load of
# load_share times the main load's conductance, so the low settings keep
# their bias at high photocurrent. A tap's nmos switch takes share of its
# path's resistance at tt, and its pmos is ratio times as wide.
# The window top is the photocurrent that brings the average output to the
# AGC's upper threshold VH (window_high_v) at the least allowed Zt of
# 72 dBOhm, so 100 uA at maximum gain. Each tap halves Zt, and the supported
# input range ends at 500 uA.

set design {
    cell tia

    margins {
        zt_max_gain {0.5 dB}
        bw_3db {12 %}
        peaking {0.5 dB}
        noise_rms {10 %}
        supply_current {5 %}
        core_area {0 %}
        gain_range {0.3 dB}
        bw_every_tap {12 %}
        peaking_every_tap {0.5 dB}
    }

    search {
        lengths {0.45 0.6 0.8}
        gm_id {5 5.5 6 6.5 7 8 9 10 12}
        finger_um {4 5 6}
        extra_units 1
        candidates 400
        settle_percent 0.1
    }

    input {ng 2}
    resistor_w 1.0

    taps {
        load_share 0.32
        nswitch {l 0.45 finger_um 4 share 0.2}
        pswitch {l 0.40 ratio 2}
        loadswitch {w 4 l 0.40 ng 1 m 1}
    }

    inverter {
        nmos {w 1 l 0.45 ng 1 m 1}
        pmos {w 2 l 0.40 ng 1 m 1}
    }

    photodiode {diameter_um 300 cap_ff_per_um2 0.0158}
    output_load_ff 150
    window_top_ua {100 200 400 500}
    window_high_v 0.4
}
