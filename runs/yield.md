# Trim yield on the model

Made by `make yield` (patpoly/dies.py) on commit 51ecb68, 2026-12-23, model die seed 1, 1000 dies at each corner in each band. The simulations were:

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
| arm resistance, network 2 | 0.158 % | 0.158 % |
| arm resistance, network 3 | 0.167 % | 0.167 % |
| arm resistance, network 4 | 0.145 % | 0.145 % |
| arm capacitance at code 4, network 1 | 0.045 % | 0.065 % |
| arm capacitance at code 4, network 2 | 0.032 % | 0.049 % |
| arm capacitance at code 4, network 3 | 0.029 % | 0.049 % |
| arm capacitance at code 4, network 4 | 0.056 % | 0.085 % |
| pair open-circuit gain, magnitude | 0.299 % | 0.293 % |
| pair open-circuit gain, phase | 1.268 mrad | 1.761 mrad |

## Model spread against the transistors

Image rejection at the band's centre at tt after trim, the transistors' 30 mismatch samples (irr and irr_band2 benches) beside the model's dies. The two are different draws, so their spreads are compared, not their samples.

| band | at (MHz) | source | samples | mean (dB) | sigma (dB) | worst (dB) |
|---|---|---|---|---|---|---|
| 20 to 40 MHz | 30 | transistors | 30 | 60.9 | 1.7 | 56.8 |
| 20 to 40 MHz | 30 | model | 1000 | 60.9 | 1.5 | 56.0 |
| 40 to 80 MHz | 60 | transistors | 30 | 59.9 | 1.9 | 56.3 |
| 40 to 80 MHz | 60 | model | 1000 | 59.2 | 1.3 | 54.6 |

In 20 to 40 MHz, 0.3 % of the model's dies fall at or below the transistors' worst sample (56.8 dB), where 1 of 30 (3.3 %) would match the transistors' own share. In 40 to 80 MHz, 2.1 % of the model's dies fall at or below the transistors' worst sample (56.3 dB), where 1 of 30 (3.3 %) would match the transistors' own share.

## Yield of the 40 dB band row

Each die is trimmed by the tester procedure at the corner's process, 27 C and 1.2 V in its band, and the code is held at the corner's supply and temperature. Untrimmed means code 4.

| band | corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | most trials | largest trim loss (dB) | trim loss over 1 dB | codes chosen (0 to 7) |
|---|---|---|---|---|---|---|---|---|---|
| 20 to 40 MHz | tt | 100.0 % | 100.0 % | 52.8 | 52.1 | 3 | 3.49 | 36.7 % | 0 0 0 55 945 0 0 0 |
| 20 to 40 MHz | slow_cold | 100.0 % | 100.0 % | 52.2 | 54.4 | 3 | 3.71 | 37.1 % | 0 0 0 0 0 2 998 0 |
| 20 to 40 MHz | fast_hot | 100.0 % | 100.0 % | 52.6 | 51.0 | 4 | 3.09 | 25.2 % | 1 999 0 0 0 0 0 0 |
| 20 to 40 MHz | slow_hot | 100.0 % | 100.0 % | 52.6 | 51.0 | 4 | 3.07 | 25.1 % | 4 996 0 0 0 0 0 0 |
| 40 to 80 MHz | tt | 100.0 % | 100.0 % | 52.0 | 51.5 | 3 | 3.50 | 30.4 % | 0 0 0 27 973 0 0 0 |
| 40 to 80 MHz | slow_cold | 100.0 % | 100.0 % | 51.5 | 53.5 | 3 | 3.32 | 30.5 % | 0 0 0 0 0 70 930 0 |
| 40 to 80 MHz | fast_hot | 100.0 % | 100.0 % | 51.9 | 50.4 | 4 | 2.83 | 21.8 % | 5 995 0 0 0 0 0 0 |
| 40 to 80 MHz | slow_hot | 100.0 % | 100.0 % | 51.9 | 50.4 | 4 | 2.83 | 21.9 % | 5 995 0 0 0 0 0 0 |

The trim loss is the best band minimum over the eight codes less the chosen code's. The tester measures at two frequencies of the band only (22 and 38 MHz, 44 and 76 MHz), so on a mismatched die it does not see where the converted image sets the band minimum, and a neighbouring code can be a few dB better. The chosen code still meets the band row on every die above.

## Where the image converts

