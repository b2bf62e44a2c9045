# Crossings

Written by `patpoly/crossings.py`.

Command: `make crossings CORES=3, tabulated by python3 -m patpoly.crossings --collect once its parser read signoff 1.6c's verdicts`

Commit: 51ecb68-dirty

Date: 2026-12-23 07:32 UTC

Netlists: configured, schematic, as signoff labels a run that holds any schematic cell. Simulated from their layout's extraction: ppf_array, ppf_bias, ppf_follower, ppf_gm.

Each crossing is one run of `signoff sim crossings/patpoly.toml irr irr_band2 im3 im3_band2 commonmode bias startup --corner CORNER --at ... --samples 0`, and headroom runs apart with --schematic, because Vds - Vdsat is a device quantity, and signoff renumbers extracted devices. The code is chosen at the crossing's process and passives, 27 C, 1.2 V and the nominal common mode, in each band at its own trim frequencies, then held. Band 2 columns come from the 40 to 80 MHz benches. Every figure is judged by signoff against the row below it. MISS marks a missed row, and FAILED a bench that gave no figure.

| crossing | process | passives | temp (C) | vdd (V) | vcm offset (mV) | irr band (dB) | irr band untrimmed (dB) | irr 30 MHz (dB) | irr 30 MHz untrimmed (dB) | gain (dB) | gain untrimmed (dB) | flatness (dB) | flatness untrimmed (dB) | band 2 irr band (dB) | band 2 irr band untrimmed (dB) | band 2 irr 60 MHz (dB) | band 2 irr 60 MHz untrimmed (dB) | band 2 gain (dB) | band 2 gain untrimmed (dB) | band 2 flatness (dB) | band 2 flatness untrimmed (dB) | im3 (dBc) | band 2 im3 (dBc) | headroom (mV) | vcm error (mV) | core R_B drop (mV) | tail (uA) | bias vcm error (mV) | core overshoot (%) | core over supply (%) | tail over supply (%) | tail overshoot (%) | tail start-up (us) | start-up time (us) | start-up current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_bcs_m40_108 | tt | bcs | -40 | 1.08 | 0 | 60.76 | 60.19 | 61.69 | 64.46 | 3.906 | 3.203 | 0.5684 | 1.382 | 59.14 | 58.58 | 59.83 | 61.65 | 3.976 | 2.492 | 0.2732 | 1.134 | -43.6 | -41.94 | 78.3 | -3.327 | 40.86 | 76.17 | -0.0004521 | 0 | 1.55 | 1.353 | 0.004884 | 2.31 | 1.571 | 1.6 |
| tt_bcs_m40_132 | tt | bcs | -40 | 1.32 | 0 | 60.76 | 60.2 | 61.7 | 64.48 | 4.072 | 3.357 | 0.5276 | 1.323 | 59.14 | 58.58 | 59.83 | 61.65 | 4.175 | 2.678 | 0.3166 | 1.062 | -43.96 | -42.24 | 86.44 | -2.755 | 41.49 | 77.2 | -0.0005021 | 0 | 1.55 | 1.353 | 0.005744 | 1.799 | 1.028 | 1.624 |
| tt_bcs_85_108 | tt | bcs | 85 | 1.08 | 0 | 60.78 | 60.21 | 62.32 | 63.32 | 3.851 | 3.084 | 0.5803 | 1.438 | 59.16 | 58.6 | 60.31 | 60.84 | 4.072 | 2.509 | 0.3882 | 1.046 | -53.17 | -51.34 | 110.5 | -4.338 | 76.69 | 137.4 | -0.0008248 | 0 | 1.364 | 1.174 | 0 | 1.128 | 1.441 | 2.9 |
| tt_bcs_85_132 | tt | bcs | 85 | 1.32 | 0 | 60.79 | 60.23 | 62.34 | 63.34 | 3.995 | 3.205 | 0.5261 | 1.36 | 59.17 | 58.6 | 60.32 | 60.85 | 4.249 | 2.664 | 0.4417 | 0.9593 | -53.71 | -51.75 | 111.2 | -3.518 | 77.73 | 139 | -0.0009042 | 0 | 1.364 | 1.174 | 0.002157 | 0.8108 | 1.177 | 2.938 |
| tt_wcs_m40_108 | tt | wcs | -40 | 1.08 | 0 | 60.48 | 60.75 | 61.41 | 68.59 | 3.375 | 4.187 | 0.7271 | 0.5386 | 58.66 | 59.12 | 59.39 | 64.7 | 2.873 | 4.437 | 0.4583 | 0.603 | -42.19 | -41.43 | 72.99 | -3.327 | 38.45 | 59.09 | -0.0004334 | 0 | 1.487 | 1.281 | 0.001693 | 2.741 | 1.677 | 1.24 |
| tt_wcs_m40_132 | tt | wcs | -40 | 1.32 | 0 | 60.48 | 60.76 | 61.42 | 68.59 | 3.554 | 4.376 | 0.6751 | 0.5833 | 58.66 | 59.13 | 59.39 | 64.68 | 3.092 | 4.665 | 0.4 | 0.6724 | -42.52 | -41.72 | 80.62 | -2.753 | 39.02 | 59.85 | -0.0004892 | 0 | 1.487 | 1.281 | 0.00212 | 2.143 | 1.064 | 1.258 |
| tt_wcs_85_108 | tt | wcs | 85 | 1.08 | 0 | 60.5 | 58.08 | 62.04 | 66.5 | 3.01 | 3.929 | 0.7504 | 0.7163 | 58.68 | 56.69 | 59.86 | 63.33 | 2.746 | 4.392 | 0.3948 | 0.7698 | -53.27 | -51.74 | 99.29 | -4.281 | 71.62 | 105.5 | -0.0007382 | 0.0002811 | 1.313 | 1.118 | 0 | 1.237 | 1.5 | 2.227 |
| tt_wcs_85_132 | tt | wcs | 85 | 1.32 | 0 | 60.51 | 58.1 | 62.05 | 66.51 | 3.127 | 4.065 | 0.6954 | 0.7663 | 58.68 | 56.68 | 59.86 | 63.32 | 2.899 | 4.562 | 0.3436 | 0.8357 | -53.83 | -52.21 | 99.99 | -3.515 | 72.56 | 106.7 | -0.0008283 | 0.0002828 | 1.313 | 1.118 | 0 | 0.8942 | 1.222 | 2.255 |
| ss_bcs_m40_108 | ss | bcs | -40 | 1.08 | 0 | 60.75 | 60.18 | 61.69 | 64.45 | 3.619 | 2.92 | 0.5877 | 1.413 | 59.13 | 58.58 | 59.82 | 61.64 | 3.523 | 2.093 | 0.245 | 1.265 | -43.08 | -41.84 | 76.32 | -3.357 | 38.82 | 72.69 | -0.0002606 | 0 | 1.766 | 1.496 | 0.007626 | 3.002 | 1.887 | 1.525 |
| ss_bcs_m40_132 | ss | bcs | -40 | 1.32 | 0 | 60.76 | 60.2 | 61.7 | 64.47 | 3.816 | 3.127 | 0.5408 | 1.336 | 59.14 | 58.58 | 59.83 | 61.65 | 3.744 | 2.314 | 0.2297 | 1.199 | -43.47 | -42.16 | 84.97 | -2.771 | 39.5 | 73.78 | -0.000296 | 0 | 1.766 | 1.496 | 0.008705 | 2.352 | 1.276 | 1.55 |
| ss_bcs_85_108 | ss | bcs | 85 | 1.08 | 0 | 60.77 | 60.19 | 62.31 | 63.29 | 3.663 | 2.899 | 0.601 | 1.467 | 59.16 | 58.59 | 60.31 | 60.83 | 3.896 | 2.344 | 0.3484 | 1.083 | -53.26 | -51.5 | 75.35 | -4.474 | 74.61 | 133.9 | -0.0003284 | 0 | 1.546 | 1.312 | 0.002149 | 1.588 | 1.866 | 2.825 |
| ss_bcs_85_132 | ss | bcs | 85 | 1.32 | 0 | 60.79 | 60.22 | 62.34 | 63.33 | 3.825 | 3.034 | 0.54 | 1.381 | 59.16 | 58.59 | 60.31 | 60.84 | 4.084 | 2.505 | 0.406 | 0.99 | -53.84 | -51.89 | 135.7 | -3.598 | 75.77 | 135.7 | -0.0003711 | 0 | 1.546 | 1.312 | 0.002154 | 1.141 | 1.395 | 2.865 |
| ss_wcs_m40_108 | ss | wcs | -40 | 1.08 | 0 | 60.47 | 60.75 | 61.41 | 68.59 | 3.087 | 3.887 | 0.8055 | 0.4176 | 58.66 | 59.12 | 59.39 | 64.7 | 2.516 | 3.977 | 0.6048 | 0.4737 | -41.2 | -41.13 | 71.11 | -3.357 | 36.4 | 56.22 | -0.0002662 | 0 | 1.691 | 1.405 | 0.002954 | 3.592 | 2.048 | 1.178 |
| ss_wcs_m40_132 | ss | wcs | -40 | 1.32 | 0 | 60.48 | 60.75 | 61.41 | 68.59 | 3.349 | 4.137 | 0.7178 | 0.4809 | 58.66 | 59.12 | 59.39 | 64.68 | 2.839 | 4.243 | 0.444 | 0.5323 | -41.49 | -41.24 | 79.21 | -2.769 | 37.02 | 57.01 | -0.0003071 | 0 | 1.691 | 1.405 | 0.003808 | 2.843 | 1.364 | 1.197 |
| ss_wcs_85_108 | ss | wcs | 85 | 1.08 | 0 | 60.5 | 58.07 | 62.03 | 66.48 | 2.799 | 3.712 | 0.7743 | 0.6806 | 58.67 | 56.71 | 59.85 | 63.34 | 2.542 | 4.175 | 0.4256 | 0.6963 | -53.32 | -51.82 | 111.9 | -4.392 | 69.43 | 102.5 | -0.0003163 | 0.0002692 | 1.493 | 1.253 | 0.002145 | 1.761 | 1.931 | 2.162 |
| ss_wcs_85_132 | ss | wcs | 85 | 1.32 | 0 | 60.51 | 58.1 | 62.05 | 66.51 | 2.928 | 3.863 | 0.7142 | 0.7335 | 58.67 | 56.7 | 59.85 | 63.33 | 2.701 | 4.354 | 0.3683 | 0.7667 | -53.88 | -52.27 | 125.1 | -3.588 | 70.46 | 103.8 | -0.0003669 | 0.000271 | 1.493 | 1.253 | 0.00215 | 1.267 | 1.446 | 2.191 |
| ff_bcs_m40_108 | ff | bcs | -40 | 1.08 | 0 | 60.76 | 60.2 | 61.7 | 64.48 | 4.27 | 3.537 | 0.5558 | 1.376 | 59.14 | 58.58 | 59.83 | 61.67 | 4.385 | 2.86 | 0.3316 | 1.086 | -43.82 | -41.98 | 79.72 | -3.272 | 42.45 | 78.87 | -0.0008973 | 0 | 1.365 | 1.225 | 0.003191 | 1.715 | 1.337 | 1.659 |
| ff_bcs_m40_132 | ff | bcs | -40 | 1.32 | 0 | 60.77 | 60.21 | 61.7 | 64.49 | 4.421 | 3.674 | 0.5177 | 1.321 | 59.14 | 58.58 | 59.83 | 61.67 | 4.561 | 3.021 | 0.3704 | 1.025 | -44.14 | -42.25 | 87.27 | -2.717 | 43.03 | 79.83 | -0.0009859 | 0 | 1.365 | 1.225 | 0.003836 | 1.29 | 0.9183 | 1.682 |
| ff_bcs_85_108 | ff | bcs | 85 | 1.08 | 0 | 60.79 | 60.23 | 62.34 | 63.33 | 4.096 | 3.336 | 0.5637 | 1.42 | 59.17 | 58.61 | 60.32 | 60.85 | 4.309 | 2.74 | 0.4224 | 1.022 | -52.4 | -50.54 | 70.72 | -4.2 | 78.27 | 140 | -0.002243 | 0 | 1.203 | 1.049 | 0.004309 | 0.7367 | 1.139 | 2.958 |
| ff_bcs_85_132 | ff | bcs | 85 | 1.32 | 0 | 60.8 | 60.24 | 62.35 | 63.35 | 4.237 | 3.456 | 0.5144 | 1.348 | 59.17 | 58.61 | 60.32 | 60.85 | 4.487 | 2.899 | 0.4739 | 0.9401 | -53.13 | -51.16 | 71.38 | -3.428 | 79.21 | 141.5 | -0.002432 | 0 | 1.203 | 1.049 | 0.002158 | 0.5525 | 0.9809 | 2.992 |
| ff_wcs_m40_108 | ff | wcs | -40 | 1.08 | 0 | 60.48 | 60.76 | 61.42 | 68.59 | 3.679 | 4.535 | 0.7059 | 0.6323 | 58.66 | 59.13 | 59.38 | 64.7 | 3.249 | 4.852 | 0.4175 | 0.698 | -42.87 | -41.64 | 74.35 | -3.271 | 40.07 | 61.33 | -0.0008263 | 0 | 1.31 | 1.168 | 0.0008483 | 2.008 | 1.409 | 1.289 |
| ff_wcs_m40_132 | ff | wcs | -40 | 1.32 | 0 | 60.48 | 60.76 | 61.42 | 68.59 | 3.836 | 4.702 | 0.6608 | 0.6733 | 58.66 | 59.13 | 59.38 | 64.68 | 3.443 | 5.055 | 0.3695 | 0.7605 | -43.17 | -41.93 | 81.44 | -2.714 | 40.59 | 62.05 | -0.0009237 | 0 | 1.31 | 1.168 | 0.001275 | 1.508 | 0.9472 | 1.306 |
| ff_wcs_85_108 | ff | wcs | 85 | 1.08 | 0 | 60.51 | 58.09 | 62.05 | 66.5 | 3.304 | 4.221 | 0.7392 | 0.7453 | 58.69 | 56.66 | 59.87 | 63.31 | 3.023 | 4.681 | 0.3778 | 0.8309 | -52.67 | -51.11 | 59.71 | -4.157 | 73.32 | 107.8 | -0.001959 | 0.0002924 | 1.154 | 0.9983 | 0.00215 | 0.8157 | 1.19 | 2.278 |
| ff_wcs_85_132 | ff | wcs | 85 | 1.32 | 0 | 60.51 | 58.09 | 62.06 | 66.51 | 3.421 | 4.355 | 0.6879 | 0.793 | 58.69 | 56.66 | 59.87 | 63.31 | 3.18 | 4.851 | 0.3305 | 0.8938 | -53.41 | -51.75 | 60.34 | -3.427 | 74.16 | 108.9 | -0.002173 | 0 | 1.154 | 0.9983 | 0.002154 | 0.623 | 1.034 | 2.304 |
| tt_vcm_p50 | tt | typical | 27 | 1.2 | +50 | 60.6 | 60.6 | 61.49 | 61.49 | 3.551 | 3.551 | 0.6721 | 0.6721 | 58.89 | 58.89 | 59.58 | 59.58 | 3.502 | 3.502 | 0.2679 | 0.2679 | -49.62 | -47.9 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.47 | 1.969 |
| tt_vcm_m50 | tt | typical | 27 | 1.2 | -50 | 60.6 | 60.6 | 61.49 | 61.49 | 3.535 | 3.535 | 0.6838 | 0.6838 | 58.88 | 58.88 | 59.58 | 59.58 | 3.511 | 3.511 | 0.2693 | 0.2693 | -49.6 | -47.82 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.471 | 1.958 |

