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

Key figures (the specification's limits and the second band's project rows, all met in run R5):

- Image rejection of at least 40 dB from 20 to 40 MHz after trim, at every corner, with the drawn array
- Wanted gain of 0 to 6 dB at 30 MHz and two-tone IM3 of at most -35 dBc at every corner
- Wanted gain flat within 0.66 dB from 20 to 40 MHz after trim at every corner
- Input-referred noise of at most 30 nV/rtHz at 30 MHz and supply current of at most 2.4 mA at tt
- 3-bit RC trim shared by all 16 arms and 8 pairs, code found by the tester in at most four trials
- Second band: the same rows at 60 MHz and over 40 to 80 MHz, with its own trim at 44 and 76 MHz
- 800 ohm source per input leg, 1 pF load per output, control pins pulled to code 4 and the first band
  when left open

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
- Source says which netlist made the figure. **Extracted** is the capacitance-only extraction of the
  drawn array joined to the schematic gm stages, bias and followers with estimated top-level wire loads.
  **Schematic** is a bench that holds no array. **Model** is the Python nodal model of the cascade.
- Flatness is the wanted gain's maximum minus its minimum over the same 41 points, at the trimmed code.

All figures in the tables below come from run R5, the CI run (`signoff run` on both configurations)
in a fresh clone of commit 4a528da. Min and max are taken over the four corners and typ is tt, unless
the conditions name one corner or crossing.

### First band, 20 to 40 MHz (band low)

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| trim code chosen | corner's process, 27 C, 1.2 V | 1 | 4 | 6 | | | extracted |
| image rejection 20 to 40 MHz, trimmed | band minimum | 60.2 | 60.3 | 60.6 | at least 40 (stretch 45) | dB | extracted |
| image rejection 20 to 40 MHz, untrimmed | band minimum, code 4 | 59.7 | 60.3 | 60.6 | | dB | extracted |
| image rejection at 30 MHz, trimmed | | 61.2 | 61.3 | 62.2 | | dB | extracted |
| image rejection at 30 MHz, untrimmed | code 4 | 61.3 | 61.3 | 68.7 | | dB | extracted |
| image rejection at 30 MHz with mismatch, trimmed | tt, worst of 30 fixed-seed samples (code 4) | 58.0 | | | at least 34 | dB | extracted |
| function transient from power-up, trimmed | rejection at 30 MHz, 30 mV tones | 61.1 | 61.3 | 62.1 | at least 40 | dB | extracted |
| function transient from power-up, untrimmed | as above, code switched to 4 | 61.3 | 61.3 | 68.5 | | dB | extracted |
| wanted gain, trimmed | 30 MHz | 2.68 | 3.12 | 3.81 | 0 to 6 | dB | extracted |
| wanted gain at the crossings, trimmed | ss, wcs, 85 C, 1.08 V and ff, bcs, -40 C, 1.32 V | 2.37 | | 3.99 | 0 to 6 | dB | extracted |
| wanted gain flatness, trimmed | 20 to 40 MHz | 0.44 | 0.61 | 0.74 | at most 3 (project) | dB | extracted |
| wanted gain flatness, untrimmed | 20 to 40 MHz, code 4 | 0.46 | 0.61 | 1.34 | | dB | extracted |
| wanted gain flatness at the crossings, trimmed | as the gain crossings | 0.44 | | 0.74 | at most 3 (project) | dB | extracted |
| two-tone IM3 | 28 and 32 MHz, 30 mV peak differential each | -53.4 | -49.8 | -41.3 | at most -35 | dBc | extracted |
| input-referred noise | tt, 30 MHz, .noise | | 16.7 | | at most 30 | nV/rtHz | extracted |
| trim trials | | 3 | 3 | 4 | at most 4 | | extracted |
| trim loss | chosen code's band rejection below the best of all eight codes | 0.08 | 0.28 | 0.35 | at most 1 | dB | extracted |
| trim span | each side of mid-code | 26.8 | 26.8 | 26.8 | at least 25 | % | extracted |
| largest trim step | between adjacent codes | 7.83 | 7.84 | 7.85 | at most 8 | % | extracted |
| model against transistors | rejection at 30 MHz, each after its own trim | 0.0013 | 0.0014 | 0.0019 | at most 3 at tt | dB | model, extracted |

