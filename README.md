# patpoly

patpoly is a hard macro for the low-IF receiver of a Wi-Fi microcontroller, in IHP SG13G2. It is a
four-stage active polyphase filter that passes the wanted 20 to 40 MHz IF sequence and rejects its
image, on a 1.08 to 1.32 V supply from -40 to 85 C. Each stage is a passive four-phase RC network whose
outputs drive only the gates of two resistor-loaded, degenerated NMOS pairs (one for I, one for Q). The
pair loads return the signal to the next network and set its DC level, so there are no buffers between
stages and every stage sits at the same common mode. The notches are at 34, 22, 16 and 45 MHz from the
input. A 3-bit binary trim bank in every arm, shared by all 16 arms, restores RC after production
trim, and four source followers drive the 1 pF outputs.

Each pair's degeneration resistor carries a capacitor bank on the same code, so the pair's gain rises
towards the top of the band and cancels the fall that the next network's input impedance and the
gate capacitance would give. Because the bank follows the code with the arms' ratios, its time
constant R_S C_S follows the trimmed RC over the passives corners.

```
 mixer 800R   +---------+   +------+   +---------+   +------+        +------+   +----------+
 inip/inin -->|  RC 1   |-->| gm 1 |-->|  RC 2   |-->| gm 2 |-- .. -->| gm 4 |-->| follower |--> outip/outin
 inqp/inqn -->| 34 MHz  |   | I, Q |   | 22 MHz  |   | I, Q |        | I, Q |   |  4 x SF  |--> outqp/outqn
              +---------+   +------+   +---------+   +------+        +------+   +----------+
                   ^ trim2..0 (all 16 arms and 8 pairs)  ^ vbn, vcm from ppf_bias (constant gm, start-up, replica)
```

| cell | file | contents |
|---|---|---|
| ppf_array | `cells/ppf_array.spice`, drawn by `layout/ppf_array.py` | 4 networks x 4 arms, R = 6 kohm rppd (three times the area in network 1), MIM capacitors with three binary bits behind PMOS switches, weak pulls on the trim pins |
| ppf_gm | `cells/ppf_gm.spice` | one stage's I and Q pairs, 2.12 kohm loads, 2.3 kohm degeneration with its trimmed boost bank (ppf_boost, 1.4 pF at mid-code), split 90 uA tails |
| ppf_bias | `cells/ppf_bias.spice` | cascoded beta-multiplier core with start-up, tail reference held at the tails' drain voltage by a small loop (vbn), vcm replica half-circuit |
| ppf_follower | `cells/ppf_follower.spice` | four NMOS source followers with 80 uA sinks |
| patpoly | `cells/patpoly.spice` | top level, wiring and the estimated loads of the nets between the blocks |

The bias core holds the pairs' gm: M1 runs at the pairs' current per square, and gm R_B is fixed by
the beta multiplier, so each pair's loaded gain is a ratio of rppd resistors to first order. The
tails copy a reference device whose drain a PMOS-input amplifier holds at the replica tail's drain,
so the tail current does not follow the supply through the tails' own drains.

The boost bank has a fixed 1.04 pF capacitor across the two sources and three bits of 1, 2 and 4
LSB (7.5 % of C_S each). Each bit is a pair of capacitors from the two sources to vdd behind PMOS
switches whose sources sit at vdd, so a switch sees the whole supply as gate drive and takes the
trim pin itself, on with its gate low like the array's. An NMOS switch across the sources would sit
near 0.5 V at slow_cold and barely turn on.

## Results

