<!-- Written by bin/platiq check-offset tia build/signoff/tia.sim.mc/spec/mc (make mc); do not edit -->
# Offset of the tia over 300 mismatch samples

The differential output offset at maximum gain in the dark, at tt, from the mc bench on the extracted layout. signoff numbers the samples 1 to 300 and gives each its number as the ngspice seed.

| samples | mean | sigma | 3 sigma | least | greatest |
|---|---|---|---|---|---|
| 300 | -0.176 mV | 2.447 mV | 7.34 mV | -8.22 mV | 6.25 mV |

| offset | samples |
|---|---|
| -9 to -8 mV | 1 |
| -8 to -7 mV | 0 |
| -7 to -6 mV | 1 |
| -6 to -5 mV | 5 |
| -5 to -4 mV | 13 |
| -4 to -3 mV | 19 |
| -3 to -2 mV | 34 |
| -2 to -1 mV | 34 |
| -1 to 0 mV | 43 |
| 0 to 1 mV | 53 |
| 1 to 2 mV | 38 |
| 2 to 3 mV | 31 |
| 3 to 4 mV | 18 |
| 4 to 5 mV | 7 |
| 5 to 6 mV | 1 |
| 6 to 7 mV | 2 |

The hand calculation takes the kit's mismatch parameters and the input device's bias from an ngspice operating point (I_D 1.120 mA, gm 6.149 mS, gate gain 0.905). Each term is its sigma at the differential output.

| term | sigma |
|---|---|
| threshold | 1.724 mV |
| mobility | 0.224 mV |
| length | 1.216 mV |
| width | 0.037 mV |
| load | 1.468 mV |
| total | 2.580 mV |

The simulated sigma is 0.948 of the hand figure, inside the bound of 1.5 either way.