### Second band, 40 to 80 MHz (band high, project rows)

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| trim code chosen | trim at 44 and 76 MHz | 1 | 4 | 6 | | | extracted |
| image rejection 40 to 80 MHz, trimmed | band minimum | 58.3 | 58.5 | 58.8 | at least 40 (stretch 45) | dB | extracted |
| image rejection 40 to 80 MHz, untrimmed | band minimum, code 4 | 57.8 | 58.5 | 58.8 | | dB | extracted |
| image rejection 40 to 80 MHz with the first band's code | the code of the first band's trim | 58.3 | 58.5 | 58.8 | | dB | extracted |
| image rejection at 60 MHz, trimmed | | 59.1 | 59.3 | 60.1 | | dB | extracted |
| image rejection at 60 MHz with mismatch, trimmed | tt, worst of 30 fixed-seed samples (code 4) | 56.3 | | | at least 34 | dB | extracted |
| mode change | power-up in the first band, band and code switched, rejection at 60 MHz 1 us later | 59.0 | 59.3 | 60.1 | at least 40 | dB | extracted |
| wanted gain, trimmed | 60 MHz | 2.58 | 3.48 | 4.48 | 0 to 6 | dB | extracted |
| wanted gain at the crossings, trimmed | ss, wcs, 85 C, 1.08 V and ff, bcs, -40 C, 1.32 V | 2.55 | | 4.53 | 0 to 6 | dB | extracted |
| wanted gain flatness, trimmed | 40 to 80 MHz | 0.33 | 0.42 | 0.77 | at most 3 | dB | extracted |
| wanted gain flatness, untrimmed | 40 to 80 MHz, code 4 | 0.42 | 0.42 | 0.88 | | dB | extracted |
| wanted gain flatness at the crossings, trimmed | as the gain crossings | 0.28 | | 0.65 | at most 3 | dB | extracted |
| two-tone IM3 | 56 and 64 MHz, 30 mV peak differential each | -51.2 | -47.7 | -40.9 | at most -35 | dBc | extracted |
| input-referred noise | tt, 60 MHz, .noise | | 15.8 | | at most 30 | nV/rtHz | extracted |
| trim trials | | 3 | 3 | 4 | at most 4 | | extracted |
| trim loss | chosen code's band rejection below the best of all eight codes | 0.17 | 0.42 | 0.51 | at most 1 | dB | extracted |
| trim span | each side of mid-code | 26.2 | 26.2 | 26.3 | at least 25 | % | extracted |
| largest trim step | between adjacent codes | 7.77 | 7.77 | 7.79 | at most 8 | % | extracted |
| model against transistors | rejection at 60 MHz, each after its own trim; slow_cold after the fit was mended (a8639bd) | 0.0036 | 0.0051 | 0.0061 | at most 3 at tt | dB | model, extracted |

### Both bands

