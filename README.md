# patpoly

patpoly is a hard macro for the low-IF receiver of a Wi-Fi microcontroller, in IHP SG13G2. It is a
four-stage active polyphase filter that passes the wanted 20 to 40 MHz IF sequence and rejects its
image, on a 1.08 to 1.32 V supply from -40 to 85 C. Each stage is a passive four-phase RC network whose
outputs drive only the gates of two resistor-loaded, degenerated NMOS pairs (one for I, one for Q). The
pair loads return the signal to the next network and set its DC level, so there are no buffers between
stages and every stage sits at the same common mode. Notches are at 16, 22, 34 and 45 MHz. A 3-bit
binary trim bank in every arm, shared by all 16 arms, restores RC after production trim, and four
source followers drive the 1 pF outputs.

```
 mixer 800R   +---------+   +------+   +---------+   +------+        +------+   +----------+
 inip/inin -->|  RC 1   |-->| gm 1 |-->|  RC 2   |-->| gm 2 |-- .. -->| gm 4 |-->| follower |--> outip/outin
 inqp/inqn -->| 16 MHz  |   | I, Q |   | 22 MHz  |   | I, Q |        | I, Q |   |  4 x SF  |--> outqp/outqn
              +---------+   +------+   +---------+   +------+        +------+   +----------+
                   ^ trim2..0 (all 16 arms)             ^ vbn, vcm from ppf_bias (constant gm, start-up, replica)
```

| cell | file | contents |
|---|---|---|
| ppf_array | `cells/ppf_array.spice` | 4 networks x 4 arms, R = 6 kohm rppd, MIM capacitors with three binary bits and PMOS switches |
| ppf_gm | `cells/ppf_gm.spice` | one stage's I and Q pairs, 2.4 kohm loads, 2.2 kohm degeneration, split 90 uA tails |
| ppf_bias | `cells/ppf_bias.spice` | beta-multiplier core with start-up, low-Vov tail mirror (vbn), vcm replica half-circuit |
| ppf_follower | `cells/ppf_follower.spice` | four NMOS source followers with 80 uA sinks |
| patpoly | `cells/patpoly.spice` | top level, wiring only |

## Results

All figures below come from one run, **R1**: `signoff run signoff/patpoly.toml` on commit 14c8350,
2026-12-21, schematic netlists with estimated wire loads (no layout is drawn yet). Trimmed figures use
the code that the trim procedure chose at the corner's process, 27 C and 1.2 V. Untrimmed means code
4. The limits are the specification's.

| figure | limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|
| trim code chosen | | 4 | 6 | 1 | 1 |
| image rejection 20 to 40 MHz, trimmed (dB) | at least 40 | 62.4 | 62.4 | 62.5 | 62.5 |
| image rejection 20 to 40 MHz, untrimmed (dB) | | 62.4 | 62.4 | 62.4 | 62.4 |
| image rejection at 30 MHz, trimmed (dB) | | 63.2 | 63.5 | 63.6 | 63.6 |
| image rejection at 30 MHz, untrimmed (dB) | | 63.2 | 81.2 | 67.8 | 67.8 |
| function transient from power-up at 30 MHz, trimmed (dB) | at least 40 | 63.2 | 63.4 | 63.6 | 63.6 |
| function transient from power-up at 30 MHz, untrimmed (dB) | | 63.2 | 81.1 | 67.7 | 67.7 |
| wanted gain at 30 MHz, trimmed (dB) | 0 to 6 | 4.47 | 3.38 | 4.87 | 1.68 |
| wanted gain at 30 MHz, untrimmed (dB) | | 4.47 | 2.60 | 5.79 | 2.61 |
| two-tone IM3 (dBc) | at most -35 | -49.2 | -41.9 | -52.7 | -50.9 |
| start-up time, worse ramp (us) | at most 10 | 0 | 0 | 0 | 0 |
| supply current after start-up (mA) | at least 0.5 | 1.86 | 1.08 | 2.81 | 1.98 |
| trim trials | at most 4 | 3 | 3 | 4 | 4 |
| trim loss against the best code (dB) | at most 1 | 0.008 | 0.009 | 0.013 | 0.013 |
| trim span (%) | at least 25 | 26.2 | 26.2 | 26.2 | 26.2 |
| largest trim step (%) | at most 8 | 7.50 | 7.50 | 7.50 | 7.50 |
| smallest Vds - Vdsat, tails, sinks and pairs (mV) | at least 50 | 175 | 260 | 100 | 173 |

