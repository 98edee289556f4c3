# TIA design choices for bin/platiq size tia, worked through in doc/tia.md
#
# Margins tighten the specification's rows for the sizer's estimates, in dB
# or in percent of the limit; the limits come from signoff/tia.limits.toml.
# Each closed tap adds a parallel feedback path and a switched load of
# load_share times the main load's conductance, so the low settings keep
# their bias at high photocurrent. A tap's nmos switch takes share of its
# path's resistance at tt, and its pmos is ratio times as wide.
# The AGC loop leaves a setting where the averaged output reaches its upper
# threshold VH (window_high_v), give or take the detector's offset, so the
# sizer and the benches find each setting's step-down edge at every corner
# and judge the lit figures there. The offset assumed until the detector is
# built is 20 mV: a comparator pair of 4 um2 sg13_hv_nmos has 15 mV at 3 sigma
# from the kit's delvto of 7 mV um, and the rest is left for its load.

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
    window_high_v 0.4
    detector_offset_v 0.02
}