All figures below come from one run, **R3**: the release run `signoff run --release` on
`signoff/patpoly.toml` and on `signoff/ppf_array.toml`, after `make layout`, on commit 4ca7715,
2026-12-22. In every bench of `signoff/patpoly.toml` the array is its capacitance-only extraction
from the drawn layout (marked **extracted** below), joined to the schematic gm stages, bias and
followers with the estimated top-level wire loads. Figures of benches that hold no array (bias) are
**schematic**, and the model's are marked **model**. Trimmed figures use the code that the trim
procedure chose at the corner's process, 27 C and 1.2 V. Untrimmed means code 4. The limits are the
specification's. Both configurations end **SIGNOFF PASS** under `--release`: `patpoly` with 26 of 26
spec items and both planted faults caught, `ppf_array` with DRC, LVS, extraction, its row and its
fault. Every figure that R3 shares with the earlier run R2 (commit 172e779) is the same to the digits
printed.

| figure | netlist | limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| trim code chosen | extracted | | 4 | 6 | 1 | 1 |
| image rejection 20 to 40 MHz, trimmed (dB) | extracted | at least 40 | 61.6 | 61.6 | 61.7 | 61.7 |
| image rejection 20 to 40 MHz, untrimmed (dB) | extracted | | 61.6 | 61.7 | 61.5 | 61.5 |
| image rejection at 30 MHz, trimmed (dB) | extracted | | 62.7 | 63.1 | 63.2 | 63.2 |
| image rejection at 30 MHz, untrimmed (dB) | extracted | | 62.7 | 70.9 | 64.8 | 64.8 |
| function transient from power-up at 30 MHz, trimmed (dB) | extracted | at least 40 | 62.7 | 63.0 | 63.2 | 63.2 |
| function transient from power-up at 30 MHz, untrimmed (dB) | extracted | | 62.7 | 70.9 | 64.8 | 64.8 |
| wanted gain at 30 MHz, trimmed (dB) | extracted | 0 to 6 | 3.60 | 2.89 | 4.14 | 3.79 |
| wanted gain at 30 MHz, untrimmed (dB) | extracted | | 3.60 | 2.11 | 4.99 | 4.65 |
| two-tone IM3 (dBc) | extracted | at most -35 | -51.4 | -44.6 | -54.6 | -54.7 |
| start-up time, worst of three runs (us) | extracted | at most 10 | 1.38 | 1.62 | 0.97 | 1.78 |
| supply current after start-up, least of three runs (mA) | extracted | at least 0.5 | 1.96 | 1.18 | 2.99 | 2.82 |
| trim trials | extracted | at most 4 | 3 | 3 | 4 | 4 |
| trim loss against the best code (dB) | extracted | at most 1 | 0.099 | 0.123 | 0.032 | 0.032 |
| trim span (%) | extracted | at least 25 | 25.4 | 25.5 | 25.4 | 25.4 |
| largest trim step (%) | extracted | at most 8 | 7.48 | 7.48 | 7.48 | 7.48 |
| smallest Vds - Vdsat, inputs at vcm and 50 mV either side (mV) | extracted | at least 50 | 101 | 71 | 71 | 75 |
| vcm minus the worst stage common mode (mV) | extracted | -10 to 10 | -3.9 | -3.7 | -3.8 | -5.0 |
| core current change, 1.08 to 1.32 V (%) | schematic | at most 3 | 1.85 | 2.30 | 1.56 | 1.94 |
| tail current change, 1.08 to 1.32 V (%) | schematic | at most 3 | 1.19 | 1.40 | 1.04 | 1.30 |
| tail reference start-up after a 1 us ramp (us) | schematic | at most 10 | 1.49 | 3.57 | 0.58 | 1.60 |
| core and tail overshoot after a 1 uA kick (%) | schematic | at most 10 | 0 | 0 | 0 | 0 |
| model against transistors at 30 MHz, trimmed (dB) | model, extracted | at most 3 at tt | 0.0004 | 0.0005 | 0.0005 | 0.0003 |
| model against transistors at 30 MHz, untrimmed (dB) | model, extracted | | 0.0004 | 0.0005 | 0.0009 | 0.0008 |

