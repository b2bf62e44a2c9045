# patpoly datasheet

patpoly is an active polyphase filter, delivered as a hard macro in IHP SG13G2, for the low-IF receiver
of a Wi-Fi microcontroller. It takes the quadrature IF from the mixer, passes the wanted 20 to 40 MHz
sequence (Q lagging I) with a flat gain and rejects its image. The macro runs from one 1.08 to 1.32 V
supply over -40 to 85 C.

The filter has four stages with notches at 34, 22, 16 and 45 MHz from the input. Each stage is a passive
four-phase RC network that drives only the gates of two degenerated NMOS pairs (I and Q). The pairs'
resistor loads feed the next network and also set its DC level, so there are no buffers between stages
and every stage sits at the same common mode. Rejection is set by the symmetry of the four phases and
by the RC product, which a 3-bit code restores after production trim. The same code trims a capacitor
bank across each pair's degeneration, whose rising gain keeps the passband flat. Four source followers
drive the outputs, and a replica of the stage common mode is brought out on vcm for the mixer.

A second IF band, 40 to 80 MHz for the chip's 40 MHz channels, is selected by the band pin. It halves
every arm's capacitance behind band switches, moves the notches to 68, 44, 32 and 90 MHz and has its
own trim code. Every row of the first band holds in the second at twice each frequency.

Key figures, each the worst of the four sign-off corners in the release run R8 beside its limit:

- Image rejection 60.5 dB from 20 to 40 MHz after trim (at least 40 dB), 60.4 dB on the whole drawn
  macro's own extraction, and 56.8 dB at 30 MHz on the worst of 30 mismatch samples (at least 34 dB)
- Wanted gain 3.09 to 4.24 dB at 30 MHz (0 to 6 dB), flat within 0.81 dB from 20 to 40 MHz after trim
  (at most 3 dB)
- Two-tone IM3 -41.2 dBc (at most -35 dBc), input-referred noise 16.4 nV/rtHz at tt (at most 30)
- Supply current 1.96 mA at tt (at most 2.4 mA)
- 3-bit RC trim shared by all 16 arms and 8 pairs, code found by the tester in at most four trials,
  0.28 dB at most from the best code (at most 1 dB)
- Second band: 58.7 dB from 40 to 80 MHz after trim, 2.52 to 4.49 dB of gain at 60 MHz, flat within
  0.60 dB, with its own trim at 44 and 76 MHz
- 744.8 x 291.2 um hard macro with its LEF, 800 ohm source per input leg, 1 pF load per output,
  control pins pulled to code 4 and the first band when left open

## Block diagram

```
 mixer 800R   +---------+   +------+   +---------+   +------+        +------+   +----------+
 inip/inin -->|  RC 1   |-->| gm 1 |-->|  RC 2   |-->| gm 2 |-- .. -->| gm 4 |-->| follower |--> outip/outin
 inqp/inqn -->| 34 MHz  |   | I, Q |   | 22 MHz  |   | I, Q |        | I, Q |   |  4 x SF  |--> outqp/outqn
              +---------+   +------+   +---------+   +------+        +------+   +----------+
                   ^ trim2..0, band, bandn (16 arms, 8 pairs)  ^ vbn, vcm from ppf_bias (constant gm, start-up, replica)
```

| cell | contents |
|---|---|
| ppf_array | four RC networks of four arms each, rppd resistors, each arm's MIM bank in two halves with three binary bits behind PMOS switches, one half behind a PMOS band switch, weak pulls on the control pins |
| ppf_gm | one stage's I and Q pairs with rppd loads and degeneration, a trimmed capacitor bank across each degeneration with a first-band part behind band switches, split tails |
| ppf_bias | constant-gm core with start-up, tail reference loop (vbn), vcm replica half-circuit |
| ppf_follower | four NMOS source followers |

## Pin description