Image converted into the wanted sequence at the band's centre after trim, relative to the wanted, with each die's mismatch confined to one stage (its network's arms and its two pairs). Median over the dies, and the share of dies in which that stage converts the most.

| band | corner | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|---|
| 20 to 40 MHz | tt | -71.1 dB, 68 % | -73.7 dB, 16 % | -73.7 dB, 9 % | -73.7 dB, 7 % |
| 20 to 40 MHz | slow_cold | -70.7 dB, 68 % | -73.0 dB, 17 % | -73.0 dB, 9 % | -73.0 dB, 7 % |
| 20 to 40 MHz | fast_hot | -71.8 dB, 72 % | -74.5 dB, 15 % | -74.5 dB, 8 % | -74.5 dB, 6 % |
| 20 to 40 MHz | slow_hot | -71.8 dB, 71 % | -74.5 dB, 15 % | -74.5 dB, 8 % | -74.5 dB, 6 % |
| 40 to 80 MHz | tt | -66.8 dB, 58 % | -67.5 dB, 22 % | -67.6 dB, 11 % | -67.6 dB, 9 % |
| 40 to 80 MHz | slow_cold | -66.3 dB, 57 % | -66.9 dB, 23 % | -66.9 dB, 11 % | -66.9 dB, 9 % |
| 40 to 80 MHz | fast_hot | -67.5 dB, 59 % | -68.4 dB, 21 % | -68.4 dB, 10 % | -68.4 dB, 9 % |
| 40 to 80 MHz | slow_hot | -67.5 dB, 59 % | -68.4 dB, 22 % | -68.4 dB, 11 % | -68.4 dB, 9 % |

## Worst dies

Every corner and band draws the same 1000 dies from the same seed. For the worst die of each corner, the stage that converts the most is named with its own deviations (R and C of each arm, then each pair's gain).

- 20 to 40 MHz, tt: die 964, code 4, band 52.8 dB trimmed and 52.8 dB untrimmed, 30 MHz 56.0 dB. Converted image by stage -60.8, -71.9, -73.6, -73.7 dB. Stage 1: ip R +0.16 % C +0.099 %, qp R +0.03 % C -0.039 %, in R +0.05 % C +0.082 %, qn R -0.04 % C -0.029 %, pairs I -0.42 % +0.54 mrad, Q +0.27 % +0.14 mrad.
- 20 to 40 MHz, slow_cold: die 332, code 6, band 52.2 dB trimmed and 54.7 dB untrimmed, 30 MHz 56.8 dB. Converted image by stage -62.1, -72.2, -73.0, -73.0 dB. Stage 1: ip R +0.09 % C +0.092 %, qp R -0.00 % C -0.030 %, in R -0.09 % C +0.050 %, qn R -0.01 % C -0.036 %, pairs I -0.42 % +2.17 mrad, Q +0.63 % -1.12 mrad.
- 20 to 40 MHz, fast_hot: die 332, code 1, band 52.6 dB trimmed and 51.0 dB untrimmed, 30 MHz 57.6 dB. Converted image by stage -62.9, -73.6, -74.4, -74.5 dB. Stage 1: ip R +0.09 % C +0.092 %, qp R -0.00 % C -0.030 %, in R -0.09 % C +0.050 %, qn R -0.01 % C -0.036 %, pairs I -0.42 % +2.17 mrad, Q +0.63 % -1.12 mrad.
- 20 to 40 MHz, slow_hot: die 332, code 1, band 52.6 dB trimmed and 51.0 dB untrimmed, 30 MHz 57.5 dB. Converted image by stage -62.8, -73.6, -74.5, -74.5 dB. Stage 1: ip R +0.09 % C +0.092 %, qp R -0.00 % C -0.030 %, in R -0.09 % C +0.050 %, qn R -0.01 % C -0.036 %, pairs I -0.42 % +2.17 mrad, Q +0.63 % -1.12 mrad.
- 40 to 80 MHz, tt: die 964, code 4, band 52.0 dB trimmed and 52.0 dB untrimmed, 60 MHz 54.6 dB. Converted image by stage -58.5, -66.6, -67.5, -67.5 dB. Stage 1: ip R +0.16 % C +0.145 %, qp R +0.03 % C -0.057 %, in R +0.05 % C +0.120 %, qn R -0.04 % C -0.043 %, pairs I -0.41 % +0.74 mrad, Q +0.26 % +0.19 mrad.
- 40 to 80 MHz, slow_cold: die 332, code 6, band 51.5 dB trimmed and 53.8 dB untrimmed, 60 MHz 55.5 dB. Converted image by stage -59.8, -66.5, -66.8, -66.8 dB. Stage 1: ip R +0.09 % C +0.135 %, qp R -0.00 % C -0.043 %, in R -0.09 % C +0.073 %, qn R -0.01 % C -0.052 %, pairs I -0.41 % +3.02 mrad, Q +0.62 % -1.56 mrad.
- 40 to 80 MHz, fast_hot: die 332, code 1, band 51.9 dB trimmed and 50.4 dB untrimmed, 60 MHz 56.2 dB. Converted image by stage -60.6, -68.0, -68.3, -68.4 dB. Stage 1: ip R +0.09 % C +0.135 %, qp R -0.00 % C -0.043 %, in R -0.09 % C +0.073 %, qn R -0.01 % C -0.052 %, pairs I -0.41 % +3.02 mrad, Q +0.62 % -1.56 mrad.
- 40 to 80 MHz, slow_hot: die 332, code 1, band 51.9 dB trimmed and 50.4 dB untrimmed, 60 MHz 56.1 dB. Converted image by stage -60.5, -68.0, -68.3, -68.4 dB. Stage 1: ip R +0.09 % C +0.135 %, qp R -0.00 % C -0.043 %, in R -0.09 % C +0.073 %, qn R -0.01 % C -0.052 %, pairs I -0.41 % +3.02 mrad, Q +0.62 % -1.56 mrad.