| figure at tt or a crossing | netlist | limit | R3 |
|---|---|---|---|
| image rejection at 30 MHz, worst of 30 mismatch samples (dB) | extracted | at least 34 | 54.5 (sample 29, code 4, also the untrimmed figure) |
| input-referred noise at 30 MHz (nV/rtHz) | extracted | at most 30 | 17.0 |
| supply current (mA) | extracted | at most 2.4 | 1.96 |
| wanted gain at ff, bcs, -40 C, 1.32 V, trimmed (dB) | extracted | 0 to 6 | 4.38 |
| wanted gain at ss, wcs, 85 C, 1.08 V, trimmed (dB) | extracted | 0 to 6 | 2.79 |
| tail reference start-up at ss, bcs, -40 C, 1.08 V (us) | schematic | at most 10 | 2.98 |
| model against transistors at 30 MHz, trimmed (dB) | model, extracted | at most 3 | 0.0004 (62.7251 against 62.7256, code 4 for both) |

The band figure is the minimum over 41 points from 20 to 40 MHz. At every corner the untrimmed code
already sits inside the ideal cascade's 62 dB plateau, so the trim mainly recentres the 30 MHz
figure and the gain. The drawn array costs about 0.8 dB of band rejection and 0.7 dB of gain
against the schematic array, mostly from the 24 to 28 fF that each output net has to ground and
the 8 to 10 fF between each output and its lag input, which also narrows the trim span from 26.2 %
to 25.4 %. That span meets its row with little margin.

The worst mismatch sample (29) has an image leak of -64.2 dB and a converted image of -57.9 dB at
30 MHz. Its converted image is -76.1 dB after network 1 and -58.4 dB at pair 1's drains, so pair 1's
devices (input pair, loads and tails) set it, and the later stages add little. Over the 30 samples
the largest step of the converted image is at network 1 in 19 and at pair 1 in 11. The irr bench
prints these per-stage figures (`converted_g1_db` to `converted_d4_db`) for every sample.

Per-stage gains at 30 MHz come from the stages bench (code 4, each pair loaded by the real next
network, extracted array). The four corners are R3's. The two worst crossings come from
`signoff sim signoff/patpoly.toml stages --corner fast_hot --at temp=-40 --at vdd=1.32` and
`--corner slow_cold --at temp=85` on commit 100976c, whose circuit is R3's.

| stage | tt | slow_cold | fast_hot | slow_hot | ff, bcs, -40 C, 1.32 V | ss, wcs, 85 C, 1.08 V |
|---|---|---|---|---|---|---|
| pair 1 (dB) | -2.29 | -2.64 | -1.90 | -1.98 | -1.92 | -2.56 |
| pair 2 (dB) | -1.54 | -1.97 | -1.09 | -1.16 | -1.08 | -1.91 |
| pair 3 (dB) | -1.01 | -1.45 | -0.57 | -0.64 | -0.56 | -1.41 |
| pair 4 (dB) | 1.40 | 1.35 | 1.42 | 1.37 | 1.43 | 1.39 |
| follower (dB) | -1.47 | -1.44 | -1.47 | -1.58 | -1.34 | -1.59 |
| whole macro, untrimmed (dB) | 3.60 | 2.11 | 4.99 | 4.65 | 5.23 | 2.02 |

Nothing is unmet or left to build, and `signoff/pending` holds no row. The macro has no logic, so
there is no logic bench, flow or logic fault.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy, and each begins by saying that
it is a deliberate test bug.

| fault | caught by | R3 |
|---|---|---|
| `startup_injector_left_out.patch`, the bias core's start-up injector removed | start-up time row | fails at tt, slow_cold and slow_hot |
| `q_pair_degeneration_mistyped.patch`, the Q pairs' degeneration typed 13.7 um for 17.3 um | band rejection row | 32.1, 30.3, 32.9 and 33.1 dB at tt, slow_cold, fast_hot and slow_hot |
| `qn_capacitor_from_in.patch`, the qn arms' capacitors strapped to the in input (layout script) | LVS in `signoff/ppf_array.toml` | fails |