| pin | direction | description | levels |
|---|---|---|---|
| vdd | supply | positive supply, one domain | 1.08 to 1.32 V |
| vss | supply | ground | 0 V |
| inip, inin | input | I input from the mixer, differential | common mode at vcm |
| inqp, inqn | input | Q input from the mixer, differential, lagging I for the wanted sequence | common mode at vcm |
| outip, outin | output | filtered I, source-follower outputs | drives 1 pF each |
| outqp, outqn | output | filtered Q, source-follower outputs | drives 1 pF each |
| trim2, trim1, trim0 | input | RC trim code (trim2 is the MSB). A high bit removes that bit's capacitors from all 16 arms and from every pair's boost bank | static CMOS, vss or vdd; an open pin is pulled to code 4 |
| vcm | output | replica of the stage output common mode, for the mixer's common-mode loop | high impedance, analog |
| band | input | band select, low for 20 to 40 MHz and high for 40 to 80 MHz | static CMOS; an open pin is pulled low |
| bandn | input | complement of band, for the NMOS band switches at the pair sources | static CMOS; an open pin is pulled high |

Every pin lies on the macro's edge. The capacitance is the pin net's wiring capacitance in the
macro's flat extraction (`build/route_loads.log` of `make layout` in R8's clone of 51ecb68),
without the devices on it: the MIM of the first network on each input, and the switch gates on the
trim and band pins, come on top.

| pin | side | layer and width | place (um from the lower left corner) | wiring capacitance (fF) |
|---|---|---|---|---|
| inip, inqp, inin, inqn | top | Metal4, 0.6 um | x = 41.5, 43.5, 45.5, 47.5 | 79.2, 79.0, 79.2, 79.3 |
| outip, outqp, outin, outqn | right | Metal3, 1.0 um | y = 110.7, 117.7, 124.7, 131.7 | 6.4, 6.3, 6.3, 6.4 |
| vcm | bottom | Metal3, 0.4 um | x = 102.4 | 37.8 |
| vdd | left | Metal2, 2.0 um | y = 115.9 | supply |
| vss | left | Metal2, 2.0 um | y = 118.5 | supply |
| trim2, trim1, trim0 | left | Metal2, 0.4 um | y = 120.3, 121.3, 122.3 | 499, 486, 405 |
| band, bandn | left | Metal2, 0.4 um | y = 123.3, 124.3 | 493, 157 |

