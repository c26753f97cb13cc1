# Crossing runs

This table is written by `scripts/crossings.py` (run it with `make crossings`), and is not edited by
hand. Each block's shortest benches (loop, boost_loop, settle, startup, idd, pd) are run with kd_core extracted and the
other blocks as schematics, at the crossings of process, supply, temperature and passives that the
four lock corners leave out.
The command for each corner is `signoff sim crossings/kudzu_crossings.toml loop boost_loop settle startup idd pd --corner CORNER`.
It was made on commit 529aa58. The verdicts are signoff's, against the specification's limits and
the project's own rows (headroom, booster loops, gain under mismatch). A row that the lock holds at tt alone (active_current) is printed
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
| settling | 20.1093 ns (met) | 30.4277 ns (met) | 21.2943 ns (met) | 21.4721 ns (met) | 21.3111 ns (met) | 31.4423 ns (met) |
| ugb | 63.0882 MHz (met) | 117.642 MHz (met) | 101.086 MHz (met) | 57.9576 MHz (met) | 92.2163 MHz (met) | 71.8238 MHz (met) |
| phase_margin | 62.7229 deg (met) | 60.4934 deg (met) | 64.7221 deg (met) | 65.3545 deg (met) | 67.3384 deg (met) | 56.2588 deg (met) |
| dc_gain | 69.3095 dB (met) | 84.2895 dB (met) | 83.859 dB (met) | 68.6919 dB (met) | 79.7092 dB (met) | 71.2747 dB (met) |
| pd_current | 0.0978462 uA (met) | 0.00960474 uA (met) | 0.107704 uA (met) | 0.00807941 uA (met) | 0.00807941 uA (met) | 0.107705 uA (met) |
| active_current | 0.906891 mA (met) | 0.75286 mA (met) | 0.805406 mA (met) | 0.758092 mA (met) | 0.684148 mA (met) | 1.06781 mA (met) |
| startup | 0.2832 mV (met) | 0.0923 mV (met) | 0.1721 mV (met) | 0.0995 mV (met) | 0.0099 mV (met) | 0.6141 mV (met) |
| headroom_bottom | 25.0881 mV (missed) | 42.9428 mV (met) | 34.7706 mV (met) | 25.9541 mV (missed) | 33.4477 mV (met) | 30.3856 mV (met) |
| headroom_top | 129.091 mV (met) | 253.948 mV (met) | 349.158 mV (met) | 43.1195 mV (met) | 26.1395 mV (missed) | 343.298 mV (met) |
| dc_gain_mismatch | 68.6169 dB (met) | 83.2911 dB (met) | 82.9292 dB (met) | 67.5702 dB (met) | 78.3291 dB (met) | 70.667 dB (met) |
| dc_gain_mismatch_low_supply | 68.6169 dB (met) | 78.9654 dB (met) | 79.8889 dB (met) | 67.5702 dB (met) | 78.3291 dB (met) | 67.9696 dB (met) |
| booster_phase_margin | 49.6591 deg (met) | 49.1086 deg (met) | 45.524 deg (met) | 51.068 deg (met) | 49.4353 deg (met) | 49.3288 deg (met) |

Figures without a row:

| figure | ff_1v08_hot | ss_1v32_cold | ff_1v32_cold | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| overshoot_mv | 51.4 | 31.99 | 55.22 | 28.26 | 20.01 | 37.3 |
| kick_mv | 67.62 | 53.6 | 63.02 | 61.47 | 58.35 | 62.5 |
| i_startup_ua | 0.007366 | 4.138e-05 | 0.0003705 | 0.0001823 | 2.024e-05 | 0.008123 |
| dvdd_pd_ua | 28.87 | 32.6 | 36.83 | 26.12 | 26.12 | 36.83 |
