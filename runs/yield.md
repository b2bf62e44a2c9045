# Trim yield on the model

Made by `make yield` (patpoly/dies.py) on commit d1f4b1a, 2026-12-22, model die seed 1, 1000 dies at each corner. The simulations were:

- `signoff sim yield/patpoly.toml blocks --corner tt --samples 30 -j 2 --out build/yield/blocks`
- `signoff sim yield/patpoly.toml irr --corner tt --samples 30 -j 2 --out build/yield/irr`
- `signoff sim yield/patpoly.toml dies --corner tt,slow_cold,fast_hot,slow_hot --samples 0 -j 2 --out build/yield/dies`

## Mismatch sigmas

From the 30 mismatch samples of the blocks bench at tt (the kit's mismatch libraries), each value taken against its own sample's mean over the like items.

| item | sigma |
|---|---|
| arm resistance, network 1 | 0.107 % |
| arm resistance, network 2 | 0.161 % |
| arm resistance, network 3 | 0.166 % |
| arm resistance, network 4 | 0.162 % |
| arm capacitance at code 4, network 1 | 0.045 % |
| arm capacitance at code 4, network 2 | 0.036 % |
| arm capacitance at code 4, network 3 | 0.029 % |
| arm capacitance at code 4, network 4 | 0.058 % |
| pair open-circuit gain, magnitude | 0.310 % |
| pair open-circuit gain, phase | 1.065 mrad |

## Model spread against the transistors

Image rejection at 30 MHz at tt after trim, the transistors' 30 mismatch samples (irr bench, extracted array) beside the model's dies. The two are different draws, so their spreads are compared, not their samples.

| source | samples | mean (dB) | sigma (dB) | worst (dB) |
|---|---|---|---|---|
| transistors | 30 | 60.8 | 1.5 | 58.1 |
| model | 1000 | 60.8 | 1.5 | 55.7 |

4.5 % of the model's dies fall at or below the transistors' worst sample (58.1 dB), where 1 of 30 (3.3 %) would match the transistors' own share.

## Yield of the 40 dB band row

Each die is trimmed by the tester procedure at the corner's process, 27 C and 1.2 V, and the code is held at the corner's supply and temperature. Untrimmed means code 4.

| corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | most trials | largest trim loss (dB) | trim loss over 1 dB | codes chosen (0 to 7) |
|---|---|---|---|---|---|---|---|---|
| tt | 100.0 % | 100.0 % | 52.5 | 52.0 | 3 | 3.50 | 34.5 % | 0 0 0 46 954 0 0 0 |
| slow_cold | 100.0 % | 100.0 % | 52.2 | 54.1 | 3 | 3.44 | 30.0 % | 0 0 0 0 0 63 913 24 |
| fast_hot | 100.0 % | 100.0 % | 54.0 | 50.8 | 4 | 2.66 | 17.5 % | 115 885 0 0 0 0 0 0 |
| slow_hot | 100.0 % | 100.0 % | 54.0 | 50.8 | 4 | 2.66 | 17.7 % | 115 885 0 0 0 0 0 0 |

The trim loss is the best band minimum over the eight codes less the chosen code's. The tester measures at 22 and 38 MHz only, so on a mismatched die it does not see where the converted image sets the band minimum, and a neighbouring code can be a few dB better. The chosen code still meets the band row on every die above.

## Where the image converts

Image converted into the wanted sequence at 30 MHz after trim, relative to the wanted, with each die's mismatch confined to one stage (its network's arms and its two pairs). Median over the dies, and the share of dies in which that stage converts the most.

| corner | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|
| tt | -70.6 dB, 66 % | -72.8 dB, 18 % | -72.8 dB, 9 % | -72.8 dB, 7 % |
| slow_cold | -70.4 dB, 65 % | -72.3 dB, 18 % | -72.2 dB, 10 % | -72.2 dB, 7 % |
| fast_hot | -71.4 dB, 68 % | -73.7 dB, 17 % | -73.6 dB, 9 % | -73.6 dB, 7 % |
| slow_hot | -71.4 dB, 68 % | -73.6 dB, 17 % | -73.6 dB, 9 % | -73.6 dB, 7 % |

## Worst dies

Every corner draws the same 1000 dies from the same seed. For the worst die of each corner, the stage that converts the most is named with its own deviations (R and C of each arm, then each pair's gain).

- tt: die 964, code 4, band 52.5 dB trimmed and 52.5 dB untrimmed, 30 MHz 55.7 dB. Converted image by stage -60.2, -71.2, -72.7, -72.8 dB. Stage 1: ip R +0.18 % C +0.101 %, qp R +0.03 % C -0.040 %, in R +0.06 % C +0.083 %, qn R -0.05 % C -0.030 %, pairs I -0.43 % +0.45 mrad, Q +0.28 % +0.12 mrad.
- slow_cold: die 332, code 6, band 52.2 dB trimmed and 54.4 dB untrimmed, 30 MHz 57.0 dB. Converted image by stage -62.0, -71.5, -72.1, -72.2 dB. Stage 1: ip R +0.11 % C +0.094 %, qp R -0.00 % C -0.030 %, in R -0.10 % C +0.051 %, qn R -0.01 % C -0.036 %, pairs I -0.43 % +1.83 mrad, Q +0.65 % -0.94 mrad.
- fast_hot: die 332, code 0, band 54.0 dB trimmed and 50.8 dB untrimmed, 30 MHz 60.2 dB. Converted image by stage -64.5, -73.6, -74.1, -74.2 dB. Stage 1: ip R +0.11 % C +0.094 %, qp R -0.00 % C -0.030 %, in R -0.10 % C +0.051 %, qn R -0.01 % C -0.036 %, pairs I -0.43 % +1.83 mrad, Q +0.65 % -0.94 mrad.
- slow_hot: die 332, code 0, band 54.0 dB trimmed and 50.8 dB untrimmed, 30 MHz 60.2 dB. Converted image by stage -64.5, -73.6, -74.1, -74.1 dB. Stage 1: ip R +0.11 % C +0.094 %, qp R -0.00 % C -0.030 %, in R -0.10 % C +0.051 %, qn R -0.01 % C -0.036 %, pairs I -0.43 % +1.83 mrad, Q +0.65 % -0.94 mrad.
