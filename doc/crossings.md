# Crossing runs

This table is written by `scripts/crossings.py` (run it with `make crossings`), and is not edited by
hand. Each block's shortest benches (loop, settle, startup, idd and pd) are run on the schematic
at the crossings of process, supply, temperature and passives that the four lock corners leave out.
The command for each corner is `signoff sim crossings/kudzu_crossings.toml loop settle startup idd pd --corner CORNER`.
It was made on commit 19ffc5d. The verdicts are signoff's, against the specification's limits and
the project's headroom rows. A row that the lock holds at tt alone (active_current) is printed
here at every crossing as a check. pd_current runs at 85 C at each crossing, as its row asks, and
dc_gain_mismatch gives the least of its 30 fixed-seed mismatch samples.

| corner | process, supply, temperature, passives |
|---|---|
| ff_1v08_hot | ff, 1.08 V, 85 C, res bcs, cap bcs |
| ss_1v32_cold | ss, 1.32 V, -40 C, res wcs, cap wcs |
| ff_1v32_cold | ff, 1.32 V, -40 C, res bcs, cap bcs |
| ss_hot_bcs | ss, 1.08 V, 85 C, res bcs, cap bcs |
| ss_cold_bcs | ss, 1.08 V, -40 C, res bcs, cap bcs |
| ff_hot_wcs | ff, 1.32 V, 85 C, res wcs, cap wcs |

| row | ff_1v08_hot | ss_1v32_cold | ff_1v32_cold | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| settling | 17.3932 ns (met) | 30.401 ns (met) | 20.9557 ns (met) | 17.0566 ns (met) | 17.9194 ns (met) | 30.2141 ns (met) |
| ugb | 60.3158 MHz (met) | 106.805 MHz (met) | 92.7226 MHz (met) | 55.9025 MHz (met) | 85.9232 MHz (met) | 67.2415 MHz (met) |
| phase_margin | 65.6523 deg (met) | 69.3137 deg (met) | 68.5317 deg (met) | 67.5824 deg (met) | 69.8818 deg (met) | 63.2489 deg (met) |
| dc_gain | 69.3094 dB (met) | 84.2895 dB (met) | 83.8589 dB (met) | 68.6919 dB (met) | 79.7092 dB (met) | 71.2746 dB (met) |
| pd_current | 0.0982531 uA (met) | 0.00969983 uA (met) | 0.108499 uA (met) | 0.00811057 uA (met) | 0.00811057 uA (met) | 0.108499 uA (met) |
| active_current | 0.906891 mA (met) | 0.75286 mA (met) | 0.805406 mA (met) | 0.758092 mA (met) | 0.684148 mA (met) | 1.06781 mA (met) |
| startup | 0.2822 mV (met) | 0.0923 mV (met) | 0.1715 mV (met) | 0.0994 mV (met) | 0.0099 mV (met) | 0.6131 mV (met) |
| headroom_bottom | 25.0881 mV (missed) | 42.9428 mV (met) | 34.7706 mV (met) | 25.9541 mV (missed) | 33.4477 mV (met) | 30.3846 mV (met) |
| headroom_top | 129.09 mV (met) | 253.948 mV (met) | 349.158 mV (met) | 43.1195 mV (met) | 26.1395 mV (missed) | 343.298 mV (met) |
| dc_gain_mismatch | 68.6778 dB (met) | 83.6604 dB (met) | 83.1311 dB (met) | 67.9207 dB (met) | 78.8627 dB (met) | 70.6944 dB (met) |
| dc_gain_mismatch_low_supply | 68.6778 dB (met) | 79.4759 dB (met) | 80.2263 dB (met) | 67.9207 dB (met) | 78.8627 dB (met) | 68.0053 dB (met) |

Figures without a row:

| figure | ff_1v08_hot | ss_1v32_cold | ff_1v32_cold | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| overshoot_mv | 49.96 | 36.57 | 60.03 | 26.8 | 22.47 | 38.83 |
| kick_mv | 72.98 | 57.48 | 67.66 | 66.09 | 62.16 | 64.55 |
| i_startup_ua | 0.007366 | 4.138e-05 | 0.0003705 | 0.0001823 | 2.024e-05 | 0.008123 |
| dvdd_pd_ua | 28.87 | 32.62 | 36.85 | 26.12 | 26.12 | 36.85 |
