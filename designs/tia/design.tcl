# TIA design choices for bin/platiq size tia, worked through in doc/tia.md
#
# Margins tighten the specification's rows for the sizer's estimates, in dB
# or in percent of the limit; the limits come from signoff/tia.limits.toml.
# Each closed tap adds a parallel feedback path and a switched load, so the
# low settings keep their bias at high photocurrent. A tap's nmos switch takes
# share of its path's resistance at tt, and its pmos is ratio times as wide.
# The AGC loop leaves a setting where the averaged output reaches its upper
# threshold VH, give or take the detector's offset, so the sizer and the
# benches find each setting's step-down edge at every corner and judge the
# lit figures there. The offset assumed until the detector is built is 20 mV:
# a comparator pair of 4 um2 sg13_hv_nmos has 15 mV at 3 sigma from the kit's
# delvto of 7 mV um, and the rest is left for its load.
#
# The search takes every combination of the lists below and walks them in
# order of area. The switched loads' conductance is load_share of the main
# load's, the load switches are load_switch_um wide, and step_weights shape
# the three gain steps (their sum is held). Resistor widths start at the
# kit's minimum of 0.5 um, and a wider one is taken only where the offset
# needs it. The offset margin is wide because signoff judges 30 samples, whose
# 3 sigma scatters by about 13% around the true figure.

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
        input_range {5 %}
        pam4_spacing {10 %}
        offset {20 %}
    }

    search {
        lengths {0.45 0.6}
        gm_id {5 5.5 6 7}
        finger_um {4 5 6}
        extra_units 2
        load_share {0.38 0.44}
        load_switch_um {8 12}
        step_weights {{1 1 1} {0.9 1 1.1}}
        window_high_v {0.4 0.35 0.3}
        evaluations 160
        settle_percent 0.1
    }

    resistors {
        feedback {kinds {rppd} w {0.5 0.75 1.0}}
        load {kinds {rppd} w {0.5 0.75 1.0}}
        tap {kinds {rppd} w {0.5 0.75 1.0}}
        switched_load {kinds {rhigh rppd} w {0.5 0.75 1.0}}
    }

    input {ng 2}

    taps {
        nswitch {l 0.45 finger_um 4 share 0.2}
        pswitch {l 0.40 ratio 2}
        loadswitch {l 0.40 finger_um 4}
    }

    inverter {
        nmos {w 1 l 0.45 ng 1 m 1}
        pmos {w 2 l 0.40 ng 1 m 1}
    }

    photodiode {diameter_um 300 cap_ff_per_um2 0.0158}
    output_load_ff 150
    detector_offset_v 0.02
}
