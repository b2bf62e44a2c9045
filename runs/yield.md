# Trim yield on the model

Made by `make yield` (patpoly/dies.py) on commit 95557ad, 2026-12-22, model die seed 1, 1000 dies at each corner. The simulations were:

- `signoff sim yield/patpoly.toml blocks --corner tt --samples 30 -j 2 --out build/yield/blocks`
- `signoff sim yield/patpoly.toml irr --corner tt --samples 30 -j 2 --out build/yield/irr`
- `signoff sim yield/patpoly.toml dies --corner tt,slow_cold,fast_hot,slow_hot --samples 0 -j 2 --out build/yield/dies`

## Mismatch sigmas

From the 30 mismatch samples of the blocks bench at tt (the kit's mismatch libraries), each value taken against its own sample's mean over the like items.

| item | sigma |
|---|---|
| arm resistance, every arm | 0.177 % |
| arm capacitance at code 4, network 1 | 0.035 % |
| arm capacitance at code 4, network 2 | 0.036 % |
| arm capacitance at code 4, network 3 | 0.054 % |
| arm capacitance at code 4, network 4 | 0.063 % |
| pair open-circuit gain, magnitude | 0.345 % |
| pair open-circuit gain, phase | 0.083 mrad |

## Model spread against the transistors

Image rejection at 30 MHz at tt after trim, the transistors' 30 mismatch samples (irr bench, extracted array) beside the model's dies. The two are different draws, so their spreads are compared, not their samples.

| source | samples | mean (dB) | sigma (dB) | worst (dB) |
|---|---|---|---|---|
| transistors | 30 | 59.3 | 2.4 | 54.5 |
| model | 1000 | 58.7 | 2.9 | 50.4 |

9.1 % of the model's dies fall at or below the transistors' worst sample (54.5 dB), where 1 of 30 (3.3 %) would match the transistors' own share.

## Yield of the 40 dB band row

Each die is trimmed by the tester procedure at the corner's process, 27 C and 1.2 V, and the code is held at the corner's supply and temperature. Untrimmed means code 4.

| corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | most trials | largest trim loss (dB) | trim loss over 1 dB | codes chosen (0 to 7) |
|---|---|---|---|---|---|---|---|---|
| tt | 100.0 % | 100.0 % | 47.9 | 47.9 | 3 | 4.28 | 42.5 % | 0 0 0 0 1000 0 0 0 |
| slow_cold | 100.0 % | 100.0 % | 47.8 | 46.6 | 3 | 3.15 | 36.8 % | 0 0 0 0 0 41 867 92 |
| fast_hot | 100.0 % | 100.0 % | 47.8 | 50.4 | 4 | 4.48 | 44.0 % | 0 1000 0 0 0 0 0 0 |
| slow_hot | 100.0 % | 100.0 % | 47.8 | 50.4 | 4 | 4.49 | 44.0 % | 0 1000 0 0 0 0 0 0 |

The trim loss is the best band minimum over the eight codes less the chosen code's. The tester measures at 22 and 38 MHz only, so on a mismatched die it does not see where the converted image sets the band minimum, and a neighbouring code can be a few dB better. The chosen code still meets the band row on every die above.

## Where the image converts

Image converted into the wanted sequence at 30 MHz after trim, relative to the wanted, with each die's mismatch confined to one stage (its network's arms and its two pairs). Median over the dies, and the share of dies in which that stage converts the most.

| corner | stage 1 | stage 2 | stage 3 | stage 4 |
|---|---|---|---|---|
| tt | -66.1 dB, 90 % | -77.0 dB, 9 % | -78.8 dB, 0 % | -78.9 dB, 1 % |
| slow_cold | -66.0 dB, 90 % | -76.6 dB, 9 % | -78.2 dB, 0 % | -78.3 dB, 1 % |
| fast_hot | -66.0 dB, 90 % | -77.3 dB, 9 % | -79.6 dB, 0 % | -79.7 dB, 0 % |
| slow_hot | -66.0 dB, 90 % | -77.3 dB, 9 % | -79.6 dB, 0 % | -79.6 dB, 0 % |

## Worst dies

Every corner draws the same 1000 dies from the same seed. For the worst die of each corner, the stage that converts the most is named with its own deviations (R and C of each arm, then each pair's gain).

- tt: die 295, code 4, band 47.9 dB trimmed and 47.9 dB untrimmed, 30 MHz 50.4 dB. Converted image by stage -53.0, -72.5, -78.7, -78.9 dB. Stage 1: ip R +0.12 % C +0.035 %, qp R +0.07 % C +0.031 %, in R -0.11 % C +0.011 %, qn R -0.16 % C +0.005 %, pairs I +0.67 % -0.08 mrad, Q -0.79 % -0.06 mrad.
- slow_cold: die 295, code 6, band 47.8 dB trimmed and 46.6 dB untrimmed, 30 MHz 50.4 dB. Converted image by stage -52.8, -72.0, -78.1, -78.3 dB. Stage 1: ip R +0.12 % C +0.035 %, qp R +0.07 % C +0.031 %, in R -0.11 % C +0.011 %, qn R -0.16 % C +0.005 %, pairs I +0.67 % -0.08 mrad, Q -0.79 % -0.06 mrad.
- fast_hot: die 295, code 1, band 47.8 dB trimmed and 50.4 dB untrimmed, 30 MHz 50.4 dB. Converted image by stage -52.9, -72.6, -79.5, -79.7 dB. Stage 1: ip R +0.12 % C +0.035 %, qp R +0.07 % C +0.031 %, in R -0.11 % C +0.011 %, qn R -0.16 % C +0.005 %, pairs I +0.67 % -0.08 mrad, Q -0.79 % -0.06 mrad.
- slow_hot: die 295, code 1, band 47.8 dB trimmed and 50.4 dB untrimmed, 30 MHz 50.4 dB. Converted image by stage -52.9, -72.7, -79.5, -79.7 dB. Stage 1: ip R +0.12 % C +0.035 %, qp R +0.07 % C +0.031 %, in R -0.11 % C +0.011 %, qn R -0.16 % C +0.005 %, pairs I +0.67 % -0.08 mrad, Q -0.79 % -0.06 mrad.
