# Crossings

Written by `patpoly/crossings.py`.

Command: `make crossings CORES=6`

Commit: d96504c

Date: 2026-12-22 20:55 UTC

Netlists: schematic, as signoff labels a run that holds any schematic cell. Simulated from their layout's extraction: ppf_array.

Each crossing is one run of `signoff sim crossings/patpoly.toml irr irr_band2 im3 im3_band2 headroom bias startup --corner CORNER --at ... --samples 0`. The code is chosen at the crossing's process and passives, 27 C, 1.2 V and the nominal common mode, in each band at its own trim frequencies, then held. Band 2 columns come from the 40 to 80 MHz benches. Every figure is judged by signoff against the row below it. MISS marks a missed row, and FAILED a bench that gave no figure.

| crossing | process | passives | temp (C) | vdd (V) | vcm offset (mV) | irr band (dB) | irr band untrimmed (dB) | irr 30 MHz (dB) | irr 30 MHz untrimmed (dB) | gain (dB) | gain untrimmed (dB) | flatness (dB) | flatness untrimmed (dB) | band 2 irr band (dB) | band 2 irr band untrimmed (dB) | band 2 irr 60 MHz (dB) | band 2 irr 60 MHz untrimmed (dB) | band 2 gain (dB) | band 2 gain untrimmed (dB) | band 2 flatness (dB) | band 2 flatness untrimmed (dB) | im3 (dBc) | band 2 im3 (dBc) | headroom (mV) | vcm error (mV) | core (uA) | tail (uA) | bias vcm error (mV) | core overshoot (%) | core over supply (%) | tail over supply (%) | tail overshoot (%) | tail start-up (us) | start-up time (us) | start-up current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_bcs_m40_108 | tt | bcs | -40 | 1.08 | 0 | 60.52 | 59.71 | 61.51 | 63.84 | 3.487 | 2.799 | 0.4791 | 1.246 | 58.77 | 57.74 | 59.54 | 60.77 | 3.943 | 2.448 | 0.5376 | 0.8268 | -43.75 | -41.66 | 78.3 | -3.212 | 16.04 | 76.06 | -0.0004394 | 0 | 2.121 | 1.352 | 0.001062 | 2.319 | 1.387 | 1.598 |
| tt_bcs_m40_132 | tt | bcs | -40 | 1.32 | 0 | 60.53 | 59.71 | 61.51 | 63.84 | 3.651 | 2.951 | 0.4414 | 1.189 | 58.77 | 57.74 | 59.55 | 60.77 | 4.142 | 2.627 | 0.5946 | 0.7596 | -44.11 | -41.96 | 86.44 | -2.662 | 16.38 | 77.09 | -0.0004897 | 0 | 2.121 | 1.352 | 0.001277 | 1.827 | 0.9309 | 1.622 |
| tt_bcs_85_108 | tt | bcs | 85 | 1.08 | 0 | 60.55 | 59.73 | 62.15 | 62.78 | 3.437 | 2.683 | 0.4985 | 1.316 | 58.8 | 57.77 | 60.05 | 60.07 | 4.083 | 2.49 | 0.6831 | 0.7492 | -53.37 | -51.01 | 110.5 | -4.168 | 29.45 | 137.2 | -0.0008063 | 0 | 1.738 | 1.174 | 0 | 1.146 | 1.396 | 2.896 |
| tt_bcs_85_132 | tt | bcs | 85 | 1.32 | 0 | 60.56 | 59.74 | 62.16 | 62.8 | 3.577 | 2.8 | 0.4484 | 1.242 | 58.8 | 57.77 | 60.05 | 60.07 | 4.253 | 2.636 | 0.75 | 0.6758 | -53.9 | -51.42 | 111.2 | -3.387 | 29.97 | 138.8 | -0.0008884 | 0 | 1.738 | 1.174 | 0 | 0.8354 | 1.143 | 2.933 |
| tt_wcs_m40_108 | tt | wcs | -40 | 1.08 | 0 | 60.21 | 60.52 | 61.2 | 68.65 | 2.95 | 3.759 | 0.672 | 0.5832 | 58.25 | 58.76 | 59.09 | 64.76 | 2.837 | 4.421 | 0.297 | 1.039 | -42.35 | -41.36 | 72.99 | -3.213 | 12.4 | 59.02 | -0.0004211 | 0 | 2.067 | 1.28 | 0.0002116 | 2.754 | 1.453 | 1.239 |
| tt_wcs_m40_132 | tt | wcs | -40 | 1.32 | 0 | 60.21 | 60.52 | 61.2 | 68.65 | 3.125 | 3.946 | 0.6225 | 0.6294 | 58.25 | 58.76 | 59.09 | 64.74 | 3.048 | 4.644 | 0.2564 | 1.117 | -42.67 | -41.64 | 80.62 | -2.661 | 12.66 | 59.78 | -0.0004775 | 0 | 2.067 | 1.28 | 0.0004241 | 2.181 | 0.9459 | 1.257 |
| tt_wcs_85_108 | tt | wcs | 85 | 1.08 | 0 | 60.23 | 58.34 | 61.84 | 66.59 | 2.568 | 3.492 | 0.718 | 0.7581 | 58.26 | 57.05 | 59.58 | 63.43 | 2.73 | 4.405 | 0.3014 | 1.222 | -53.57 | -51.61 | 99.29 | -4.119 | 22.6 | 105.4 | -0.0007229 | 0 | 1.688 | 1.118 | 0 | 1.258 | 1.447 | 2.224 |
| tt_wcs_85_132 | tt | wcs | 85 | 1.32 | 0 | 60.23 | 58.36 | 61.85 | 66.6 | 2.68 | 3.624 | 0.6651 | 0.8091 | 58.26 | 57.04 | 59.58 | 63.42 | 2.874 | 4.568 | 0.34 | 1.295 | -54.13 | -52.09 | 99.99 | -3.387 | 22.98 | 106.6 | -0.0008168 | 0 | 1.688 | 1.118 | 0 | 0.9201 | 1.191 | 2.252 |
| ss_bcs_m40_108 | ss | bcs | -40 | 1.08 | 0 | 60.52 | 59.7 | 61.5 | 63.83 | 3.21 | 2.525 | 0.4922 | 1.27 | 58.77 | 57.74 | 59.54 | 60.77 | 3.485 | 2.044 | 0.4257 | 0.9724 | -43.19 | -41.56 | 76.32 | -3.242 | 15.19 | 72.59 | -0.0002533 | 0 | 2.368 | 1.495 | 0.001695 | 2.978 | 1.642 | 1.523 |
| ss_bcs_m40_132 | ss | bcs | -40 | 1.32 | 0 | 60.53 | 59.71 | 61.51 | 63.84 | 3.404 | 2.73 | 0.4492 | 1.193 | 58.77 | 57.74 | 59.55 | 60.77 | 3.703 | 2.34 | 0.4783 | 0.906 | -43.59 | -41.89 | 84.97 | -2.678 | 15.55 | 73.67 | -0.0002877 | 0 | 2.368 | 1.495 | 0.002123 | 2.366 | 1.06 | 1.548 |
| ss_bcs_85_108 | ss | bcs | 85 | 1.08 | 0 | 60.54 | 59.71 | 62.13 | 62.76 | 3.256 | 2.505 | 0.5151 | 1.34 | 58.8 | 57.76 | 60.04 | 60.06 | 3.913 | 2.34 | 0.6432 | 0.7726 | -53.45 | -51.17 | 75.35 | -4.296 | 28.59 | 133.7 | -0.0003209 | 0 | 1.94 | 1.314 | 0 | 1.598 | 1.772 | 2.82 |
| ss_bcs_85_132 | ss | bcs | 85 | 1.32 | 0 | 60.55 | 59.73 | 62.15 | 62.79 | 3.413 | 2.635 | 0.4587 | 1.258 | 58.8 | 57.76 | 60.05 | 60.06 | 4.093 | 2.489 | 0.7154 | 0.6929 | -54 | -51.55 | 135.7 | -3.463 | 29.15 | 135.5 | -0.0003639 | 0 | 1.94 | 1.314 | 0 | 1.164 | 1.334 | 2.861 |
| ss_wcs_m40_108 | ss | wcs | -40 | 1.08 | 0 | 60.21 | 60.55 | 61.2 | 68.69 | 2.676 | 3.512 | 0.7437 | 0.4641 | 58.25 | 58.76 | 59.09 | 64.76 | 2.575 | 3.951 | 0.3307 | 0.8823 | -41.26 | -40.9 | 71.11 | -3.243 | 11.7 | 56.16 | -0.0002585 | 0 | 2.302 | 1.404 | 0.0004221 | 3.571 | 1.748 | 1.177 |
| ss_wcs_m40_132 | ss | wcs | -40 | 1.32 | 0 | 60.21 | 60.52 | 61.2 | 68.65 | 2.936 | 3.72 | 0.6578 | 0.5231 | 58.25 | 58.76 | 59.09 | 64.74 | 2.812 | 4.289 | 0.273 | 0.9173 | -41.55 | -41.13 | 79.21 | -2.676 | 11.97 | 56.95 | -0.0002983 | 0 | 2.302 | 1.404 | 0.0006347 | 2.866 | 1.093 | 1.196 |
| ss_wcs_85_108 | ss | wcs | 85 | 1.08 | 0 | 60.23 | 58.33 | 61.84 | 66.58 | 2.365 | 3.283 | 0.7373 | 0.7255 | 58.26 | 57.06 | 59.58 | 63.44 | 2.55 | 4.202 | 0.276 | 1.157 | -53.59 | -51.68 | 111.9 | -4.226 | 21.85 | 102.4 | -0.0003096 | 0 | 1.887 | 1.254 | 0 | 1.774 | 1.832 | 2.159 |
| ss_wcs_85_132 | ss | wcs | 85 | 1.32 | 0 | 60.23 | 58.36 | 61.84 | 66.6 | 2.489 | 3.429 | 0.6797 | 0.7795 | 58.26 | 57.05 | 59.58 | 63.42 | 2.698 | 4.372 | 0.3102 | 1.237 | -54.15 | -52.13 | 125.1 | -3.457 | 22.26 | 103.7 | -0.0003601 | 0 | 1.887 | 1.254 | 0 | 1.295 | 1.382 | 2.189 |
| ff_bcs_m40_108 | ff | bcs | -40 | 1.08 | 0 | 60.53 | 59.71 | 61.51 | 63.84 | 3.841 | 3.122 | 0.473 | 1.249 | 58.77 | 57.75 | 59.54 | 60.78 | 4.355 | 2.8 | 0.6051 | 0.7933 | -44 | -41.69 | 79.72 | -3.159 | 16.72 | 78.76 | -0.0008757 | 0 | 1.91 | 1.223 | 0.0006384 | 1.739 | 1.204 | 1.657 |
| ff_bcs_m40_132 | ff | bcs | -40 | 1.32 | 0 | 60.53 | 59.71 | 61.51 | 63.85 | 3.99 | 3.256 | 0.4377 | 1.197 | 58.77 | 57.75 | 59.54 | 60.78 | 4.527 | 2.951 | 0.6538 | 0.7412 | -44.31 | -41.96 | 87.27 | -2.625 | 17.04 | 79.72 | -0.0009707 | 0 | 1.91 | 1.223 | 0.0008526 | 1.331 | 0.8975 | 1.68 |
| ff_bcs_85_108 | ff | bcs | 85 | 1.08 | 0 | 60.56 | 59.74 | 62.16 | 62.79 | 3.676 | 2.931 | 0.4863 | 1.304 | 58.8 | 57.78 | 60.05 | 60.07 | 4.305 | 2.705 | 0.711 | 0.7439 | -52.66 | -50.24 | 70.72 | -4.037 | 30.14 | 139.8 | -0.002202 | 0 | 1.561 | 1.049 | 0 | 0.7618 | 1.112 | 2.954 |
| ff_bcs_85_132 | ff | bcs | 85 | 1.32 | 0 | 60.56 | 59.74 | 62.16 | 62.8 | 3.813 | 3.047 | 0.4406 | 1.236 | 58.8 | 57.77 | 60.06 | 60.07 | 4.477 | 2.855 | 0.7747 | 0.6748 | -53.37 | -50.86 | 71.38 | -3.301 | 30.61 | 141.2 | -0.002408 | 0 | 1.561 | 1.049 | 0 | 0.574 | 0.9642 | 2.988 |
| ff_wcs_m40_108 | ff | wcs | -40 | 1.08 | 0 | 60.21 | 60.52 | 61.2 | 68.65 | 3.234 | 4.091 | 0.6622 | 0.6749 | 58.25 | 58.76 | 59.08 | 64.75 | 3.189 | 4.818 | 0.2798 | 1.126 | -43.11 | -41.58 | 74.35 | -3.159 | 12.97 | 61.26 | -0.0008072 | 0 | 1.864 | 1.166 | 0.0002121 | 2.038 | 1.244 | 1.288 |
| ff_wcs_m40_132 | ff | wcs | -40 | 1.32 | 0 | 60.21 | 60.52 | 61.2 | 68.65 | 3.387 | 4.255 | 0.6189 | 0.7166 | 58.25 | 58.76 | 59.08 | 64.74 | 3.351 | 5.004 | 0.2739 | 1.188 | -43.41 | -41.89 | 81.44 | -2.622 | 13.21 | 61.98 | -0.0009134 | 0 | 1.864 | 1.166 | 0.0002125 | 1.559 | 0.9178 | 1.305 |
| ff_wcs_85_108 | ff | wcs | 85 | 1.08 | 0 | 60.23 | 58.35 | 61.85 | 66.6 | 2.856 | 3.777 | 0.712 | 0.7823 | 58.27 | 57.03 | 59.59 | 63.42 | 2.987 | 4.673 | 0.3225 | 1.268 | -53.03 | -51 | 59.71 | -4.001 | 23.19 | 107.7 | -0.001931 | 0 | 1.514 | 0.9977 | 0 | 0.8403 | 1.157 | 2.275 |
| ff_wcs_85_132 | ff | wcs | 85 | 1.32 | 0 | 60.24 | 58.36 | 61.85 | 66.6 | 2.968 | 3.906 | 0.6624 | 0.831 | 58.27 | 57.02 | 59.59 | 63.41 | 3.136 | 4.838 | 0.36 | 1.337 | -53.77 | -51.64 | 60.34 | -3.302 | 23.54 | 108.8 | -0.002167 | 0 | 1.514 | 0.9977 | 0 | 0.6444 | 1.011 | 2.301 |
| tt_vcm_p50 | tt | typical | 27 | 1.2 | +50 | 60.34 | 60.34 | 61.28 | 61.28 | 3.129 | 3.129 | 0.6047 | 0.6047 | 58.49 | 58.49 | 59.27 | 59.27 | 3.472 | 3.472 | 0.4216 | 0.4216 | -49.81 | -47.7 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.371 | 1.967 |
| tt_vcm_m50 | tt | typical | 27 | 1.2 | -50 | 60.34 | 60.34 | 61.28 | 61.28 | 3.112 | 3.112 | 0.6168 | 0.6168 | 58.49 | 58.49 | 59.27 | 59.27 | 3.484 | 3.484 | 0.4207 | 0.4207 | -49.79 | -47.61 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.378 | 1.955 |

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
