# Trim yield on the model

Made by `make yield` (patpoly/dies.py) on commit c8c9bf3, 2026-12-22, model die seed 1, 1000 dies at each corner in each band. The simulations were:

- `signoff sim yield/patpoly.toml blocks --corner tt --samples 30 -j 2 --out build/yield/blocks`
- `signoff sim yield/patpoly.toml irr --corner tt --samples 30 -j 2 --out build/yield/irr`
- `signoff sim yield/patpoly.toml irr_band2 --corner tt --samples 30 -j 2 --out build/yield/irr_band2`
- `signoff sim yield/patpoly.toml dies --corner tt,slow_cold,fast_hot,slow_hot --samples 0 -j 2 --out build/yield/dies`

Every die keeps its unit deviations in both bands, each scaled by the band's own sigmas, because the resistors and pairs are the same devices and the second band's capacitors are half of the first band's.

## Mismatch sigmas

From the 30 mismatch samples of the blocks bench at tt (the kit's mismatch libraries), each value taken against its own sample's mean over the like items. In the second band the capacitance is the half of each bank that stays on, and the pairs run with the reduced boost.

| item | 20 to 40 MHz | 40 to 80 MHz |
|---|---|---|
| arm resistance, network 1 | 0.094 % | 0.094 % |
| arm resistance, network 2 | 0.168 % | 0.168 % |
| arm resistance, network 3 | 0.181 % | 0.181 % |
| arm resistance, network 4 | 0.195 % | 0.195 % |
| arm capacitance at code 4, network 1 | 0.048 % | 0.071 % |
| arm capacitance at code 4, network 2 | 0.037 % | 0.051 % |
| arm capacitance at code 4, network 3 | 0.027 % | 0.042 % |
| arm capacitance at code 4, network 4 | 0.058 % | 0.087 % |
| pair open-circuit gain, magnitude | 0.320 % | 0.317 % |
| pair open-circuit gain, phase | 1.045 mrad | 1.244 mrad |

## Model spread against the transistors

Image rejection at the band's centre at tt after trim, the transistors' 30 mismatch samples (irr and irr_band2 benches) beside the model's dies. The two are different draws, so their spreads are compared, not their samples.

| band | at (MHz) | source | samples | mean (dB) | sigma (dB) | worst (dB) |
|---|---|---|---|---|---|---|
| 20 to 40 MHz | 30 | transistors | 30 | 61.2 | 1.6 | 58.0 |
| 20 to 40 MHz | 30 | model | 1000 | 60.8 | 1.5 | 56.3 |
| 40 to 80 MHz | 60 | transistors | 30 | 59.7 | 1.6 | 56.3 |
| 40 to 80 MHz | 60 | model | 1000 | 59.0 | 1.3 | 55.0 |

In 20 to 40 MHz, 4.1 % of the model's dies fall at or below the transistors' worst sample (58.0 dB), where 1 of 30 (3.3 %) would match the transistors' own share. In 40 to 80 MHz, 2.8 % of the model's dies fall at or below the transistors' worst sample (56.3 dB), where 1 of 30 (3.3 %) would match the transistors' own share.

## Yield of the 40 dB band row

Each die is trimmed by the tester procedure at the corner's process, 27 C and 1.2 V in its band, and the code is held at the corner's supply and temperature. Untrimmed means code 4.

| band | corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | most trials | largest trim loss (dB) | trim loss over 1 dB | codes chosen (0 to 7) |
|---|---|---|---|---|---|---|---|---|---|
| 20 to 40 MHz | tt | 100.0 % | 100.0 % | 53.2 | 51.6 | 3 | 3.61 | 36.4 % | 0 0 0 68 932 0 0 0 |
| 20 to 40 MHz | slow_cold | 100.0 % | 100.0 % | 51.7 | 54.1 | 3 | 3.81 | 39.9 % | 0 0 0 0 0 3 997 0 |
| 20 to 40 MHz | fast_hot | 100.0 % | 100.0 % | 52.1 | 50.4 | 4 | 3.12 | 24.9 % | 5 995 0 0 0 0 0 0 |
| 20 to 40 MHz | slow_hot | 100.0 % | 100.0 % | 52.1 | 50.4 | 4 | 3.10 | 25.1 % | 5 995 0 0 0 0 0 0 |
| 40 to 80 MHz | tt | 100.0 % | 100.0 % | 52.1 | 50.8 | 3 | 3.24 | 34.8 % | 0 0 0 55 945 0 0 0 |
| 40 to 80 MHz | slow_cold | 100.0 % | 100.0 % | 50.8 | 52.8 | 3 | 3.45 | 35.9 % | 0 0 0 0 0 29 971 0 |
| 40 to 80 MHz | fast_hot | 100.0 % | 100.0 % | 51.2 | 49.7 | 4 | 2.86 | 24.3 % | 16 984 0 0 0 0 0 0 |
| 40 to 80 MHz | slow_hot | 100.0 % | 100.0 % | 51.2 | 49.7 | 4 | 2.84 | 24.3 % | 16 984 0 0 0 0 0 0 |

The trim loss is the best band minimum over the eight codes less the chosen code's. The tester measures at two frequencies of the band only (22 and 38 MHz, 44 and 76 MHz), so on a mismatched die it does not see where the converted image sets the band minimum, and a neighbouring code can be a few dB better. The chosen code still meets the band row on every die above.

## Where the image converts

Image converted into the wanted sequence at the band's centre after trim, relative to the wanted, with each die's mismatch confined to one stage (its network's arms and its two pairs). Median over the dies, and the share of dies in which that stage converts the most.

| band | corner | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|---|
| 20 to 40 MHz | tt | -70.7 dB, 65 % | -72.6 dB, 19 % | -72.6 dB, 9 % | -72.6 dB, 7 % |
| 20 to 40 MHz | slow_cold | -70.1 dB, 64 % | -72.0 dB, 19 % | -72.0 dB, 9 % | -72.0 dB, 7 % |
| 20 to 40 MHz | fast_hot | -71.3 dB, 67 % | -73.5 dB, 18 % | -73.5 dB, 8 % | -73.5 dB, 7 % |
| 20 to 40 MHz | slow_hot | -71.2 dB, 66 % | -73.4 dB, 18 % | -73.5 dB, 8 % | -73.5 dB, 7 % |
| 40 to 80 MHz | tt | -66.3 dB, 55 % | -66.8 dB, 24 % | -66.8 dB, 11 % | -66.8 dB, 9 % |
| 40 to 80 MHz | slow_cold | -65.7 dB, 54 % | -66.1 dB, 25 % | -66.1 dB, 11 % | -66.1 dB, 10 % |
| 40 to 80 MHz | fast_hot | -67.0 dB, 56 % | -67.6 dB, 24 % | -67.6 dB, 11 % | -67.6 dB, 9 % |
| 40 to 80 MHz | slow_hot | -67.0 dB, 56 % | -67.6 dB, 24 % | -67.6 dB, 11 % | -67.6 dB, 9 % |

## Worst dies

Every corner and band draws the same 1000 dies from the same seed. For the worst die of each corner, the stage that converts the most is named with its own deviations (R and C of each arm, then each pair's gain).

- 20 to 40 MHz, tt: die 776, code 4, band 53.2 dB trimmed and 53.2 dB untrimmed, 30 MHz 56.7 dB. Converted image by stage -61.9, -72.3, -72.5, -72.6 dB. Stage 1: ip R +0.04 % C -0.010 %, qp R -0.03 % C -0.015 %, in R +0.03 % C +0.002 %, qn R -0.19 % C -0.014 %, pairs I -0.26 % +1.33 mrad, Q +0.56 % +0.61 mrad.
- 20 to 40 MHz, slow_cold: die 332, code 6, band 51.7 dB trimmed and 54.1 dB untrimmed, 30 MHz 56.3 dB. Converted image by stage -61.3, -71.2, -71.9, -72.0 dB. Stage 1: ip R +0.09 % C +0.100 %, qp R -0.00 % C -0.032 %, in R -0.09 % C +0.055 %, qn R -0.01 % C -0.039 %, pairs I -0.45 % +1.79 mrad, Q +0.67 % -0.93 mrad.
- 20 to 40 MHz, fast_hot: die 332, code 1, band 52.1 dB trimmed and 50.5 dB untrimmed, 30 MHz 57.1 dB. Converted image by stage -62.1, -72.6, -73.4, -73.5 dB. Stage 1: ip R +0.09 % C +0.100 %, qp R -0.00 % C -0.032 %, in R -0.09 % C +0.055 %, qn R -0.01 % C -0.039 %, pairs I -0.45 % +1.79 mrad, Q +0.67 % -0.93 mrad.
- 20 to 40 MHz, slow_hot: die 332, code 1, band 52.1 dB trimmed and 50.5 dB untrimmed, 30 MHz 57.1 dB. Converted image by stage -62.1, -72.6, -73.4, -73.4 dB. Stage 1: ip R +0.09 % C +0.100 %, qp R -0.00 % C -0.032 %, in R -0.09 % C +0.055 %, qn R -0.01 % C -0.039 %, pairs I -0.45 % +1.79 mrad, Q +0.67 % -0.93 mrad.
- 40 to 80 MHz, tt: die 308, code 4, band 52.1 dB trimmed and 52.1 dB untrimmed, 60 MHz 55.9 dB. Converted image by stage -60.1, -67.1, -66.7, -66.7 dB. Stage 1: ip R +0.01 % C +0.007 %, qp R -0.17 % C +0.144 %, in R +0.06 % C +0.059 %, qn R +0.04 % C -0.179 %, pairs I -0.21 % +1.64 mrad, Q +0.74 % +0.09 mrad.
- 40 to 80 MHz, slow_cold: die 332, code 6, band 50.8 dB trimmed and 53.0 dB untrimmed, 60 MHz 54.9 dB. Converted image by stage -58.9, -65.7, -66.1, -66.1 dB. Stage 1: ip R +0.09 % C +0.147 %, qp R -0.00 % C -0.047 %, in R -0.09 % C +0.080 %, qn R -0.01 % C -0.057 %, pairs I -0.44 % +2.13 mrad, Q +0.67 % -1.10 mrad.
- 40 to 80 MHz, fast_hot: die 332, code 1, band 51.2 dB trimmed and 49.7 dB untrimmed, 60 MHz 55.6 dB. Converted image by stage -59.6, -67.2, -67.6, -67.6 dB. Stage 1: ip R +0.09 % C +0.147 %, qp R -0.00 % C -0.047 %, in R -0.09 % C +0.080 %, qn R -0.01 % C -0.057 %, pairs I -0.44 % +2.13 mrad, Q +0.67 % -1.10 mrad.
- 40 to 80 MHz, slow_hot: die 332, code 1, band 51.2 dB trimmed and 49.7 dB untrimmed, 60 MHz 55.6 dB. Converted image by stage -59.6, -67.1, -67.5, -67.6 dB. Stage 1: ip R +0.09 % C +0.147 %, qp R -0.00 % C -0.047 %, in R -0.09 % C +0.080 %, qn R -0.01 % C -0.057 %, pairs I -0.44 % +2.13 mrad, Q +0.67 % -1.10 mrad.