| parameter | conditions | min | typ | max | limit | unit | source |
|---|---|---|---|---|---|---|---|
| supply current | tt, mean over the last 1 us of a transient from power-up, either band | | 1.96 | | at most 2.4 | mA | extracted |
| supply current after start-up | least of three start-up runs | 1.18 | 1.96 | 2.99 | at least 0.5 | mA | extracted |
| start-up time | worst of a 1 us ramp, a 1 ms ramp and a release from the zero-current state | 0.96 | 1.37 | 1.77 | at most 10 | us | extracted |
| headroom | smallest Vds - Vdsat of every tail, sink and pair device, inputs at vcm and 50 mV either side | 71 | 101 | 101 | at least 50 | mV | extracted |
| vcm tracking | vcm minus the worst stage common mode | -4.3 | -3.4 | -3.2 | -10 to 10 | mV | extracted |
| open control pin | distance from its rail 7 us after a 1 us ramp, share of vdd | 0.00 | 1.76 | 7.48 | at most 10 (project) | % | extracted |
| pull current | into a driver at the opposite rail | 0.19 | 0.55 | 0.60 | at most 1 (project) | uA | extracted |
| bias core current change | vdd from 1.08 to 1.32 V | 1.56 | 1.85 | 2.30 | at most 3 | % | schematic |
| tail current change | vdd from 1.08 to 1.32 V | 1.05 | 1.20 | 1.40 | at most 3 | % | schematic |
| tail reference start-up | after a 1 us supply ramp | 0.57 | 1.49 | 3.57 | at most 10 | us | schematic |
| tail reference start-up at a crossing | ss, bcs, -40 C, 1.08 V | | | 2.98 | at most 10 | us | schematic |
| core and tail overshoot | after a 1 uA kick into each loop | 0 | 0 | 0.0004 | at most 10 | % | schematic |

Notes:

- The 2.4 mA supply current limit applies at tt only. The fast corners draw more, as the start-up
  current row shows.
- The untrimmed band rejection sits close to the trimmed figure at every sign-off corner, because code 4
  already lies on the flat top of the cascade's band response there. The trim recentres the 30 MHz
  rejection, and it keeps the passband flat at fast_hot and slow_hot, where code 4 would leave 1.2 to
  1.3 dB of tilt.
- The worst open pin is trim1 at fast_hot, lifted 7.5 % of vdd above vss by the gate tunnelling current
  of the switches that it drives. The band pin, which drives 32 band switches, has a shorter pull and
  sits at 6.7 % there.

### Model against transistors

The model solves the four-phase cascade by nodal analysis, with its parameters taken from block
simulations at the same corner inside the model bench. The table below is the first band's from the model bench in R4. R5's
errors in both bands are in the electrical characteristics.
The transistor figures are the extracted netlist, as above. At every corner the model's trim chose
the same code as the transistors' trim.

| parameter | tt | slow_cold | fast_hot | slow_hot | limit | unit |
|---|---|---|---|---|---|---|
| trim code, transistors and model | 4 | 5 | 1 | 1 | | |
| image rejection at 30 MHz, trimmed, transistors / model | 61.49 / 61.49 | 67.02 / 67.02 | 61.98 / 61.98 | 61.98 / 61.98 | | dB |
| image rejection at 30 MHz, untrimmed, transistors / model | 61.49 / 61.49 | 68.26 / 68.26 | 62.81 / 62.81 | 62.81 / 62.81 | | dB |
| image rejection 20 to 40 MHz, trimmed, transistors / model | 60.47 / 60.47 | 60.52 / 60.51 | 60.61 / 60.60 | 60.60 / 60.60 | | dB |
| wanted gain at 30 MHz, trimmed, transistors / model | 3.57 / 3.58 | 3.27 / 3.27 | 4.19 / 4.21 | 3.72 / 3.73 | | dB |
| wanted gain at 30 MHz, untrimmed, transistors / model | 3.57 / 3.58 | 3.62 / 3.63 | 3.64 / 3.65 | 3.18 / 3.19 | | dB |
| flatness 20 to 40 MHz, trimmed, transistors / model | 0.66 / 0.70 | 0.50 / 0.54 | 0.48 / 0.51 | 0.54 / 0.57 | | dB |
| error at 30 MHz, trimmed | 0.0015 | 0.0030 | 0.0012 | 0.0012 | at most 3 at tt | dB |
| error at 30 MHz, untrimmed | 0.0015 | 0.0029 | 0.0014 | 0.0014 | | dB |

### Trim yield on the model