## Rows

| column | row | figure | limit | design target |
|---|---|---|---|---|
| irr band (dB) | irr_band | irr.irr_min_db | at least 40 |  |
| irr band untrimmed (dB) | irr_band_untrimmed | irr.irr_min_untrimmed_db | none |  |
| irr 30 MHz (dB) | irr_30m | irr.irr_30m_db | none |  |
| irr 30 MHz untrimmed (dB) | irr_30m_untrimmed | irr.irr_30m_untrimmed_db | none |  |
| gain (dB) | gain | irr.gain_30m_db | 0 to 6 | 1 to 5 |
| gain untrimmed (dB) | gain_untrimmed | irr.gain_30m_untrimmed_db | none |  |
| flatness (dB) | flatness | irr.flatness_db | at most 3 | at most 1.5 |
| flatness untrimmed (dB) | flatness_untrimmed | irr.flatness_untrimmed_db | none |  |
| band 2 irr band (dB) | irr_band2 | irr_band2.irr_min_db | at least 40 |  |
| band 2 irr band untrimmed (dB) | irr_band2_untrimmed | irr_band2.irr_min_untrimmed_db | none |  |
| band 2 irr 60 MHz (dB) | band2_irr_60m | irr_band2.irr_60m_db | none |  |
| band 2 irr 60 MHz untrimmed (dB) | irr_60m_untrimmed | irr_band2.irr_60m_untrimmed_db | none |  |
| band 2 gain (dB) | gain_band2 | irr_band2.gain_60m_db | 0 to 6 | 1 to 5 |
| band 2 gain untrimmed (dB) | band2_gain_untrimmed | irr_band2.gain_60m_untrimmed_db | none |  |
| band 2 flatness (dB) | flatness_band2 | irr_band2.flatness_db | at most 3 | at most 1.5 |
| band 2 flatness untrimmed (dB) | flatness_band2_untrimmed | irr_band2.flatness_untrimmed_db | none |  |
| im3 (dBc) | im3 | im3.im3_dbc | at most -35 |  |
| band 2 im3 (dBc) | im3_band2 | im3_band2.im3_dbc | at most -35 |  |
| headroom (mV) | headroom | headroom.headroom_min_mv | at least 50 |  |
| vcm error (mV) | vcm_tracking | commonmode.vcm_error_mv | -10 to 10 |  |
| core R_B drop (mV) | bias_core | bias.core_rb_mv | none |  |
| tail (uA) | bias_tail | bias.tail_ua | none |  |
| bias vcm error (mV) | bias_vcm_tracking | bias.vcm_error_mv | -10 to 10 |  |
| core overshoot (%) | bias_settling | bias.core_kick_overshoot_pct | at most 10 |  |
| core over supply (%) | bias_core_supply | bias.core_supply_pct | at most 3 |  |
| tail over supply (%) | bias_tail_supply | bias.tail_supply_pct | at most 3 |  |
| tail overshoot (%) | tail_loop_settling | bias.tail_kick_overshoot_pct | at most 10 |  |
| tail start-up (us) | tail_loop_startup | bias.tail_startup_us | at most 10 |  |
| start-up time (us) | startup_time | startup.time_us | at most 10 |  |
| start-up current (mA) | startup_current | startup.idd_ma | at least 0.5 |  |

## Misses

None.

## Off the design target

None.

## Failures

None.

## Not run

At the common-mode crossings some benches are not run:

- bias, because the bias deck has no mixer, and signoff refuses an offset that a deck never uses.
- commonmode, because the common-mode deck sweeps cm_offset itself over 0 and +-50 mV, so a swept offset never reaches it.
- headroom, because the headroom deck sweeps cm_offset itself over 0 and +-50 mV, so a swept offset never reaches it.