The LEF (Magic's, from the GDS) gives each pin on its metal with its direction, the inputs and
outputs as analog, the trim and band pins as signal, vdd as power and vss as ground, and the rest of
the macro as obstruction. `cells/patpoly.v` is the Verilog port view for the chip's netlist.

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| supply voltage vdd | 1.08 | 1.2 | 1.32 | V | |
| ambient temperature | -40 | 27 | 85 | C | |
| input common mode | | vcm | | | every input leg, set by the mixer's common-mode loop |
| source impedance | | 800 | | ohm | each input leg |
| load capacitance | | 1 | | pF | each output, the only load simulated |
| load current on vcm | | | 1 | uA | |
| trim and band pins | | | | | static CMOS levels (vss or vdd), or open for code 4 and the first band |
| control pin drive against its pull | | | 1 | uA | the current a driver must sink or source |

The sign-off corners are:

| corner | MOS | vdd (V) | temperature (C) | rppd, MIM, HBT |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| slow_cold | ss | 1.08 | -40 | wcs |
| fast_hot | ff | 1.32 | 85 | bcs |
| slow_hot | ss | 1.08 | 85 | bcs |

## Electrical characteristics

We use these definitions throughout:

- Image rejection at a frequency is |W_w| / (|M_i| + |W_i|) in dB, with W = (I + jQ)/2 the wanted-sequence
  part and M = (I - jQ)/2 the image-sequence part of the outputs, under wanted (w) and image (i) drive
  of equal amplitude at the pins. The band figure is the minimum over 41 points from 20 to 40 MHz.
- Gain is the wanted-sequence output over the wanted-sequence input at the pins (behind the 800 ohm),
  at 30 MHz unless a frequency is named.
- Trimmed means the code that the trim procedure chose at the corner's process, 27 C and 1.2 V, held at
  the corner's own supply and temperature. Untrimmed means code 4.
- Source says which netlist made the figure. **Extracted** is the capacitance-only extraction of all
  four drawn leaves (array, gm stages, bias and followers) joined by the top-level schematic, with the
  route loads between the blocks taken from the drawn macro's extraction. **Macro** is the whole
  drawn macro's flat extraction, every route and its coupling included. **Schematic** is the schematic configuration, for the one
  row that reads a device quantity (Vds - Vdsat). **Model** is the Python nodal model of the cascade.
- Flatness is the wanted gain's maximum minus its minimum over the same 41 points, at the trimmed code.

All figures in the tables below come from run R8, the release run (`signoff run --release` on all
seven configurations) in a fresh clone of commit 51ecb68. Min and max are taken over the four corners and typ is tt, unless
the conditions name one corner or crossing.

### First band, 20 to 40 MHz (band low)

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| trim code chosen | corner's process, 27 C, 1.2 V | 1 | 4 | 6 |  |  | extracted |
| image rejection 20 to 40 MHz, trimmed | band minimum | 60.5 | 60.6 | 60.8 | at least 40 (stretch 45) | dB | extracted |
| image rejection 20 to 40 MHz, trimmed, whole macro | band minimum, the macro's flat extraction | 60.4 | 60.6 | 60.8 | at least 40 | dB | macro |
| image rejection 20 to 40 MHz, untrimmed | band minimum, code 4 | 60.2 | 60.6 | 60.7 |  | dB | extracted |
| image rejection at 30 MHz, trimmed |  | 61.4 | 61.5 | 62.3 |  | dB | extracted |
| image rejection at 30 MHz, untrimmed | code 4 | 61.5 | 61.5 | 68.6 |  | dB | extracted |
| image rejection at 30 MHz with mismatch, trimmed | tt, worst of 30 fixed-seed samples (code 4) | 56.8 |  |  | at least 34 | dB | extracted |
| function transient from power-up, trimmed | rejection at 30 MHz, 30 mV tones | 61.3 | 61.5 | 62.3 | at least 40 | dB | extracted |
| function transient from power-up, untrimmed | as above, code switched to 4 | 61.5 | 61.5 | 68.5 |  | dB | extracted |
| wanted gain, trimmed | 30 MHz | 3.09 | 3.54 | 4.24 | 0 to 6 | dB | extracted |
| wanted gain at the crossings, trimmed | ss, wcs, 85 C, 1.08 V and ff, bcs, -40 C, 1.32 V | 2.80 |  | 4.42 | 0 to 6 | dB | extracted |
| wanted gain flatness, trimmed | 20 to 40 MHz | 0.51 | 0.68 | 0.81 | at most 3 (project) | dB | extracted |
| wanted gain flatness, untrimmed | 20 to 40 MHz, code 4 | 0.42 | 0.68 | 1.47 |  | dB | extracted |
| wanted gain flatness at the crossings, trimmed | as the gain crossings | 0.52 |  | 0.77 | at most 3 (project) | dB | extracted |
| two-tone IM3 | 28 and 32 MHz, 30 mV peak differential each | -53.3 | -49.6 | -41.2 | at most -35 | dBc | extracted |
| input-referred noise | tt, 30 MHz, .noise |  | 16.4 |  | at most 30 | nV/rtHz | extracted |
| trim trials |  | 3 | 3 | 4 | at most 4 |  | extracted |
| trim loss | chosen code's band rejection below the best of all eight codes | 0.08 | 0.26 | 0.28 | at most 1 | dB | extracted |
| trim span | each side of mid-code | 26.8 | 26.8 | 26.8 | at least 25 | % | extracted |
| largest trim step | between adjacent codes | 7.83 | 7.84 | 7.85 | at most 8 | % | extracted |
| model against transistors | rejection at 30 MHz, each after its own trim | 0.066 | 0.066 | 0.097 | at most 3 at tt | dB | model, extracted |

### Second band, 40 to 80 MHz (band high, project rows)

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| trim code chosen | trim at 44 and 76 MHz | 1 | 4 | 6 |  |  | extracted |
| image rejection 40 to 80 MHz, trimmed | band minimum | 58.7 | 58.9 | 59.2 | at least 40 (stretch 45) | dB | extracted |
| image rejection 40 to 80 MHz, untrimmed | band minimum, code 4 | 58.6 | 58.9 | 59.1 |  | dB | extracted |
| image rejection 40 to 80 MHz with the first band's code | the code of the first band's trim | 58.7 | 58.9 | 59.2 |  | dB | extracted |
| image rejection at 60 MHz, trimmed |  | 59.4 | 59.6 | 60.3 |  | dB | extracted |
| image rejection at 60 MHz with mismatch, trimmed | tt, worst of 30 fixed-seed samples (code 4) | 56.3 |  |  | at least 34 | dB | extracted |
| mode change | power-up in the first band, band and code switched, rejection at 60 MHz 1 us later | 59.3 | 59.6 | 60.4 | at least 40 | dB | extracted |
| wanted gain, trimmed | 60 MHz | 2.52 | 3.51 | 4.49 | 0 to 6 | dB | extracted |
| wanted gain at the crossings, trimmed | ss, wcs, 85 C, 1.08 V and ff, bcs, -40 C, 1.32 V | 2.54 |  | 4.56 | 0 to 6 | dB | extracted |
| wanted gain flatness, trimmed | 40 to 80 MHz | 0.27 | 0.27 | 0.60 | at most 3 | dB | extracted |
| wanted gain flatness, untrimmed | 40 to 80 MHz, code 4 | 0.27 | 0.27 | 1.08 |  | dB | extracted |
| wanted gain flatness at the crossings, trimmed | as the gain crossings | 0.37 |  | 0.43 | at most 3 | dB | extracted |
| two-tone IM3 | 56 and 64 MHz, 30 mV peak differential each | -51.5 | -47.9 | -41.1 | at most -35 | dBc | extracted |
| input-referred noise | tt, 60 MHz, .noise |  | 15.8 |  | at most 30 | nV/rtHz | extracted |
| trim trials |  | 3 | 3 | 4 | at most 4 |  | extracted |
| trim loss | chosen code's band rejection below the best of all eight codes | 0.16 | 0.39 | 0.47 | at most 1 | dB | extracted |
| trim span | each side of mid-code | 26.1 | 26.2 | 26.3 | at least 25 | % | extracted |
| largest trim step | between adjacent codes | 7.77 | 7.77 | 7.79 | at most 8 | % | extracted |
| model against transistors | rejection at 60 MHz, each after its own trim | 0.0089 | 0.026 | 0.064 | at most 3 at tt | dB | model, extracted |

### Both bands

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| supply current | tt, mean over the last 1 us of a transient from power-up, either band |  | 1.96 |  | at most 2.4 | mA | extracted |
| supply current after start-up | least of three start-up runs | 1.18 | 1.96 | 2.99 | at least 0.5 | mA | extracted |
| start-up time | worst of a 1 us ramp, a 1 ms ramp and a release from the zero-current state | 0.98 | 1.47 | 2.05 | at most 10 | us | extracted |
| headroom | smallest Vds - Vdsat of every tail, sink, pair and bias device, inputs at vcm and 50 mV either side | 71 | 101 | 101 | at least 50 | mV | schematic |
| tail current with the inputs 50 mV low | change from the inputs at vcm, watching the same margin | -2.51 | -1.71 | -1.22 | -3 to 3 | % | extracted |
| vcm tracking | vcm minus the worst stage common mode | -4.5 | -3.5 | -3.4 | -10 to 10 | mV | extracted |
| open control pin | distance from its rail 7 us after a 1 us ramp, share of vdd | 0.03 | 1.80 | 7.19 | at most 10 (project) | % | extracted |
| pull current | into a driver at the opposite rail, whole macro | 0.19 | 0.55 | 0.60 | at most 1 (project) | uA | extracted |
| bias core current change | vdd from 1.08 to 1.32 V, from R_B's drop | 1.20 | 1.40 | 1.69 | at most 3 | % | extracted |
| tail current change | vdd from 1.08 to 1.32 V | 1.05 | 1.20 | 1.40 | at most 3 | % | extracted |
| tail reference start-up | after a 1 us supply ramp | 0.55 | 1.46 | 3.59 | at most 10 | us | extracted |
| tail reference start-up at a crossing | ss, bcs, -40 C, 1.08 V |  |  | 3.00 | at most 10 | us | extracted |
| core and tail overshoot | after a 1 uA kick into each loop | 0 | 0 | 0.003 | at most 10 | % | extracted |
| supply rejection | tt, vdd ripple over the worse differential output, 30 mismatch samples, code 4, 30 and 60 MHz | 43.0 |  | 57.0 | printed (project) | dB | extracted |

Notes:

- The 2.4 mA supply current limit applies at tt only. The fast corners draw more, as the start-up
  current row shows.
- The untrimmed band rejection sits close to the trimmed figure at every sign-off corner, because code 4
  already lies on the flat top of the cascade's band response there. The trim recentres the 30 MHz
  rejection, and it keeps the passband flat at fast_hot and slow_hot, where code 4 would leave 1.2 to
  1.3 dB of tilt.
- The worst open pin is trim1 at fast_hot, lifted 7.2 % of vdd above vss by the gate tunnelling current
  of the switches that it drives. The band pin, which drives 32 band switches, has a shorter pull and
  sits at 6.3 % there.
- The supply rejection is set by mismatch and by the drawn p and n sides, which are not alike (51.5 dB
  at 30 MHz and 54.4 dB at 60 MHz without mismatch in R7). Its worst samples in R8 are 43.1 dB at
  30 MHz and 43.0 dB at 60 MHz.

### Model against transistors

The model solves the four-phase cascade by nodal analysis, with its parameters taken from block
simulations at the same corner inside the model bench, the capacitance between the drawn stage's I
and Q pairs included. The table is R8's model benches, transistors / model. The transistor figures
are the extracted netlist, as above. At every corner the model's trim chose the same code as the
transistors' trim in both bands.

| figure, transistors / model | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| trim code, first band | 4 / 4 | 6 / 6 | 1 / 1 | 1 / 1 |
| image rejection at 30 MHz, trimmed (dB) | 61.49 / 61.55 | 61.41 / 61.49 | 62.35 / 62.42 | 62.31 / 62.40 |
| image rejection at 30 MHz, untrimmed (dB) | 61.49 / 61.55 | 68.59 / 68.56 | 63.35 / 63.71 | 63.29 / 63.64 |
| image rejection 20 to 40 MHz, trimmed (dB) | 60.60 / 60.71 | 60.47 / 60.60 | 60.80 / 60.93 | 60.77 / 60.93 |
| wanted gain at 30 MHz, trimmed (dB) | 3.54 / 3.54 | 3.09 / 3.16 | 4.24 / 4.24 | 3.66 / 3.66 |
| flatness 20 to 40 MHz, trimmed (dB) | 0.68 / 0.71 | 0.81 / 0.78 | 0.51 / 0.54 | 0.60 / 0.63 |
| largest gain difference over the band, trimmed (dB) | 0.028 | 0.124 | 0.040 | 0.033 |
| trim code, second band | 4 / 4 | 6 / 6 | 1 / 1 | 1 / 1 |
| image rejection at 60 MHz, trimmed (dB) | 59.58 / 59.60 | 59.39 / 59.40 | 60.32 / 60.37 | 60.31 / 60.37 |
| image rejection 40 to 80 MHz, trimmed (dB) | 58.89 / 58.99 | 58.66 / 58.72 | 59.17 / 59.32 | 59.16 / 59.32 |
| wanted gain at 60 MHz, trimmed (dB) | 3.51 / 3.51 | 2.52 / 2.54 | 4.49 / 4.44 | 3.90 / 3.84 |
| error at the centre, first band, trimmed and untrimmed (dB) | 0.066, 0.066 | 0.082, 0.031 | 0.074, 0.363 | 0.097, 0.347 |
| error at the centre, second band, trimmed and untrimmed (dB) | 0.026, 0.026 | 0.0089, 0.034 | 0.047, 0.296 | 0.064, 0.328 |

### Trim yield on the model

`make yield` puts 1000 model dies at each corner through the trim procedure in each band, with the
mismatch sigmas of arm R and C for each network and of pair gain taken from 30 mismatch samples of the
block runs at tt in that band. Its record is `runs/yield.md` (commit 51ecb68, R8's circuit, seed 1).
The figures are model figures.

| band | corner | dies meeting the 40 dB band row, trimmed | untrimmed | worst band rejection, trimmed (dB) | untrimmed (dB) |
|---|---|---|---|---|---|
| 20 to 40 MHz | tt | 100 % | 100 % | 52.8 | 52.1 |
| 20 to 40 MHz | slow_cold | 100 % | 100 % | 52.2 | 54.4 |
| 20 to 40 MHz | fast_hot | 100 % | 100 % | 52.6 | 51.0 |
| 20 to 40 MHz | slow_hot | 100 % | 100 % | 52.6 | 51.0 |
| 40 to 80 MHz | tt | 100 % | 100 % | 52.0 | 51.5 |
| 40 to 80 MHz | slow_cold | 100 % | 100 % | 51.5 | 53.5 |
| 40 to 80 MHz | fast_hot | 100 % | 100 % | 51.9 | 50.4 |
| 40 to 80 MHz | slow_hot | 100 % | 100 % | 51.9 | 50.4 |

## Production trim

The code is found on the tester at 27 C and 1.2 V by the procedure in `patpoly/trim.py`. Each trial
sets a code, applies the wanted and the image sequence at 22 and 38 MHz, and measures the rejection at
both frequencies and rho(22 MHz) = M_i/W_w. The real part of rho(22 MHz), compared with the sign that the
ideal cascade shows for a too-large RC, gives the direction. A too-large RC needs a higher code.

1. Measure code 4 and step 2 codes in its direction.
2. Measure there and step 1 code in its direction.
3. Measure there. Its direction names one neighbour.
4. Measure that neighbour in a fourth trial, unless it was measured already.
5. Of the third code and its neighbour, keep the one whose worse rejection of 22 and 38 MHz is better.

The code is then held over the whole supply and temperature range. The second band runs the same
search at 44 and 76 MHz and keeps its own code. The direction step steers the wrong
way for a die whose RC is below 0.756 of nominal. The kit's bcs passive corner is at 0.81 of nominal,
so it is still steered correctly.

The relative RC below is the design value of RC against its value at the capacitance midway between
codes 3 and 4, with a 7.8 % step in either band. The measured span and step are in the electrical characteristics.

| code | trim2 | trim1 | trim0 | capacitor bits removed | relative RC | chosen in R8 at, both bands |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | none | 1.273 | |
| 1 | 0 | 0 | 1 | bit 0 | 1.195 | fast_hot, slow_hot |
| 2 | 0 | 1 | 0 | bit 1 | 1.117 | |
| 3 | 0 | 1 | 1 | bits 1, 0 | 1.039 | |
| 4 | 1 | 0 | 0 | bit 2 | 0.961 | tt |
| 5 | 1 | 0 | 1 | bits 2, 0 | 0.883 | |
| 6 | 1 | 1 | 0 | bits 2, 1 | 0.805 | slow_cold |
| 7 | 1 | 1 | 1 | bits 2, 1, 0 | 0.727 | |

## Application information

- **Band pins.** band and bandn must be driven as complements by the register that holds the two
  codes, and the code must be the band's own. band drives the array's and the boosts' PMOS band
  switches, and bandn the NMOS switches at the pair sources, because the sources sit too low for a
  PMOS. Open, they select the first band. A band change settles well within 1 us (the mode change
  row measures 1 us after it).
- **Trim pins.** trim2..0 drive the PMOS switch gates of the array and of the boost banks. Each has an
  always-on pull to its level at code 4 (trim2 up, trim1 and trim0 down), so an undriven macro runs at
  code 4 once the supply has been up for about 1 us. A driver must sink or source at most 1 uA against
  a pull, which moves a pin driven through 1 kohm by under a millivolt. The register that drives the
  pins should reset to code 4.
- **vcm.** This pin is a replica of the stage common mode, meant for the mixer's common-mode loop. It is
  high impedance and must not be loaded with more than 1 uA.
- **Input common mode.** The mixer must hold its output common mode at vcm, because the first stage's
  pairs take their gate level from the input. The headroom row sweeps the inputs 50 mV either side of
  vcm at every corner, and the crossings record 51ecb68 (both bands, on the drawn macro) met every row
  that it ran with the inputs at vcm +-50 mV at tt.
- **Outputs.** Each follower output was simulated into 1 pF and no other load.
- **Gain.** The gain limit applies at 30 MHz, and the flatness row over the whole band. The gain across
  the band is shown in the curves below.

## Typical performance curves

The plots are made from run R8 (the release run of 51ecb68, every leaf extracted with the route loads
of the drawn top) and the yield record of the same commit by `make plots`, and each names its run in
its upper right corner.

Image rejection from 20 to 40 MHz at each corner, at the trimmed code (solid) and at code 4 (dashed),
against the 40 dB limit.

![image rejection](plots/rejection.png)

Wanted gain from the input pins to the loaded outputs over the band after trim, at each corner.

![wanted gain](plots/gain.png)

The same two curves in the second band, 40 to 80 MHz, with its own codes.

![image rejection, second band](plots/rejection_band2.png)

![wanted gain, second band](plots/gain_band2.png)

Rejection at 30 MHz at tt for the 30 transistor mismatch samples and for the model's 1000 dies, against
the 34 dB limit.

![mismatch](plots/mismatch.png)

Spectrum of the I output in the two-tone test at tt and slow_cold, with each corner's IM3 in the legend.

![two-tone spectrum](plots/two_tone.png)

Band rejection of every trim code at each corner, with the code chosen by the trim procedure circled.

![trim codes](plots/codes.png)

## Layout

The macro is 744.8 x 291.2 um (0.2169 mm2, against a design target of 0.16 mm2, which it misses).
The array lies along the top with its four networks left to right in signal order. Each gm stage sits
under the gap behind its network, where its gate and drain straps come straight down between vss
shields, the bias stands at the left end of the stage row, and the followers beside the last stage.
Inputs enter at the top edge, outputs leave at the right edge, vcm at the bottom edge, and the
supplies and control pins at the left edge. Metal density fill is left to the chip.

![patpoly](patpoly.png)

| part | size (um) | area (mm2) | share of the macro | MIM (mm2) | share of the MIM |
|---|---|---|---|---|---|
| ppf_array | 640.7 x 164.2 | 0.1052 | 48.5 % | 0.0142 | 38.3 % |
| ppf_gm, four copies | 130.0 x 96.5 each | 0.0502 | 23.1 % | 0.0229 | 61.6 % |
| ppf_bias | 98.4 x 114.4 | 0.0113 | 5.2 % | 0.00005 | 0.1 % |
| ppf_follower | 37.5 x 24.0 | 0.0009 | 0.4 % | | |
| routes and white space | | 0.0494 | 22.8 % | | |
| patpoly | 744.8 x 291.2 | 0.2169 | | 0.0371 | 17.1 % of the macro |

Each leaf is drawn by its own script from the kit's PCells and passes DRC, LVS and capacitance
extraction on its own, and the whole macro passes them again as one cell. The array places its four
networks as cross-quads of four identical arms mirrored about both axes, with I arms on one diagonal
and Q arms on the other. Each arm holds both halves of its bank and its band switch, drawn alike in
every arm.

![ppf_array](ppf_array.png)

In each gm stage the four input devices are interdigitated finger by finger in one common-centroid
row with dummies, the loads and degeneration resistors share one rppd row, the tails form a
common-centroid row, and the I and Q boost banks are mirror images with identical switch wiring.
Every track lies between vss shields, and the I nets take the outer tracks so that a gradient loads
I and Q alike.

![ppf_gm](ppf_gm.png)

## Logic

The macro has no logic, so there is no logic bench, flow or logic fault.

## Status

In the release run R8 every configuration ended SIGNOFF PASS under `--release`: `signoff/patpoly.toml`
on the four extracted leaves with the route loads of the drawn top, `signoff/patpoly_macro.toml` on
the whole drawn macro (DRC, LVS, extraction, LEF and its band rejection row),
`signoff/patpoly_schematic.toml` for the headroom row, and each leaf's own configuration with DRC,
LVS, extraction and its row. Every row of the specification is met at every corner where it applies,
the stretch row of 45 dB included, and so are the project's own rows: the second band's, flatness,
headroom, bias, the open control pins and the gain targets. The macro's area misses its 0.16 mm2
design target (0.2169 mm2), which its stretch row prints. `signoff/pending` lists nothing.

Five faults are planted as patches that signoff applies to a copy. A Q-pair degeneration resistor
typed 13.7 um for 17.3 um in the gm stage's script and schematic alike fails the band row at every
corner (27.5 to 35.2 dB) and moved the model's rejection at 30 MHz to 40.40 dB with the transistors'
40.37 dB (at tt on R7's circuit). The bias core's start-up injector left out of its script and schematic fails the start-up
row at tt, slow_cold and slow_hot, but not at fast_hot, where leakage starts the core without it
within the row's limit. Network 1's ip arm drawn with its band switch shorted fails the second band's
rejection row at every corner (21.4 dB). A capacitor branch taken from the wrong phase in the array's
script and a Q input finger strapped to the I drain in the gm stage's script each fail LVS.
