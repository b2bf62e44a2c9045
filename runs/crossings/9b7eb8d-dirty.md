# Crossings

Written by `patpoly/crossings.py`. The runs are those of commit 9b7eb8d. The table was collected afterwards with `--collect` by the record writer of the next commit, which also names the cells simulated from their extraction (hence -dirty).

Command: `make crossings CORES=7`

Commit: 9b7eb8d-dirty

Date: 2026-12-22 01:24 UTC

Netlists: schematic, as signoff labels a run that holds any schematic cell. Simulated from their layout's extraction: ppf_array.

Each crossing is one run of `signoff sim crossings/patpoly.toml irr im3 headroom bias startup --corner CORNER --at ... --samples 0`. The code is chosen at the crossing's process and passives, 27 C, 1.2 V and the nominal common mode, then held. Every figure is judged by signoff against the row below it. MISS marks a missed row, and FAILED a bench that gave no figure.

| crossing | process | passives | temp (C) | vdd (V) | vcm offset (mV) | irr band (dB) | irr band untrimmed (dB) | irr 30 MHz (dB) | irr 30 MHz untrimmed (dB) | gain (dB) | gain untrimmed (dB) | im3 (dBc) | headroom (mV) | vcm error (mV) | core (uA) | tail (uA) | bias vcm error (mV) | core overshoot (%) | core over supply (%) | tail over supply (%) | tail overshoot (%) | tail start-up (us) | start-up time (us) | start-up current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_bcs_m40_108 | tt | bcs | -40 | 1.08 | 0 | 61.69 | 61.54 | 62.54 | 66.14 | 3.953 | 4.815 | -45.41 | 78.3 | -3.685 | 16.04 | 76.12 | -0.0003565 | 0 | 2.12 | 1.345 | 0.001061 | 2.317 | 1.366 | 1.599 |
| tt_bcs_m40_132 | tt | bcs | -40 | 1.32 | 0 | 61.69 | 61.54 | 62.54 | 66.14 | 4.052 | 4.912 | -45.91 | 86.44 | -3.047 | 16.38 | 77.14 | -0.0003834 | 0 | 2.12 | 1.345 | 0.001276 | 1.828 | 0.9232 | 1.623 |
| tt_bcs_85_108 | tt | bcs | 85 | 1.08 | 0 | 61.69 | 61.55 | 63.16 | 64.78 | 3.91 | 4.769 | -54.56 | 110.5 | -4.879 | 29.45 | 137.3 | -0.0007581 | 0 | 1.738 | 1.161 | 0 | 1.145 | 1.404 | 2.899 |
| tt_bcs_85_132 | tt | bcs | 85 | 1.32 | 0 | 61.69 | 61.55 | 63.16 | 64.78 | 3.955 | 4.809 | -55.32 | 111.2 | -3.933 | 29.97 | 138.9 | -0.0008155 | 0 | 1.738 | 1.161 | 0 | 0.8351 | 1.143 | 2.936 |
| tt_wcs_m40_108 | tt | wcs | -40 | 1.08 | 0 | 61.58 | 61.7 | 63.05 | 70.91 | 3.126 | 2.35 | -45.18 | 72.99 | -3.684 | 12.4 | 59.07 | -0.0003136 | 0 | 2.067 | 1.274 | 0.0002115 | 2.753 | 1.426 | 1.24 |
| tt_wcs_m40_132 | tt | wcs | -40 | 1.32 | 0 | 61.58 | 61.7 | 63.05 | 70.91 | 3.226 | 2.452 | -45.69 | 80.62 | -3.045 | 12.66 | 59.82 | -0.0003418 | 0 | 2.067 | 1.274 | 0.0002119 | 2.183 | 0.9427 | 1.258 |
| tt_wcs_85_108 | tt | wcs | 85 | 1.08 | 0 | 61.58 | 58.9 | 63.88 | 68.4 | 2.926 | 2.16 | -55.07 | 99.29 | -4.796 | 22.6 | 105.5 | -0.0006438 | 0 | 1.688 | 1.107 | 0 | 1.257 | 1.448 | 2.226 |
| tt_wcs_85_132 | tt | wcs | 85 | 1.32 | 0 | 61.58 | 58.89 | 63.88 | 68.4 | 2.949 | 2.187 | -55.85 | 99.99 | -3.922 | 22.98 | 106.7 | -0.0007084 | 0 | 1.688 | 1.107 | 0 | 0.92 | 1.191 | 2.254 |
| ss_bcs_m40_108 | ss | bcs | -40 | 1.08 | 0 | 61.69 | 61.54 | 62.54 | 66.14 | 3.707 | 4.573 | -44.93 | 76.32 | -3.717 | 15.19 | 72.64 | -0.0001493 | 0 | 2.368 | 1.488 | 0.001694 | 2.976 | 1.544 | 1.524 |
| ss_bcs_m40_132 | ss | bcs | -40 | 1.32 | 0 | 61.69 | 61.54 | 62.54 | 66.14 | 3.823 | 4.686 | -45.46 | 84.97 | -3.064 | 15.55 | 73.72 | -0.0001594 | 0 | 2.368 | 1.488 | 0.002122 | 2.367 | 0.971 | 1.549 |
| ss_bcs_85_108 | ss | bcs | 85 | 1.08 | 0 | 61.69 | 61.54 | 63.16 | 64.78 | 3.789 | 4.652 | -54.7 | 75.35 | -5.041 | 28.59 | 133.8 | -0.0002251 | 0 | 1.94 | 1.299 | 0 | 1.597 | 1.778 | 2.823 |
| ss_bcs_85_132 | ss | bcs | 85 | 1.32 | 0 | 61.69 | 61.55 | 63.16 | 64.78 | 3.834 | 4.69 | -55.47 | 135.7 | -4.021 | 29.15 | 135.6 | -0.0002422 | 0 | 1.94 | 1.299 | 0 | 1.163 | 1.344 | 2.863 |
| ss_wcs_m40_108 | ss | wcs | -40 | 1.08 | 0 | 61.58 | 61.7 | 63.05 | 70.91 | 2.893 | 2.112 | -44.57 | 71.11 | -3.716 | 11.7 | 56.2 | -0.000133 | 0 | 2.302 | 1.397 | 0.0004218 | 3.571 | 1.618 | 1.178 |
| ss_wcs_m40_132 | ss | wcs | -40 | 1.32 | 0 | 61.58 | 61.7 | 63.05 | 70.91 | 3.011 | 2.233 | -45.1 | 79.21 | -3.061 | 11.97 | 56.98 | -0.0001435 | 0 | 2.302 | 1.397 | 0.0006343 | 2.869 | 0.9825 | 1.196 |
| ss_wcs_85_108 | ss | wcs | 85 | 1.08 | 0 | 61.58 | 58.9 | 63.88 | 68.4 | 2.79 | 2.02 | -55.18 | 111.9 | -4.922 | 21.85 | 102.5 | -0.0001903 | 0 | 1.887 | 1.242 | 0 | 1.772 | 1.839 | 2.161 |
| ss_wcs_85_132 | ss | wcs | 85 | 1.32 | 0 | 61.58 | 58.9 | 63.88 | 68.4 | 2.812 | 2.048 | -55.92 | 125.1 | -4.003 | 22.26 | 103.8 | -0.0002108 | 0 | 1.887 | 1.242 | 0 | 1.294 | 1.382 | 2.19 |
| ff_bcs_m40_108 | ff | bcs | -40 | 1.08 | 0 | 61.69 | 61.54 | 62.54 | 66.14 | 4.29 | 5.148 | -45.62 | 79.72 | -3.626 | 16.72 | 78.82 | -0.0008403 | 0 | 1.91 | 1.217 | 0.0008506 | 1.737 | 1.202 | 1.658 |
| ff_bcs_m40_132 | ff | bcs | -40 | 1.32 | 0 | 61.69 | 61.54 | 62.55 | 66.14 | 4.378 | 5.234 | -46.07 | 87.27 | -3.007 | 17.04 | 79.78 | -0.0009151 | 0 | 1.91 | 1.217 | 0.0008521 | 1.332 | 0.8935 | 1.681 |
| ff_bcs_85_108 | ff | bcs | 85 | 1.08 | 0 | 61.69 | 61.55 | 63.16 | 64.78 | 4.089 | 4.944 | -53.55 | 70.72 | -4.719 | 30.14 | 139.9 | -0.002287 | 0 | 1.561 | 1.037 | 0.002153 | 0.7625 | 1.11 | 2.957 |
| ff_bcs_85_132 | ff | bcs | 85 | 1.32 | 0 | 61.69 | 61.55 | 63.16 | 64.78 | 4.142 | 4.994 | -54.6 | 71.38 | -3.833 | 30.61 | 141.4 | -0.002467 | 0 | 1.561 | 1.037 | 0 | 0.5755 | 0.9702 | 2.99 |
| ff_wcs_m40_108 | ff | wcs | -40 | 1.08 | 0 | 61.58 | 61.7 | 63.05 | 70.91 | 3.457 | 2.686 | -45.48 | 74.35 | -3.624 | 12.97 | 61.31 | -0.0007408 | 0 | 1.865 | 1.16 | 0 | 2.037 | 1.239 | 1.289 |
| ff_wcs_m40_132 | ff | wcs | -40 | 1.32 | 0 | 61.58 | 61.7 | 63.05 | 70.9 | 3.545 | 2.775 | -45.95 | 81.44 | -3.003 | 13.21 | 62.02 | -0.0008224 | 0 | 1.865 | 1.16 | 0.0002124 | 1.561 | 0.9233 | 1.306 |
| ff_wcs_85_108 | ff | wcs | 85 | 1.08 | 0 | 61.58 | 58.89 | 63.88 | 68.4 | 3.124 | 2.363 | -54.18 | 59.71 | -4.657 | 23.19 | 107.8 | -0.00196 | 0 | 1.514 | 0.9871 | 0 | 0.8415 | 1.156 | 2.278 |
| ff_wcs_85_132 | ff | wcs | 85 | 1.32 | 0 | 61.58 | 58.89 | 63.88 | 68.4 | 3.156 | 2.397 | -55.24 | 60.34 | -3.827 | 23.54 | 108.9 | -0.002172 | 0 | 1.514 | 0.9871 | 0 | 0.6463 | 1.008 | 2.303 |
| tt_vcm_p50 | tt | typical | 27 | 1.2 | +50 | 61.63 | 61.63 | 62.73 | 62.73 | 3.6 | 3.6 | -51.44 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.38 | 1.968 |
| tt_vcm_m50 | tt | typical | 27 | 1.2 | -50 | 61.63 | 61.63 | 62.73 | 62.73 | 3.607 | 3.607 | -51.35 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.379 | 1.957 |

## Rows

| column | row | figure | limit | design target |
|---|---|---|---|---|
| irr band (dB) | irr_band | irr.irr_min_db | at least 40 |  |
| irr band untrimmed (dB) | irr_band_untrimmed | irr.irr_min_untrimmed_db | none |  |
| irr 30 MHz (dB) | irr_30m | irr.irr_30m_db | none |  |
| irr 30 MHz untrimmed (dB) | irr_30m_untrimmed | irr.irr_30m_untrimmed_db | none |  |
| gain (dB) | gain | irr.gain_30m_db | 0 to 6 | 1 to 5 |
| gain untrimmed (dB) | gain_untrimmed | irr.gain_30m_untrimmed_db | none |  |
| im3 (dBc) | im3 | im3.im3_dbc | at most -35 |  |
| headroom (mV) | headroom | headroom.headroom_min_mv | at least 50 |  |
| vcm error (mV) | vcm_tracking | headroom.vcm_error_mv | -10 to 10 |  |
| core (uA) | bias_core | bias.core_ua | none |  |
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
- headroom, because the headroom deck sweeps cm_offset itself over 0 and +-50 mV, so a swept offset never reaches it.