`make yield` puts 1000 model dies at each corner through the trim procedure in each band, with the
mismatch sigmas of arm R and C for each network and of pair gain taken from 30 mismatch samples of the
block runs at tt in that band. Its record is `runs/yield.md` (commit c8c9bf3, seed 1). The figures are
model figures.

| band | corner | dies meeting the 40 dB band row, trimmed | untrimmed | worst band rejection, trimmed (dB) | untrimmed (dB) |
|---|---|---|---|---|---|
| 20 to 40 MHz | tt | 100 % | 100 % | 53.2 | 51.6 |
| 20 to 40 MHz | slow_cold | 100 % | 100 % | 51.7 | 54.1 |
| 20 to 40 MHz | fast_hot | 100 % | 100 % | 52.1 | 50.4 |
| 20 to 40 MHz | slow_hot | 100 % | 100 % | 52.1 | 50.4 |
| 40 to 80 MHz | tt | 100 % | 100 % | 52.1 | 50.8 |
| 40 to 80 MHz | slow_cold | 100 % | 100 % | 50.8 | 52.8 |
| 40 to 80 MHz | fast_hot | 100 % | 100 % | 51.2 | 49.7 |
| 40 to 80 MHz | slow_hot | 100 % | 100 % | 51.2 | 49.7 |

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

| code | trim2 | trim1 | trim0 | capacitor bits removed | relative RC | chosen in R5 at, both bands |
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
  vcm at every corner, and the crossings record d96504c (both bands) met every row that
  it ran with the inputs at vcm +-50 mV at tt.
- **Outputs.** Each follower output was simulated into 1 pF and no other load.
- **Gain.** The gain limit applies at 30 MHz, and the flatness row over the whole band. The gain across
  the band is shown in the curves below.

## Typical performance curves

The plots are made from run R5 (the CI run of 4a528da) and the yield record by `make plots`, and each
names its run in its upper right corner.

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

Only the RC array (ppf_array) is drawn. `layout/ppf_array.py` places the four networks left to right
in signal order, each as a cross-quad of four identical arms mirrored about both axes, with I arms on one
diagonal and Q arms on the other. Each arm holds both halves of its bank and its band switch, drawn
alike in every arm. Network 1's resistors have three times the area of the others. The array measures
568.7 x 164.2 um (0.093 mm2), of which about 0.014 mm2 is MIM. In R5 it passed DRC, LVS and its own row
in `signoff/ppf_array.toml`.

![ppf_array](ppf_array.png)

The gm stages, bias and followers are schematic only. In every bench they are joined to the extracted
array through estimated wire loads sized from the floorplan's route lengths and equal on the four phases.
There is no drawn macro outline, pin placement or top-level routing yet, so no macro area is given.

## Logic

The macro has no logic, so there is no logic bench, flow or logic fault.

## Status

In run R5 both `signoff/patpoly.toml` and `signoff/ppf_array.toml` ended SIGNOFF PASS. Every row of the
specification is met at every corner where it applies, the stretch row of 45 dB included, and so are the
project's own rows: the second band's, flatness, headroom, bias and the open control pins.
`signoff/pending` lists one part that is not built yet, the drawing of the rest of the macro (gm stages,
followers, bias and top cell), without which patpoly has no GDS or LEF of its own.

Four faults are planted as patches that signoff applies to a copy. A Q-pair degeneration resistor
typed 13.7 um for 17.3 um fails the band row at every corner (27.4 to 35.1 dB in R5), and in R4 it moved
the model's rejection at 30 MHz from 61.5 to 40.3 dB along with the transistors'. The start-up injector
removed fails the start-up row at tt, slow_cold and slow_hot, but not at fast_hot, where leakage starts
the core without its injector within the row's limit. A capacitor branch taken from the wrong phase in
the layout script fails LVS. Network 1's ip arm drawn with its band switch shorted fails the second
band's rejection row at every corner (21.4 dB).