At fast_hot the start-up fault does not show, because leakage of the PMOS mirror starts the core in
2.1 us without its injector. The degeneration fault moves the model's figure with the transistors':
at tt the model's rejection at 30 MHz falls from 62.73 to 33.13 dB and the transistors' from 62.73 to
33.13 dB, 0.0003 dB apart (`signoff sim signoff/patpoly.toml model --corner tt` on a copy of commit
d65f094 with the patch applied). Its converted image appears at pair 1's drains (-31.4 dB at tt).

### Crossings

`make crossings` was run twice outside CI, and both records are in `runs/crossings/`.

- After the bias repair, on the schematic array (commit 5a0fc7e, `5a0fc7e-dirty.md`): every row was
  met at the 26 crossings except the core overshoot, 25 % at ss, bcs, -40 C, 1.08 V and 16 % at ss,
  wcs, -40 C, 1.08 V. The tail reference loop had not started there, which was mended
  (`doc/design_notes.md`) and is now the row `tail_loop_startup_cold`.
- On the extracted array (commit 9b7eb8d, `9b7eb8d-dirty.md`): every row is met at every crossing,
  with no figure off its design target. The trimmed gain runs from 2.79 dB (ss, wcs, 85 C, 1.08 V)
  to 4.38 dB (ff, bcs, -40 C, 1.32 V), untrimmed from 2.02 to 5.23 dB. The band rejection is at
  least 61.6 dB trimmed and 58.9 dB untrimmed, IM3 at most -44.6 dBc, headroom at least 60 mV (ff,
  wcs, 85 C), and the core and tail currents move at most 2.4 % and 1.5 % from 1.08 to 1.32 V.

At the two common-mode crossings (vcm +-50 mV at tt) the bias and headroom benches are not run,
since the bias deck has no mixer and the headroom deck sweeps that offset itself at every corner.

## Drawn array

`layout/ppf_array.py` draws the four networks left to right in signal order, each as a cross-quad of
four identical arm cells (I arms on one diagonal, Q arms on the other, mirrored about both axes),
with the resistor segments of a tile in one ABCD DCBA row between shorted dummies, and every switch
under its own bit unit with the same gate strap. Each arm's four fixed units sit together in its
quadrant, and the bit units are grouped by bit. `make layout` writes `build/gds/ppf_array.gds`, and
`layout/array_picture.py` made `doc/ppf_array.png`. The six pin pulls stand upright at the left end,
beyond the trim straps and away from the tiles.

![ppf_array](doc/ppf_array.png)

The array is 623.6 x 129.3 um (0.081 mm2), of which the MIM is about 0.014 mm2. The extracted wiring
capacitance (C only, device capacitors excluded) from `signoff extract signoff/ppf_array.toml
ppf_array` and `python3 layout/arm_capacitance.py` on commit 172e779:

| network | out net (fF) | lag net (fF) | out to lag (fF) | spread over the four arms, out / lag / out to lag (%) |
|---|---|---|---|---|
| 1 | 47.6 to 47.7 | 82.2 to 82.5 | 9.44 to 9.67 | 0.3 / 0.4 / 2.5 |
| 2 | 43.2 to 43.3 | 77.0 to 77.3 | 9.35 to 9.58 | 0.4 / 0.5 / 2.4 |
| 3 | 37.6 to 37.8 | 70.1 to 70.4 | 8.39 to 8.60 | 0.4 / 0.5 / 2.5 |
| 4 | 34.3 to 34.5 | 66.5 to 66.8 | 7.87 to 8.07 | 0.5 / 0.5 / 2.6 |

