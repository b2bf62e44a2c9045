# Crossings

Written by `patpoly/crossings.py`.

Command: `make crossings CORES=5`

Commit: 752d9c8

Date: 2026-12-22 07:41 UTC

Netlists: schematic, as signoff labels a run that holds any schematic cell. Simulated from their layout's extraction: ppf_array.

Each crossing is one run of `signoff sim crossings/patpoly.toml irr im3 headroom bias startup --corner CORNER --at ... --samples 0`. The code is chosen at the crossing's process and passives, 27 C, 1.2 V and the nominal common mode, then held. Every figure is judged by signoff against the row below it. MISS marks a missed row, and FAILED a bench that gave no figure.

| crossing | process | passives | temp (C) | vdd (V) | vcm offset (mV) | irr band (dB) | irr band untrimmed (dB) | irr 30 MHz (dB) | irr 30 MHz untrimmed (dB) | gain (dB) | gain untrimmed (dB) | flatness (dB) | flatness untrimmed (dB) | im3 (dBc) | headroom (mV) | vcm error (mV) | core (uA) | tail (uA) | bias vcm error (mV) | core overshoot (%) | core over supply (%) | tail over supply (%) | tail overshoot (%) | tail start-up (us) | start-up time (us) | start-up current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_bcs_m40_108 | tt | bcs | -40 | 1.08 | 0 | 60.58 | 59.95 | 61.38 | 63.82 | 3.784 | 3.266 | 0.5523 | 1.268 | -43.68 | 78.3 | -3.212 | 16.04 | 76.06 | -0.0003173 | 0 | 2.12 | 1.352 | 0.001062 | 2.319 | 1.366 | 1.598 |
| tt_bcs_m40_132 | tt | bcs | -40 | 1.32 | 0 | 60.58 | 59.95 | 61.39 | 63.82 | 3.926 | 3.395 | 0.5162 | 1.221 | -44.07 | 86.44 | -2.662 | 16.38 | 77.09 | -0.0003418 | 0 | 2.12 | 1.352 | 0.001277 | 1.827 | 0.9228 | 1.622 |
| tt_bcs_85_108 | tt | bcs | 85 | 1.08 | 0 | 60.6 | 59.98 | 61.98 | 62.81 | 3.87 | 3.327 | 0.5265 | 1.248 | -53.07 | 110.5 | -4.168 | 29.45 | 137.2 | -0.0006778 | 0 | 1.738 | 1.175 | 0 | 1.146 | 1.396 | 2.896 |
| tt_bcs_85_132 | tt | bcs | 85 | 1.32 | 0 | 60.6 | 59.98 | 61.98 | 62.81 | 3.976 | 3.414 | 0.4806 | 1.186 | -53.58 | 111.2 | -3.387 | 29.97 | 138.8 | -0.0007311 | 0 | 1.738 | 1.175 | 0 | 0.8354 | 1.143 | 2.933 |
| tt_wcs_m40_108 | tt | wcs | -40 | 1.08 | 0 | 60.52 | 60.65 | 67.02 | 68.26 | 3.538 | 3.894 | 0.4865 | 0.547 | -42.27 | 72.99 | -3.214 | 12.4 | 59.02 | -0.0002792 | 0 | 2.067 | 1.281 | 0.0002116 | 2.754 | 1.417 | 1.239 |
| tt_wcs_m40_132 | tt | wcs | -40 | 1.32 | 0 | 60.52 | 60.65 | 67.02 | 68.25 | 3.694 | 4.056 | 0.4518 | 0.5847 | -42.63 | 80.62 | -2.661 | 12.66 | 59.78 | -0.0003048 | 0 | 2.067 | 1.281 | 0.0002121 | 2.181 | 0.9413 | 1.257 |
| tt_wcs_85_108 | tt | wcs | 85 | 1.08 | 0 | 60.54 | 58.19 | 69.28 | 66.32 | 3.484 | 3.857 | 0.4566 | 0.6256 | -52.32 | 99.29 | -4.119 | 22.6 | 105.4 | -0.0005767 | 0 | 1.688 | 1.118 | 0 | 1.258 | 1.447 | 2.224 |
| tt_wcs_85_132 | tt | wcs | 85 | 1.32 | 0 | 60.54 | 58.19 | 69.28 | 66.32 | 3.58 | 3.961 | 0.4171 | 0.6708 | -52.86 | 99.99 | -3.387 | 22.98 | 106.6 | -0.0006367 | 0 | 1.688 | 1.118 | 0 | 0.9201 | 1.191 | 2.252 |
| ss_bcs_m40_108 | ss | bcs | -40 | 1.08 | 0 | 60.57 | 59.95 | 61.38 | 63.82 | 3.509 | 2.999 | 0.5644 | 1.28 | -43.26 | 76.32 | -3.242 | 15.19 | 72.59 | -0.0001328 | 0 | 2.368 | 1.494 | 0.001695 | 2.978 | 1.541 | 1.523 |
| ss_bcs_m40_132 | ss | bcs | -40 | 1.32 | 0 | 60.57 | 59.95 | 61.38 | 63.82 | 3.668 | 3.145 | 0.5265 | 1.231 | -43.68 | 84.97 | -2.678 | 15.55 | 73.67 | -0.000142 | 0 | 2.368 | 1.494 | 0.001911 | 2.366 | 0.9722 | 1.548 |
| ss_bcs_85_108 | ss | bcs | 85 | 1.08 | 0 | 60.6 | 59.98 | 61.98 | 62.81 | 3.72 | 3.182 | 0.5358 | 1.258 | -53.2 | 75.35 | -4.296 | 28.59 | 133.7 | -0.000201 | 0 | 1.94 | 1.314 | 0 | 1.598 | 1.772 | 2.82 |
| ss_bcs_85_132 | ss | bcs | 85 | 1.32 | 0 | 60.6 | 59.98 | 61.98 | 62.81 | 3.829 | 3.269 | 0.4866 | 1.193 | -53.68 | 135.7 | -3.463 | 29.15 | 135.5 | -0.0002175 | 0 | 1.94 | 1.314 | 0 | 1.164 | 1.335 | 2.861 |
| ss_wcs_m40_108 | ss | wcs | -40 | 1.08 | 0 | 60.52 | 60.65 | 67.02 | 68.26 | 3.267 | 3.619 | 0.5002 | 0.5196 | -41.73 | 71.11 | -3.243 | 11.7 | 56.16 | -0.0001184 | 0 | 2.302 | 1.404 | 0.0004221 | 3.572 | 1.616 | 1.177 |
| ss_wcs_m40_132 | ss | wcs | -40 | 1.32 | 0 | 60.51 | 60.65 | 67.02 | 68.26 | 3.443 | 3.801 | 0.4633 | 0.5591 | -42.12 | 79.21 | -2.676 | 11.97 | 56.95 | -0.0001278 | 0 | 2.302 | 1.404 | 0.0006347 | 2.866 | 0.9819 | 1.196 |
| ss_wcs_85_108 | ss | wcs | 85 | 1.08 | 0 | 60.54 | 58.2 | 69.29 | 66.32 | 3.31 | 3.679 | 0.4671 | 0.603 | -52.38 | 111.9 | -4.226 | 21.85 | 102.4 | -0.0001711 | 0 | 1.887 | 1.254 | 0 | 1.774 | 1.832 | 2.159 |
| ss_wcs_85_132 | ss | wcs | 85 | 1.32 | 0 | 60.54 | 58.19 | 69.28 | 66.32 | 3.409 | 3.787 | 0.4253 | 0.6501 | -52.89 | 125.1 | -3.457 | 22.26 | 103.7 | -0.0001897 | 0 | 1.887 | 1.254 | 0 | 1.295 | 1.382 | 2.189 |
| ff_bcs_m40_108 | ff | bcs | -40 | 1.08 | 0 | 60.58 | 59.95 | 61.39 | 63.83 | 4.154 | 3.627 | 0.5397 | 1.255 | -43.83 | 79.72 | -3.16 | 16.72 | 78.76 | -0.0007487 | 0 | 1.91 | 1.223 | 0.0008511 | 1.739 | 1.201 | 1.657 |
| ff_bcs_m40_132 | ff | bcs | -40 | 1.32 | 0 | 60.58 | 59.95 | 61.39 | 63.82 | 4.284 | 3.745 | 0.5054 | 1.21 | -44.17 | 87.27 | -2.626 | 17.04 | 79.72 | -0.000817 | 0 | 1.91 | 1.223 | 0.0008526 | 1.331 | 0.8911 | 1.679 |
| ff_bcs_85_108 | ff | bcs | 85 | 1.08 | 0 | 60.61 | 59.99 | 61.98 | 62.81 | 4.082 | 3.542 | 0.5199 | 1.246 | -52.3 | 70.72 | -4.038 | 30.14 | 139.8 | -0.002043 | 0 | 1.561 | 1.049 | 0.002155 | 0.7618 | 1.112 | 2.954 |
| ff_bcs_85_132 | ff | bcs | 85 | 1.32 | 0 | 60.61 | 59.99 | 61.98 | 62.81 | 4.194 | 3.637 | 0.4764 | 1.187 | -53.03 | 71.38 | -3.302 | 30.61 | 141.2 | -0.002213 | 0 | 1.561 | 1.049 | 0.002159 | 0.574 | 0.9647 | 2.988 |
| ff_wcs_m40_108 | ff | wcs | -40 | 1.08 | 0 | 60.52 | 60.65 | 67.02 | 68.25 | 3.913 | 4.275 | 0.4717 | 0.5782 | -42.48 | 74.35 | -3.16 | 12.97 | 61.26 | -0.0006608 | 0 | 1.865 | 1.166 | 0.0002121 | 2.038 | 1.24 | 1.288 |
| ff_wcs_m40_132 | ff | wcs | -40 | 1.32 | 0 | 60.52 | 60.65 | 67.02 | 68.25 | 4.054 | 4.422 | 0.439 | 0.6147 | -42.82 | 81.44 | -2.624 | 13.21 | 61.98 | -0.0007351 | 0 | 1.865 | 1.166 | 0.0002125 | 1.559 | 0.9224 | 1.305 |
| ff_wcs_85_108 | ff | wcs | 85 | 1.08 | 0 | 60.54 | 58.19 | 69.28 | 66.32 | 3.739 | 4.112 | 0.4522 | 0.6434 | -51.71 | 59.71 | -4.002 | 23.19 | 107.7 | -0.001757 | 0 | 1.514 | 0.9977 | 0 | 0.8403 | 1.156 | 2.275 |
| ff_wcs_85_132 | ff | wcs | 85 | 1.32 | 0 | 60.54 | 58.19 | 69.28 | 66.32 | 3.839 | 4.22 | 0.4144 | 0.6872 | -52.44 | 60.34 | -3.305 | 23.54 | 108.8 | -0.001954 | 0 | 1.514 | 0.9977 | 0 | 0.6444 | 1.012 | 2.301 |
| tt_vcm_p50 | tt | typical | 27 | 1.2 | +50 | 60.47 | 60.47 | 61.49 | 61.49 | 3.567 | 3.567 | 0.6553 | 0.6553 | -49.51 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.372 | 1.967 |
| tt_vcm_m50 | tt | typical | 27 | 1.2 | -50 | 60.47 | 60.47 | 61.49 | 61.49 | 3.571 | 3.571 | 0.6593 | 0.6593 | -49.42 | not run | not run | not run | not run | not run | not run | not run | not run | not run | not run | 1.371 | 1.955 |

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
