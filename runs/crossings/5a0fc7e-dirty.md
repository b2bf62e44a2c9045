# Crossings

Written by `patpoly/crossings.py`. The runs are those of commit 5a0fc7e. The table was collected afterwards with `--collect` by the parser of the next commit, which passes over the extra points of rows that carry their own `at` (hence -dirty).

Command: `make crossings CORES=6`

Commit: 5a0fc7e-dirty

Date: 2026-12-22 00:06 UTC

Netlists: schematic

Each crossing is one run of `signoff sim crossings/patpoly.toml irr im3 headroom bias startup --corner CORNER --at ... --samples 0`. The code is chosen at the crossing's process and passives, 27 C, 1.2 V and the nominal common mode, then held. Every figure is judged by signoff against the row below it. MISS marks a missed row, and FAILED a bench that gave no figure.

| crossing | process | passives | temp (C) | vdd (V) | vcm offset (mV) | irr band (dB) | irr band untrimmed (dB) | irr 30 MHz (dB) | irr 30 MHz untrimmed (dB) | gain (dB) | gain untrimmed (dB) | im3 (dBc) | headroom (mV) | vcm error (mV) | core (uA) | tail (uA) | bias vcm error (mV) | core overshoot (%) | start-up time (us) | start-up current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_bcs_m40_108 | tt | bcs | -40 | 1.08 | 0 | 62.46 | 62.41 | 63.04 | 70.06 | 4.502 | 5.453 | -44.61 | 78.3 | -3.658 | 16.04 | 75.49 | -0.0003551 | 0 | 2.37 | 1.583 |
| tt_bcs_m40_132 | tt | bcs | -40 | 1.32 | 0 | 62.46 | 62.41 | 63.04 | 70.06 | 4.621 | 5.57 | -45.13 | 86.44 | -3.031 | 16.38 | 76.67 | -0.0003831 | 0 | 1.224 | 1.61 |
| tt_bcs_85_108 | tt | bcs | 85 | 1.08 | 0 | 62.46 | 62.42 | 63.59 | 67.78 | 4.467 | 5.419 | -53.77 | 110.5 | -4.836 | 29.45 | 136.2 | -0.0007531 | 0 | 1.676 | 2.871 |
| tt_bcs_85_132 | tt | bcs | 85 | 1.32 | 0 | 62.46 | 62.42 | 63.59 | 67.78 | 4.53 | 5.477 | -54.54 | 111.2 | -3.91 | 29.97 | 138 | -0.0008124 | 0 | 1.235 | 2.913 |
| tt_wcs_m40_108 | tt | wcs | -40 | 1.08 | 0 | 62.42 | 62.43 | 63.48 | 81.21 | 3.877 | 3.008 | -44.15 | 72.99 | -3.656 | 12.4 | 58.56 | -0.0003128 | 0.0009021 | 2.45 | 1.227 |
| tt_wcs_m40_132 | tt | wcs | -40 | 1.32 | 0 | 62.42 | 62.43 | 63.48 | 81.2 | 3.999 | 3.133 | -44.69 | 80.62 | -3.028 | 12.66 | 59.44 | -0.000342 | 0 | 1.31 | 1.247 |
| tt_wcs_85_108 | tt | wcs | 85 | 1.08 | 0 | 62.42 | 62.44 | 64.23 | 74.42 | 3.691 | 2.829 | -54.06 | 99.29 | -4.756 | 22.6 | 104.6 | -0.0006407 | 0 | 1.711 | 2.205 |
| tt_wcs_85_132 | tt | wcs | 85 | 1.32 | 0 | 62.42 | 62.44 | 64.23 | 74.41 | 3.733 | 2.875 | -54.86 | 99.99 | -3.9 | 22.98 | 106 | -0.0007069 | 0 | 1.276 | 2.236 |
| ss_bcs_m40_108 | ss | bcs | -40 | 1.08 | 0 | 62.46 | 62.41 | 63.04 | 70.06 | 4.248 | 5.213 | -44.13 | 76.32 | -3.687 | 15.19 | 71.95 | -0.0001488 | 25.32 MISS | 3.926 | 1.506 |
| ss_bcs_m40_132 | ss | bcs | -40 | 1.32 | 0 | 62.46 | 62.41 | 63.04 | 70.06 | 4.389 | 5.342 | -44.68 | 84.97 | -3.046 | 15.55 | 73.22 | -0.0001594 | 0 | 1.772 | 1.535 |
| ss_bcs_85_108 | ss | bcs | 85 | 1.08 | 0 | 62.46 | 62.42 | 63.59 | 67.78 | 4.339 | 5.295 | -53.93 | 75.35 | -4.989 | 28.59 | 132.6 | -0.0002245 | 0 | 2.561 | 2.793 |
| ss_bcs_85_132 | ss | bcs | 85 | 1.32 | 0 | 62.46 | 62.42 | 63.59 | 67.78 | 4.406 | 5.355 | -54.7 | 135.7 | -3.996 | 29.15 | 134.7 | -0.0002423 | 0 | 1.744 | 2.839 |
| ss_wcs_m40_108 | ss | wcs | -40 | 1.08 | 0 | 62.44 | 62.43 | 63.5 | 81.22 | 3.652 | 2.763 | -43.54 | 71.11 | -3.683 | 11.7 | 55.64 | -0.0001327 | 16.24 MISS | 3.06 | 1.164 |
| ss_wcs_m40_132 | ss | wcs | -40 | 1.32 | 0 | 62.42 | 62.43 | 63.48 | 81.21 | 3.782 | 2.911 | -44.1 | 79.21 | -3.042 | 11.97 | 56.58 | -0.0001436 | 0.004278 | 1.968 | 1.185 |
| ss_wcs_85_108 | ss | wcs | 85 | 1.08 | 0 | 62.42 | 62.44 | 64.23 | 74.42 | 3.548 | 2.682 | -54.18 | 111.9 | -4.876 | 21.85 | 101.5 | -0.0001904 | 0 | 2.615 | 2.137 |
| ss_wcs_85_132 | ss | wcs | 85 | 1.32 | 0 | 62.42 | 62.44 | 64.23 | 74.41 | 3.593 | 2.733 | -54.95 | 125.1 | -3.978 | 22.26 | 103.1 | -0.0002113 | 0 | 1.774 | 2.172 |
| ff_bcs_m40_108 | ff | bcs | -40 | 1.08 | 0 | 62.46 | 62.41 | 63.04 | 70.06 | 4.845 | 5.791 | -44.83 | 79.72 | -3.602 | 16.72 | 78.25 | -0.0008371 | 0 | 1.519 | 1.643 |
| ff_bcs_m40_132 | ff | bcs | -40 | 1.32 | 0 | 62.46 | 62.41 | 63.04 | 70.06 | 4.95 | 5.894 | -45.29 | 87.27 | -2.992 | 17.04 | 79.35 | -0.000914 | 0 | 0.9453 | 1.668 |
| ff_bcs_85_108 | ff | bcs | 85 | 1.08 | 0 | 62.46 | 62.42 | 63.59 | 67.78 | 4.651 | 5.598 | -52.73 | 70.72 | -4.683 | 30.14 | 138.9 | -0.00227 | 0 | 1.147 | 2.931 |
| ff_bcs_85_132 | ff | bcs | 85 | 1.32 | 0 | 62.46 | 62.42 | 63.59 | 67.78 | 4.719 | 5.664 | -53.8 | 71.38 | -3.813 | 30.61 | 140.6 | -0.002455 | 0 | 0.9639 | 2.97 |
| ff_wcs_m40_108 | ff | wcs | -40 | 1.08 | 0 | 62.42 | 62.43 | 63.48 | 81.21 | 4.214 | 3.351 | -44.46 | 74.35 | -3.599 | 12.97 | 60.85 | -0.0007393 | 0 | 1.56 | 1.277 |
| ff_wcs_m40_132 | ff | wcs | -40 | 1.32 | 0 | 62.42 | 62.43 | 63.48 | 81.2 | 4.319 | 3.457 | -44.95 | 81.44 | -2.988 | 13.21 | 61.68 | -0.000823 | 0 | 0.9827 | 1.296 |
| ff_wcs_85_108 | ff | wcs | 85 | 1.08 | 0 | 62.42 | 62.44 | 64.23 | 74.42 | 3.894 | 3.037 | -53.12 | 59.71 | -4.623 | 23.19 | 107 | -0.001948 | 0 | 1.202 | 2.258 |
| ff_wcs_85_132 | ff | wcs | 85 | 1.32 | 0 | 62.42 | 62.44 | 64.23 | 74.41 | 3.941 | 3.087 | -54.22 | 60.34 | -3.806 | 23.54 | 108.3 | -0.002164 | 0 | 1.009 | 2.286 |
| tt_vcm_p50 | tt | typical | 27 | 1.2 | +50 | 62.45 | 62.45 | 63.2 | 63.2 | 4.275 | 4.275 | -50.55 | not run | not run | not run | not run | not run | not run | 2.184 | 1.951 |
| tt_vcm_m50 | tt | typical | 27 | 1.2 | -50 | 62.45 | 62.45 | 63.2 | 63.2 | 4.282 | 4.282 | -50.45 | not run | not run | not run | not run | not run | not run | 2.204 | 1.939 |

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
| start-up time (us) | startup_time | startup.time_us | at most 10 |  |
| start-up current (mA) | startup_current | startup.idd_ma | at least 0.5 |  |

## Misses

- ss_bcs_m40_108 bias_settling 25.32 %, limit at most 10
- ss_wcs_m40_108 bias_settling 16.24 %, limit at most 10

## Off the design target

None.

## Failures

None.

## Not run

At the common-mode crossings some benches are not run:

- bias, because the bias deck has no mixer, and signoff refuses an offset that a deck never uses.
- headroom, because the headroom deck sets cm_offset itself, to 0 and -50 mV, so a swept offset never reaches it.