Each lag figure is the whole input net, which the arm shares with the arm that takes that input.
The rppd bodies extract as floating nets of a few fF and are not counted. The layout fault
(`tests/faults/qn_capacitor_from_in.patch`, the qn arms' capacitors strapped to the in input) is
caught by LVS in `signoff/ppf_array.toml`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inip, inin, inqp, inqn | input | quadrature IF from the mixer, 800 ohm a leg, common mode at vcm |
| outip, outin, outqp, outqn | output | source-follower outputs, 1 pF each |
| trim2, trim1, trim0 | input | static RC code, CMOS levels; a set bit removes that bit's capacitors from all 16 arms |
| trim2b, trim1b, trim0b | input | complements of trim2..0, CMOS levels; a set bit connects that bit's degeneration-boost capacitors in all 8 pairs |
| vcm | output | replica of a stage output common mode for the mixer's common-mode loop, load at most 1 uA |

The controlling register drives each complement as the inverse of its bit and should reset to code 4
(mid-scale), which is what "untrimmed" means here. Code 0 gives the largest RC and code 7 the
smallest.

### Open control pins

Each control pin has an always-on pull in ppf_array towards its level at code 4. trim2, trim1b and
trim0b are pulled up by a 0.15/16 um PMOS, and trim1, trim0 and trim2b down by a 0.15/60 um NMOS. An
open pin therefore settles at its rail after power-up instead of leaving half-on switches, which cost
about 5 dB for one MSB alone. The pulls conduct most at ff, 1.32 V and -40 C, where a driver at the
opposite rail carries at most 0.69 uA, so a pin driven through 1 kohm moves by under a millivolt.

The pins bench ramps the supply over 1 us with all six pins open, reads them 7 us after the ramp, and
measures each pull against a driver in a second array. Figures come from `signoff sim
signoff/patpoly.toml pins` on the extracted array (commit ec293fe), and the crossing from `--corner
fast_hot --at temp=-40`.

| figure | limit | tt | slow_cold | fast_hot | slow_hot | ff, bcs, -40 C, 1.32 V |
|---|---|---|---|---|---|---|
| code read with every pin open | 4 | 4 | 4 | 4 | 4 | 4 |
| worst open pin's distance from its rail (% of vdd) | at most 10 | 0.59 | 0.067 | 4.10 | 0.34 | 1.14 |
| largest pull current into a driver (uA) | at most 1 | 0.40 | 0.35 | 0.47 | 0.23 | 0.69 |

At fast_hot the pins pulled low sit 43 to 54 mV above vss, mostly because each NMOS pull's own gate
tunnelling current flows out through its drain. During the ramp the switch gates couple trim1 and
trim0 up to 0.6 to 0.7 of vdd at slow_hot, so an open macro reads a higher code until about 0.5 us
after the ramp.

## Production trim

The tester procedure is `patpoly/trim.py`. At the corner's process, 27 C and 1.2 V it applies both
sequences at 22 and 38 MHz, takes the direction from the real part of rho(22 MHz) = M_i/W_w against
the sign that the ideal cascade predicts for a too-large RC, makes three binary steps from code 4, and
measures the one unseen neighbour in a fourth trial. The code whose worse rejection of 22 and 38 MHz
is better is kept, then held across supply and temperature. The benches drive ngspice in pipe mode,
so every trial of a mismatch sample shares one draw. The search steers the wrong way below 0.756 of
nominal RC (the kit's bcs corner is 0.81).

## Model

`patpoly/model.py` solves the four-phase cascade by nodal analysis at each frequency. Its 36 nodes
are the four input pins and the four phases at every network output and pair drain. It holds:

- the 800 ohm mixer legs and the estimated wire loads of `cells/patpoly.spice`;
- every arm as its R (with the small bridging capacitance that the rppd line shows) and its capacitor
  branch C(code) in series with the switch on-resistance, each net's capacitance to ground by code
  (which carries the off bits' loading), and the extracted coupling between the nets of a network;
- every pair at each code as its transconductance G (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), R_L with
  the device output conductance, and input, Miller and output capacitance;
- the followers as gain and pole into 1 pF, with their input admittance.

Each arm's R and C and each pair's gain carry their own mismatch factor, and C follows the code.
The parameters come from `patpoly/blocks.py`, which the model bench runs at the bench's own corner
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is its extraction. The array sits in
its own ngspice process with its 32 ports held at the bias's vcm. At each code one run drives every
port together (each net's admittance to ground) and four runs drive one input leg in all four
networks at once (each arm's R and C). At code 4 four more runs drive the output legs (the coupling
between nets). The gm stages and followers sit on ppf_bias in a second process, gates at vcm and
drains held through 1 F. At each code, with its complement on trim2b..0b, two differential sweeps of
five points from 20 to 60 MHz give every pair's admittances. The transconductance is fitted over the
five points by least squares, with one zero and one pole where they leave less than 0.02 % of it
unexplained and two of each otherwise, and a fit that leaves more than 1 % stops the bench. The
pair's other terms are taken at 30 MHz at each code, because the boost moves the drain capacitance
(52 to 83 fF at tt from code 7 to code 0). Everything else is measured at 30 MHz. A run at a corner
other than tt characterises the blocks twice, at the tester's 27 C and 1.2 V for the model's own
trim and at the corner for its figures. Nothing is typed in from an earlier run and nothing is
cached.

The model bench trims the model and the transistors with the same procedure and prints both
rejections at 30 MHz, trimmed and at code 4, their difference `error_db`, and the band minimum and
gain from both. The row `model` holds the error at tt to 3 dB; `model_corners` and
`model_untrimmed` print it at every corner as stretch rows.

| figure in R3, transistors / model | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| trim code | 4 / 4 | 6 / 6 | 1 / 1 | 1 / 1 |
| image rejection at 30 MHz, trimmed (dB) | 62.73 / 62.73 | 63.05 / 63.05 | 63.16 / 63.16 | 63.16 / 63.16 |
| image rejection at 30 MHz, untrimmed (dB) | 62.73 / 62.73 | 70.91 / 70.91 | 64.78 / 64.78 | 64.78 / 64.78 |
| image rejection 20 to 40 MHz, trimmed (dB) | 61.63 / 61.63 | 61.58 / 61.58 | 61.69 / 61.69 | 61.69 / 61.69 |
| wanted gain at 30 MHz, trimmed (dB) | 3.60 / 3.60 | 2.89 / 2.89 | 4.14 / 4.14 | 3.79 / 3.79 |
| error at 30 MHz, trimmed and untrimmed (dB) | 0.0004, 0.0004 | 0.0005, 0.0005 | 0.0005, 0.0009 | 0.0003, 0.0008 |

A first model without the coupling between nets was 0.9 dB high at tt (`doc/design_notes.md`).
The model and the transistors pick the same code at every corner.

### Pair model with the boost

With the trimmed boost (commit 2bb8f7a) each pair's transconductance leads in phase. For stage 1's I
pair at tt, one zero and one pole through 30 and 60 MHz put the zero at 38 to 68 MHz and the pole at
98 to 189 MHz from code 0 to code 7. Fitted over 20 to 60 MHz they stay within 0.02 dB of that
pair's sweep from 20 to 80 MHz, and a second zero and pole take that to 0.001 dB. At slow_cold the
boost switches (NMOS, gate at vdd) see about 0.57 V of gate drive with their sources at 0.51 V,
close to their threshold, so each switch has about 30 kohm on (5.6 kohm at tt, both from the
operating point at code 0). The bits' own corner then falls near 50 MHz, one zero and one pole leave
about 3 % of the transconductance unexplained, and the second zero and pole are needed. The model
bench on commit 7672b2d gives the figures below
(`signoff sim signoff/patpoly.toml model --corner tt`, and the same with `--corner slow_cold`).

| figure, transistors / model | tt | slow_cold |
|---|---|---|
| trim code | 4 / 4 | 6 / 6 |
| image rejection at 30 MHz, trimmed (dB) | 62.713 / 62.714 | 63.038 / 63.038 |
| error at 30 MHz, trimmed and untrimmed (dB) | 0.0003, 0.0003 | 0.00001, 0.0014 |
| image rejection 20 to 40 MHz, trimmed (dB) | 61.62 / 61.62 | 61.57 / 61.57 |
| wanted gain at 20 MHz, trimmed (dB) | 4.604 / 4.638 | 4.117 / 4.158 |
| wanted gain at 30 MHz, trimmed (dB) | 3.821 / 3.821 | 3.107 / 3.104 |
| wanted gain at 40 MHz, trimmed (dB) | 3.660 / 3.691 | 2.660 / 2.672 |
| flatness 20 to 40 MHz, trimmed (dB) | 0.959 / 0.975 | 1.457 / 1.486 |
| flatness 20 to 40 MHz, untrimmed (dB) | 0.959 / 0.975 | 1.076 / 1.051 |
| largest gain difference over the band, trimmed (dB) | 0.034 | 0.041 |

The remaining gain difference at the band edges comes from the pair's gate and drain terms, which
are taken at 30 MHz only. The bench took 23 s at tt and 87 s at slow_cold, one bench at a time.

### Second band estimate

`make band2` builds the second band from the model characterised at tt and slow_cold, with no
circuit change: every arm's capacitance halved, the switch resistance doubled for the half bank,
and every pair's boost halved by scaling its time constants by one half. The off half hangs from
the lag input (the band switch at its gate end) as C(code)/2 in series with its inner node to
ground, and the off band switch's junction loads the gate net. Both of those values are estimates,
since no band switch or split bank is drawn or netlisted: 50 fF for the inner node and 4 fF for the
junction. The scaling also halves the boost switches' own time constant, which a band switch that
takes half the bits with their switches would not, so at slow_cold the estimate is optimistic at
the top of the band. The tester's trim runs at 44 and 76 MHz. On commit b836dc3:

| figure, second band | tt | slow_cold |
|---|---|---|
| trim code | 4 | 6 |
| wanted gain at 60 MHz, trimmed (dB) | -0.24 | -1.36 |
| wanted gain at 40 and 80 MHz, trimmed (dB) | 1.64, -1.19 | 0.84, -2.68 |
| flatness 40 to 80 MHz, trimmed (dB) | 2.83 | 3.52 |
| image rejection 40 to 80 MHz, trimmed (dB) | 60.51 (56 MHz) | 60.41 (55 MHz) |
| wanted gain at 60 MHz, code 4 (dB) | -0.24 | -0.29 |
| flatness 40 to 80 MHz, code 4 (dB) | 2.83 | 2.83 |
| wanted gain at 60 MHz without the off half's loads, trimmed (dB) | 0.12 | -0.97 |

The off half costs about 0.4 dB at 60 MHz. The second band misses the 0 dB gain floor at both
corners and the 3 dB flatness row at slow_cold, where the trimmed code 6 gives 1.1 dB less gain at
60 MHz than code 4.

## Trim yield

`make yield` (outside CI) measures the mismatch sigmas of arm R, arm C and pair gain from 30
mismatch samples of the block runs at tt, runs the transistors' 30 samples of the irr bench, and then
puts 1000 model dies at each corner through the tester's trim, holding the code at the corner's
supply and temperature. Its record is `runs/yield.md` (with `runs/yield.json`, which it also
writes), made on commit 95557ad with seed 1. Every die meets the 40 dB band row at every corner,
trimmed and untrimmed.

| corner | yield trimmed | yield untrimmed | worst band, trimmed (dB) | worst band, untrimmed (dB) | most trials | codes chosen |
|---|---|---|---|---|---|---|
| tt | 100 % | 100 % | 47.9 | 47.9 | 3 | 4 on every die |
| slow_cold | 100 % | 100 % | 47.8 | 46.6 | 3 | 5 on 41, 6 on 867, 7 on 92 |
| fast_hot | 100 % | 100 % | 47.8 | 50.4 | 4 | 1 on every die |
| slow_hot | 100 % | 100 % | 47.8 | 50.4 | 4 | 1 on every die |

The model's spread is a little wider than the transistors': at tt the model's dies have a mean of
58.7 dB and a sigma of 2.9 dB at 30 MHz, the 30 transistor samples 59.3 and 2.4 dB, and 9.1 % of the
dies fall at or below the transistors' worst sample (54.5 dB). With the mismatch confined to one
stage at a time, stage 1 converts the most image in 90 % of the dies (median -66 dB), and the worst
die's converted image comes from a 1.5 % gain difference between pair 1's I and Q pairs, as in the
transistors' worst sample.

On a mismatched die the tester's choice is often not the best code: the trim loss exceeds 1 dB on
37 to 44 % of the dies and reaches 4.5 dB, because the two trim frequencies do not see where the
converted image sets the band minimum. The chosen code still gives at least 47.8 dB. The
specification's trim-loss row is judged on the corner's own die without mismatch, where it is 0.03
to 0.12 dB.

## Running it

Two commands do all the set-up and work on a fresh machine:

- `make tt` runs the main job, the whole filter at the typical corner with the drawn array, and
  prints its results table.
- `make test` runs the tests: pytest on the measurement, trim, runner and crossings code, then
  `make layout` and `signoff run` on every configuration in `signoff/`.

CI (`.ci/run`) prints `signoff/pending` and calls `make test`. Longer records are make targets
outside CI:

- `make crossings` runs the shortest bench of each block at the 24 crossings of process, passives,
  temperature and supply and at the input common mode 50 mV either side of vcm, and writes
  `runs/crossings/COMMIT.md` (`CORES=N` runs N at once).
- `make yield` runs the model's 1000 dies at each corner and writes `runs/yield.md` and
  `runs/yield.json` (12 min for the recorded run, two simulations at a time).
- `make band2` prints the second band estimate on the model at tt and slow_cold (about 1 min).
- `make order` puts the model's dies at tt through every order of the four networks, with one, two and
  four times the resistor area in the first network, and writes `runs/notch_order.md` (about 17 min,
  one simulation at a time).
- `make plots RUN=FOLDER LABEL=NAME` draws the datasheet's curves in `doc/plots/` from a finished
  sign-off run folder and `runs/yield.json`. The committed plots were made with
  `RUN=build/signoff/patpoly` of R3 and `LABEL="R3 on 4ca7715, extracted array"`.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification over corners and
  mismatch, and runs DRC, LVS and extraction of the drawn array. Its last line is the verdict, and
  only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
  stands in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`, whose KLayout PCells draw the array.
- Python 3.11 with numpy, pytest, matplotlib and the klayout module (`make` installs what is
  missing). The model solves its nodal equations with numpy's linear solver and imports nothing
  from scipy, so scipy is not installed.

## CPU time

Measured in R3 from the run folders' file times, one thread a run, with eight runs at once: one
function transient (7.7 us of the whole macro at a 0.1 ns step, with the trim search before it)
took 658 s at tt (512 s at tt alone on an idle machine in R2), one two-tone transient about 210 s,
one start-up bench (three transients) about 100 s, and one mismatch sample of the irr bench 13 to
19 s. The model bench took 23 s at tt and 43 to 59 s at the other corners, where it characterises
the blocks twice. The extracted array (about 880 capacitors) makes the function transient 3.4 times
slower than on the schematic array. The whole `patpoly` release run took 15.2 min of wall time on 8
cores (822 s of spec rows and 89 s of planted faults), so about 46 min is expected on 2 cores, which
is over our 30 min budget there. The array's own configuration (DRC, LVS, extraction, its row and
its fault) takes about 15 s. `.ci/run` in a fresh clone with an empty HOME (commit 026e9a3) took
14.5 min of wall time on 8 cores, and both configurations ended SIGNOFF PASS.

## Documents

- `doc/design_review.rst`: the review table, one row for each fault found in the plan or the first cut.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
- `doc/datasheet.md`: the product datasheet, with the curves in `doc/plots/`.
- `runs/yield.md`, `runs/notch_order.md` and `runs/crossings/`: the records of the make targets outside CI.
