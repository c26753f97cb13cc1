# Crossing runs

This table is written by `scripts/crossings.py` (run it with `make crossings`), and is not edited by
hand. Each block's shortest benches (loop, boost_loop, settle, startup, idd, pd) are run with kd_core and kd_boost
extracted, the other blocks as schematics and the routed sequencer in the pd bench, at the crossings
of process, supply, temperature and passives that the four lock corners leave out.
The command for each corner is `signoff sim crossings/kudzu_crossings.toml loop boost_loop settle startup idd pd --corner CORNER`.
It was made on commit b94dbc9. The verdicts are signoff's, against the specification's limits and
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
| settling | 18.0593 ns (met) | 30.63 ns (met) | 18.6593 ns (met) | 20.4915 ns (met) | 19.1024 ns (met) | 31.3542 ns (met) |
| ugb | 62.4211 MHz (met) | 115.756 MHz (met) | 99.2068 MHz (met) | 57.3339 MHz (met) | 90.6528 MHz (met) | 70.8938 MHz (met) |
| phase_margin | 66.8915 deg (met) | 66.5834 deg (met) | 68.9237 deg (met) | 68.7861 deg (met) | 70.8054 deg (met) | 62.201 deg (met) |
| dc_gain | 68.3575 dB (met) | 83.2876 dB (met) | 82.6539 dB (met) | 68.0492 dB (met) | 79.0867 dB (met) | 69.9205 dB (met) |
| pd_current | 0.101664 uA (met) | 0.00996834 uA (met) | 0.111552 uA (met) | 0.00843158 uA (met) | 0.00843158 uA (met) | 0.111553 uA (met) |
| active_current | 0.953621 mA (met) | 0.791738 mA (met) | 0.847321 mA (met) | 0.795757 mA (met) | 0.717947 mA (met) | 1.12559 mA (met) |
| startup | 0.3014 mV (met) | 0.1011 mV (met) | 0.1886 mV (met) | 0.1053 mV (met) | 0.01 mV (met) | 0.6391 mV (met) |
| headroom_bottom | 24.3441 mV (missed) | 43.3738 mV (met) | 34.8186 mV (met) | 25.9121 mV (missed) | 33.9317 mV (met) | 31.1788 mV (met) |
| headroom_top | 129.106 mV (met) | 253.949 mV (met) | 349.166 mV (met) | 43.1235 mV (met) | 26.1365 mV (missed) | 343.318 mV (met) |
| pd_logic_current | 5.8737 uA (met) | 6.07379 uA (met) | 7.38814 uA (met) | 4.91437 uA (met) | 4.91437 uA (met) | 7.4354 uA (met) |
| dc_gain_mismatch | 67.6036 dB (met) | 82.2899 dB (met) | 81.6933 dB (met) | 67.0408 dB (met) | 77.8601 dB (met) | 69.278 dB (met) |
| dc_gain_mismatch_low_supply | 67.6036 dB (met) | 78.3481 dB (met) | 79.0467 dB (met) | 67.0408 dB (met) | 77.8601 dB (met) | 66.9817 dB (met) |
| booster_phase_margin | 51.3741 deg (met) | 46.1167 deg (met) | 46.7044 deg (met) | 52.8493 deg (met) | 50.2156 deg (met) | 49.6716 deg (met) |
| booster_crossover | 1.93614 (met) | 1.57097 (met) | 1.95559 (met) | 2.11105 (met) | 2.08987 (met) | 1.52144 (met) |

Figures without a row:

| figure | ff_1v08_hot | ss_1v32_cold | ff_1v32_cold | ss_hot_bcs | ss_cold_bcs | ff_hot_wcs |
|---|---|---|---|---|---|---|
| overshoot_mv | 44.35 | 30.75 | 53.37 | 22.71 | 18.8 | 34.28 |
| kick_mv | 66.98 | 53.91 | 63.08 | 60.81 | 56.93 | 59.89 |
| i_startup_ua | 0.007366 | 4.138e-05 | 0.0003705 | 0.0001823 | 2.024e-05 | 0.008123 |
| dvdd_pd_ua | 5.874 | 6.074 | 7.388 | 4.914 | 4.914 | 7.435 |