| figure at tt | limit | R1 |
|---|---|---|
| image rejection at 30 MHz, worst of 30 mismatch samples, trimmed (dB) | at least 34 | 51.5 (sample 15) |
| image rejection at 30 MHz, worst of 30 mismatch samples, untrimmed (dB) | | 51.5 (code 4 is also the trimmed code at tt) |
| input-referred noise at 30 MHz (nV/rtHz) | at most 30 | 15.9 |
| supply current (mA) | at most 2.4 | 1.86 |
| model against transistors at 30 MHz (dB) | at most 3 | not built, listed in `signoff/pending` |

The band figure is the minimum over 41 points from 20 to 40 MHz. At every corner the untrimmed code
already sits inside the ideal cascade's 62 dB plateau (RC between 0.76 and 1.19 of nominal), so the
trim mainly recentres the 30 MHz figure and the gain. The image converted into the wanted sequence by
mismatch, not the filter's own leakage, sets the mismatch figure (`image_converted_30m_db` up to
-54 dB against `image_leak_30m_db` near -63 dB in R1).

Not met or not built: the model row, the drawn array and its configuration of kind analog (the first
row asks for the extracted array, so it is open until then), the planted faults, the datasheet and the
crossings run outside CI. Each stands in `signoff/pending` with its reason.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inip, inin, inqp, inqn | input | quadrature IF from the mixer, 800 ohm a leg, common mode at vcm |
| outip, outin, outqp, outqn | output | source-follower outputs, 1 pF each |
| trim2, trim1, trim0 | input | static RC code, CMOS levels; a set bit removes that bit's capacitors from all 16 arms |
| vcm | output | replica of a stage output common mode for the mixer's common-mode loop, load at most 1 uA |

The trim pins drive the switch gates directly and have no pull devices, so they must be driven at all
times. An open pin floats, and a half-on MSB switch alone costs about 5 dB. The controlling register
should reset to code 4 (mid-scale), which is what "untrimmed" means here. Code 0 gives the largest RC
and code 7 the smallest.

## Production trim

The tester procedure is `patpoly/trim.py`. At the corner's process, 27 C and 1.2 V it applies both
sequences at 22 and 38 MHz, takes the direction from the real part of rho(22 MHz) = M_i/W_w against
the sign that the ideal cascade predicts for a too-large RC, makes three binary steps from code 4, and
measures the one unseen neighbour in a fourth trial. The code whose worse rejection of 22 and 38 MHz
is better is kept, then held across supply and temperature. The benches drive ngspice in pipe mode,
so every trial of a mismatch sample shares one draw. The search steers the wrong way below 0.756 of
nominal RC (the kit's bcs corner is 0.81).

## Running it

Two commands do all the set-up and work on a fresh machine:

- `make tt` runs the main job, the whole filter at the typical corner, and prints its results table.
- `make test` runs the tests: pytest on the measurement, trim and runner code, then `signoff run` on
  every configuration in `signoff/`.

CI (`.ci/run`) prints `signoff/pending` and calls `make test`.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification over corners and
  mismatch. Its last line is the verdict, and only a last line of `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- Python 3.11 with numpy and pytest (`make` installs both). scipy is not imported yet, so it is not installed.

## CPU time

Measured in R1 from the run folders' file times, one thread a run: one function transient (7.7 us of
the whole macro at a 0.1 ns step, with the trim search before it) took 153 s at tt and 147 to 153 s at
the other corners, and one mismatch sample of the irr bench (trim search and two 41-point sweeps)
took about 4 s. The whole `signoff run` took 3.0 min of wall time and 17.5 min of CPU time on 8 cores,
so about 9 min is expected on 2 cores.

## Documents

- `doc/design_review.rst`: the review table, one row for each fault found in the plan.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
