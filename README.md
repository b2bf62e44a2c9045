# patpoly

patpoly is a hard macro for the low-IF receiver of a Wi-Fi microcontroller, in IHP SG13G2. It is a
four-stage active polyphase filter that passes the wanted 20 to 40 MHz IF sequence and rejects its
image, on a 1.08 to 1.32 V supply from -40 to 85 C. Each stage is a passive four-phase RC network whose
outputs drive only the gates of two resistor-loaded, degenerated NMOS pairs (one for I, one for Q). The
pair loads return the signal to the next network and set its DC level, so there are no buffers between
stages and every stage sits at the same common mode. The notches are at 34, 22, 16 and 45 MHz from the
input. A 3-bit binary trim bank in every arm, shared by all 16 arms, restores RC after production
trim, and four source followers drive the 1 pF outputs.

A second IF band, 40 to 80 MHz for the chip's 40 MHz channels, is selected by the `band` pin (and its
complement `bandn`). Every arm's bank is split into two halves under the same trim lines, and one half
sits behind a PMOS band switch at its gate end, so the band pin halves every arm's capacitance and
moves the notches to 68, 44, 32 and 90 MHz. R is never switched. The off half hangs from the lag input,
which a pair drain or the mixer drives, so the gate nets see only the band switch's junction. Each band
has its own code from the same trim procedure, at 22 and 38 MHz or at 44 and 76 MHz.

Each pair's degeneration resistor carries a capacitor bank on the same code, so the pair's gain rises
towards the top of the band and cancels the fall that the next network's input impedance and the
gate capacitance would give. Because the bank follows the code with the arms' ratios, its time
constant R_S C_S follows the trimmed RC over the passives corners. In the second band the gate and
wire capacitance is twice as large against the halved arms, so the boost keeps 0.68 of its first-band
time constant rather than half: 0.32 of every boost capacitor is a first-band part behind band
switches, and the code moves R_S C_S by the arms' ratio in both bands.

```
 mixer 800R   +---------+   +------+   +---------+   +------+        +------+   +----------+
 inip/inin -->|  RC 1   |-->| gm 1 |-->|  RC 2   |-->| gm 2 |-- .. -->| gm 4 |-->| follower |--> outip/outin
 inqp/inqn -->| 34 MHz  |   | I, Q |   | 22 MHz  |   | I, Q |        | I, Q |   |  4 x SF  |--> outqp/outqn
              +---------+   +------+   +---------+   +------+        +------+   +----------+
                   ^ trim2..0, band, bandn (16 arms, 8 pairs)  ^ vbn, vcm from ppf_bias (constant gm, start-up, replica)
```

| cell | file | contents |
|---|---|---|
| ppf_array | `cells/ppf_array.spice`, drawn by `layout/ppf_array.py` | 4 networks x 4 arms, R = 6 kohm rppd (three times the area in network 1), each arm's MIM bank in two halves with three binary bits behind PMOS switches, half B behind a 32 um PMOS band switch, weak pulls on the five control pins |
| ppf_gm | `cells/ppf_gm.spice`, drawn by `layout/ppf_gm.py` | one stage's I and Q pairs, 2.20 kohm loads, 2.3 kohm degeneration with its trimmed boost bank (ppf_boost, 1.52 pF at mid-code in the first band, 0.68 of it in the second), split 90 uA tails |
| ppf_bias | `cells/ppf_bias.spice`, drawn by `layout/ppf_bias.py` | cascoded beta-multiplier core with start-up, tail reference held at the tails' drain voltage by a small loop (vbn), vcm replica half-circuit |
| ppf_follower | `cells/ppf_follower.spice`, drawn by `layout/ppf_follower.py` | four NMOS source followers with 80 uA sinks |
| patpoly | `cells/patpoly.spice`, drawn by `layout/patpoly.py` | top level, the five block instances and the nets between them; `cells/patpoly.v` is its Verilog port view |

The bias core holds the pairs' gm: M1 runs at the pairs' current per square, and gm R_B is fixed by
the beta multiplier, so each pair's loaded gain is a ratio of rppd resistors to first order. The
tails copy a reference device whose drain a PMOS-input amplifier holds at the replica tail's drain,
so the tail current does not follow the supply through the tails' own drains.

The boost bank has a fixed 1.12 pF capacitor across the two sources and three bits of 1, 2 and 4
LSB (7.5 % of C_S each). Each bit is a pair of capacitors from the two sources to vdd behind PMOS
switches whose sources sit at vdd, so a switch sees the whole supply as gate drive and takes the
trim pin itself, on with its gate low like the array's. An NMOS switch across the sources would sit
near 0.5 V at slow_cold and barely turn on. The first-band part of the fixed capacitor (0.36 pF) sits
in two mirrored branches behind NMOS switches on `bandn`, because only an NMOS turns on at the
sources. The bits' first-band parts share one PMOS band switch a side at the vdd end, on `band`.

## Results

All figures below come from one run, **R8**, the release run: `make layout signoff
SIGNOFF_FLAGS=--release` with an empty HOME in a fresh clone of commit 51ecb68, which ran `signoff run
--release` on the seven configurations at once. In every bench of `signoff/patpoly.toml` all four
leaves (array, gm stages, bias and followers) are their capacitance-only extractions from the drawn
layouts, each signoff's own with its like parallel fingers written as one instance with m
(`layout/merge_fingers.py`), joined by `cells/patpoly.spice` with the route loads that the drawn top
cell's extraction gives the nets between the blocks. These figures are marked **extracted** below.
The row of `signoff/patpoly_macro.toml` simulates the whole macro's flat extraction as Magic gives it,
every route and the coupling between them included, and is marked **macro**. The model's figures are
marked **model**, and the Vds - Vdsat row, which only a device gives, comes from
`signoff/patpoly_schematic.toml` and is marked **schematic**. signoff labels every row "on the
schematic" or "configured netlists" whatever the netlist, so the netlist column below is ours.
Trimmed figures use the code that the trim procedure chose at the corner's process, 27 C and 1.2 V,
each band its own. Untrimmed means code 4. The limits are the specification's, and the rows marked
(project) are our own. Every configuration ends **SIGNOFF PASS** under `--release`: `patpoly` with 59
of 59 spec items and its three planted faults caught, `patpoly_macro` with DRC, LVS, extraction, the
LEF and its row (its stretch row on the area is missed, below), `patpoly_schematic` with its headroom
row, and each leaf with DRC, LVS, extraction and its own row (`ppf_array` and `ppf_gm` with their LVS
faults). `signoff/pending` lists nothing.

### First band, 20 to 40 MHz

| figure | netlist | limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| trim code chosen | extracted |  | 4 | 6 | 1 | 1 |
| image rejection 20 to 40 MHz, trimmed (dB) | extracted | at least 40 (stretch 45) | 60.6 | 60.5 | 60.8 | 60.8 |
| image rejection 20 to 40 MHz, untrimmed (dB) | extracted |  | 60.6 | 60.7 | 60.2 | 60.2 |
| image rejection 20 to 40 MHz, whole macro's flat extraction, trimmed (dB) | macro | at least 40 | 60.6 | 60.4 | 60.8 | 60.7 |
| image rejection at 30 MHz, trimmed (dB) | extracted |  | 61.5 | 61.4 | 62.3 | 62.3 |
| image rejection at 30 MHz, untrimmed (dB) | extracted |  | 61.5 | 68.6 | 63.4 | 63.3 |
| function transient from power-up at 30 MHz, trimmed (dB) | extracted | at least 40 | 61.5 | 61.3 | 62.3 | 62.3 |
| function transient from power-up at 30 MHz, untrimmed (dB) | extracted |  | 61.5 | 68.5 | 63.3 | 63.2 |
| wanted gain at 30 MHz, trimmed (dB) | extracted | 0 to 6 (target 2.5 to 4.5) | 3.54 | 3.09 | 4.24 | 3.66 |
| wanted gain at 30 MHz, untrimmed (dB) | extracted |  | 3.54 | 3.89 | 3.46 | 2.90 |
| wanted gain at 20 and 40 MHz, trimmed (dB) | extracted |  | 4.19, 3.65 | 3.80, 3.01 | 4.75, 4.48 | 4.25, 3.83 |
| wanted gain flatness 20 to 40 MHz, trimmed (dB) | extracted | at most 3 (project, target 1.5) | 0.68 | 0.81 | 0.51 | 0.60 |
| wanted gain flatness 20 to 40 MHz, untrimmed (dB) | extracted |  | 0.68 | 0.42 | 1.35 | 1.47 |
| two-tone IM3, 28 and 32 MHz (dBc) | extracted | at most -35 | -49.6 | -41.2 | -53.1 | -53.3 |
| trim trials | extracted | at most 4 | 3 | 3 | 4 | 4 |
| trim loss against the best code (dB) | extracted | at most 1 | 0.26 | 0.28 | 0.08 | 0.08 |
| trim span (%) | extracted | at least 25 | 26.8 | 26.8 | 26.8 | 26.8 |
| largest trim step (%) | extracted | at most 8 | 7.84 | 7.83 | 7.85 | 7.84 |
| model against transistors at 30 MHz, trimmed (dB) | model, extracted | at most 3 at tt | 0.066 | 0.082 | 0.074 | 0.097 |

### Second band, 40 to 80 MHz (project rows)

| figure | netlist | limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| trim code chosen at 44 and 76 MHz | extracted |  | 4 | 6 | 1 | 1 |
| image rejection 40 to 80 MHz, trimmed (dB) | extracted | at least 40 (stretch 45) | 58.9 | 58.7 | 59.2 | 59.2 |
| image rejection 40 to 80 MHz, untrimmed (dB) | extracted |  | 58.9 | 59.1 | 58.6 | 58.6 |
| image rejection 40 to 80 MHz with the first band's code (dB) | extracted |  | 58.9 | 58.7 | 59.2 | 59.2 |
| image rejection at 60 MHz, trimmed (dB) | extracted |  | 59.6 | 59.4 | 60.3 | 60.3 |
| image rejection at 60 MHz, untrimmed (dB) | extracted |  | 59.6 | 64.7 | 60.9 | 60.8 |
| mode change: first band from power-up, band and code switched, rejection at 60 MHz 1 us later (dB) | extracted | at least 40 | 59.6 | 59.3 | 60.4 | 60.3 |
| wanted gain at 60 MHz, trimmed (dB) | extracted | 0 to 6 (target 2.5 to 4.5) | 3.51 | 2.52 | 4.49 | 3.90 |
| wanted gain at 40 and 80 MHz, trimmed (dB) | extracted |  | 3.77, 3.69 | 3.04, 2.44 | 4.52, 4.89 | 4.02, 4.21 |
| wanted gain flatness 40 to 80 MHz, trimmed (dB) | extracted | at most 3 (target 1.5) | 0.27 | 0.60 | 0.47 | 0.35 |
| wanted gain flatness 40 to 80 MHz, untrimmed (dB) | extracted |  | 0.27 | 0.47 | 0.94 | 1.08 |
| two-tone IM3, 56 and 64 MHz (dBc) | extracted | at most -35 | -47.9 | -41.1 | -51.2 | -51.5 |
| trim trials | extracted | at most 4 | 3 | 3 | 4 | 4 |
| trim loss against the best code (dB) | extracted | at most 1 | 0.39 | 0.47 | 0.16 | 0.16 |
| trim span (%) | extracted | at least 25 | 26.2 | 26.3 | 26.1 | 26.2 |
| largest trim step (%) | extracted | at most 8 | 7.77 | 7.77 | 7.78 | 7.79 |
| model against transistors at 60 MHz, trimmed (dB) | model, extracted | at most 3 at tt | 0.026 | 0.0089 | 0.047 | 0.064 |

In both bands the trim chose the same code at every corner, so one trim would serve both (the stretch
row `irr_band2_first_code`). The mode change's first-band window gave 3.49 dB of gain at 30 MHz at tt.
The second band's gain target is met with little to spare at both ends (2.52 dB at slow_cold,
4.49 dB at fast_hot), because its spread over the corners is 1.97 dB against the 2 dB window, and
the loads were set to 16.60 um to centre it once the drawn routes replaced the estimates
(`doc/design_notes.md`).

### Both bands, bias and supply

| figure | netlist | limit | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|---|---|
| start-up time, worst of three runs (us) | extracted | at most 10 | 1.47 | 2.05 | 0.98 | 1.87 |
| supply current after start-up, least of three runs (mA) | extracted | at least 0.5 | 1.96 | 1.18 | 2.99 | 2.82 |
| smallest Vds - Vdsat, inputs at vcm and 50 mV either side (mV) | schematic | at least 50 (project) | 101 | 71 | 71 | 75 |
| tail current change with the inputs 50 mV below vcm (%) | extracted | -3 to 3 (project) | -1.71 | -2.51 | -1.22 | -1.68 |
| vcm minus the worst stage common mode (mV) | extracted | -10 to 10 (project) | -3.5 | -3.4 | -3.4 | -4.5 |
| network 1 alone, wanted over image at twice its notch | extracted | 2.97 to 3.03 (project) | 3.001 | 2.989 | 3.010 | 2.984 |
| open control pins, worst distance from the rail (% of vdd) | extracted | at most 10 (project) | 1.80 | 0.85 | 7.19 | 3.92 |
| code and band read with every control pin open | extracted | 4 and the first band (project) | 4, 1 | 4, 1 | 4, 1 | 4, 1 |
| largest pull current into a driver, whole macro (uA) | extracted | at most 1 (project) | 0.55 | 0.47 | 0.60 | 0.31 |
| core current change, 1.08 to 1.32 V, from R_B's drop (%) | extracted | at most 3 (project) | 1.40 | 1.69 | 1.20 | 1.55 |
| tail current change, 1.08 to 1.32 V (%) | extracted | at most 3 (project) | 1.20 | 1.40 | 1.05 | 1.31 |
| tail reference start-up after a 1 us ramp (us) | extracted | at most 10 (project) | 1.46 | 3.59 | 0.55 | 1.59 |
| core and tail overshoot after a 1 uA kick (%) | extracted | at most 10 (project) | 0, 0.001 | 0, 0.003 | 0, 0.002 | 0, 0.002 |

| figure at tt or a crossing | netlist | limit | first band | second band |
|---|---|---|---|---|
| image rejection at the centre, worst of 30 mismatch samples (dB) | extracted | at least 34 | 56.8 (sample 20, code 4) | 56.3 (sample 20, code 4) |
| wanted gain at the centre over the 30 mismatch samples, trimmed (dB) | extracted | (printed) | 3.00 to 3.99 | 2.92 to 4.26 |
| supply rejection at the centre, 30 mismatch samples, code 4 (dB) | extracted | (project, printed) | 43.1 to 57.0 | 43.0 to 54.3 |
| input-referred noise at the centre (nV/rtHz) | extracted | at most 30 | 16.4 | 15.8 |
| supply current (mA) | extracted | at most 2.4 | 1.96 | 1.96 |
| wanted gain at ff, bcs, -40 C, 1.32 V, trimmed (dB) | extracted | 0 to 6 (project) | 4.42 | 4.56 |
| wanted gain at ss, wcs, 85 C, 1.08 V, trimmed (dB) | extracted | 0 to 6 (project) | 2.80 | 2.54 |
| flatness at ff, bcs, -40 C, 1.32 V, trimmed (dB) | extracted | at most 3 (project) | 0.52 | 0.37 |
| flatness at ss, wcs, 85 C, 1.08 V, trimmed (dB) | extracted | at most 3 (project) | 0.77 | 0.43 |
| tail reference start-up at ss, bcs, -40 C, 1.08 V (us) | extracted | at most 10 (project) | 3.00 | |

The band figure is the minimum over 41 points of each band. The worst first-band mismatch sample (20)
has an image leak of -64.1 dB and a converted image of -61.6 dB at 30 MHz, -63.1 dB of it already at
network 1's outputs and -61.7 dB after pair 1. The worst second-band sample (20) has -64.1 dB and
-60.9 dB at 60 MHz, with -62.4 dB converted at network 1's outputs and -61.1 dB after pair 1. The irr
benches print these per-stage figures (`converted_g1_db` to `converted_d4_db`) for every sample.
The mismatch samples chose code 3 or 4 in both bands.

The supply rejection is the vdd ripple over the worse of the I and Q differential outputs. Without
mismatch the drawn leaves gave 51.5 dB at 30 MHz and 54.4 dB at 60 MHz in R7, because the drawn p
and n sides are not alike, and mismatch moves it either way from there. The boost banks do not set it
(`doc/design_notes.md`).

The drawn top changed little against R7, whose nets between the blocks carried floorplan estimates:
the band rejection is the same within 0.01 dB at every corner, and the gain is 0.03 to 0.04 dB lower
in the first band and up to 0.01 dB higher in the second, once the loads went from 16.64 to 16.60 um.
The whole macro's own extraction gives the same band rejection as the extracted leaves with route
loads within 0.06 dB at every corner (60.4 to 60.8 dB), so the coupling between routes that the
route loads leave out costs next to nothing. The worst mismatch sample moved from 57.4 to 56.8 dB in
the first band and rose from 56.1 to 56.3 dB in the second.

### Passband

The release's wanted gain fell 5.9 dB from 20 to 40 MHz at tt. Each pair drives its load in parallel
with the next network's input impedance, which falls with frequency, and the gate and wire
capacitance at each network output lowers the top of the band (`doc/design_notes.md` has the
release's share of each block). Two changes flatten it: the loads went from 2.4 to 2.12 kohm, stiffer
against the next network, and each pair's degeneration carries the trimmed boost bank, whose zero near
45 MHz lifts the pair's gain towards the top of the band. The gain that the stiffer loads and the
34 MHz network in front take is returned by the boost.

Each block's tilt below is its gain at 20 MHz minus its gain at 40 MHz at code 4, from the stages bench
in R8 (each pair loaded by the real next network, all four leaves extracted). A negative tilt rises
across the band. At fast_hot and slow_hot the trim chooses code 1, where the flatness is 0.51 and
0.60 dB; the figures at code 4 show how the boost and the networks pull against each other away from
the code.

| block | tt (dB) | slow_cold (dB) | fast_hot (dB) | slow_hot (dB) |
|---|---|---|---|---|
| network 1, 34 MHz | 0.53 | 0.72 | 0.32 | 0.33 |
| pair 1 | -0.33 | -0.74 | 0.13 | 0.15 |
| network 2, 22 MHz | 0.82 | 0.96 | 0.64 | 0.65 |
| pair 2 | -0.59 | -0.98 | -0.11 | -0.09 |
| network 3, 16 MHz | 0.97 | 1.03 | 0.86 | 0.87 |
| pair 3 | 0.02 | -0.28 | 0.31 | 0.34 |
| network 4, 45 MHz | 0.34 | 0.55 | 0.14 | 0.14 |
| pair 4, into the followers | -1.31 | -1.57 | -1.01 | -0.99 |
| followers | 0.09 | 0.13 | 0.07 | 0.07 |
| whole macro, code 4 | 0.53 | -0.16 | 1.35 | 1.47 |

At code 4 the whole macro's tilt at tt is 0.54 dB, close to its flatness of 0.68 dB, because the
wanted gain dips in the middle of the band. The flatness rows take the maximum minus the minimum over
its 41 points.

Per-stage gains at 30 MHz at code 4 from the same bench:

| stage | tt | slow_cold | fast_hot | slow_hot |
|---|---|---|---|---|
| network 1 (dB) | 1.78 | 1.72 | 1.80 | 1.78 |
| pair 1 (dB) | -1.51 | -1.39 | -1.52 | -1.62 |
| network 2 (dB) | 1.81 | 1.66 | 1.92 | 1.90 |
| pair 2 (dB) | -1.87 | -1.69 | -1.94 | -2.04 |
| network 3 (dB) | 1.64 | 1.46 | 1.81 | 1.78 |
| pair 3 (dB) | -0.45 | -0.41 | -0.40 | -0.50 |
| network 4 (dB) | 1.73 | 1.71 | 1.69 | 1.68 |
| pair 4 (dB) | 1.89 | 2.27 | 1.59 | 1.50 |
| follower (dB) | -1.48 | -1.44 | -1.47 | -1.57 |
| whole macro, untrimmed (dB) | 3.54 | 3.89 | 3.46 | 2.90 |

The stages bench before R7 held the first-band boost switches at 1.0 V on the gate through a
receiver bug (`doc/design_notes.md`), so its earlier per-stage figures are not comparable.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy, and each begins by saying that
it is a deliberate test bug.

| fault | patches | caught by | R8 |
|---|---|---|---|
| `startup_injector_left_out.patch`, the bias core's start-up injector removed | `layout/ppf_bias.py` and `cells/ppf_bias.spice` | start-up time row | 1e6 us (never) at slow_cold, 43.5 us at tt, 15.9 us at slow_hot, 2.30 us at fast_hot |
| `q_pair_degeneration_mistyped.patch`, the Q pairs' degeneration typed 13.7 um for 17.3 um | `layout/ppf_gm.py` and `cells/ppf_gm.spice` | band rejection row | 27.5 to 35.2 dB at the four corners |
| `ip_arm_band_switch_shorted.patch`, network 1's ip arm drawn as its own cell with half A's top strap run on into half B's, so its band switch is shorted | `layout/ppf_array.py` and `cells/ppf_array.spice` | second band's rejection row | 21.43 to 21.45 dB at the four corners |
| `qn_capacitor_from_in.patch`, the qn arms' capacitors strapped to the in input | `layout/ppf_array.py` | LVS in `signoff/ppf_array.toml` | fails |
| `gm_q_drain_on_i.patch`, one of xmq1's input fingers with its drain strapped to din | `layout/ppf_gm.py` | LVS in `signoff/ppf_gm.toml` | fails (13 NMOS in the layout against 12) |

A fault that patches a drawn leaf is built with `make layout REBUILD=CELL`, which redraws that leaf
and its merged netlist whatever the time of the GDS in signoff's copy, and then what depends on the
leaf: the top cell, its LEF, its extraction and the route loads (about 15 s), since the benches read
the route loads. The other leaves are not redrawn. At fast_hot
the start-up fault does not show, because leakage of the PMOS mirror starts the core without its
injector. The degeneration fault moves the model's figure with the transistors': at tt the model's
rejection at 30 MHz falls from 61.55 to 40.40 dB and the transistors' from 61.49 to 40.37 dB, both at
code 6 (`signoff sim signoff/patpoly.toml model --corner tt` on a copy of commit 5834b29 with the
patch applied and `make layout` run).

### Crossings

`make crossings` was run five times outside CI, and the records are in `runs/crossings/`. The first
four predate the drawn gm stages, bias and followers, so they hold those blocks' schematics. The fifth
is R8's circuit with every leaf drawn and the route loads of the drawn top.

- After the bias repair, on the schematic array (commit 5a0fc7e, `5a0fc7e-dirty.md`): every row was
  met at the 26 crossings except the core overshoot at two cold crossings, where the tail reference
  loop had not started. That was mended (`doc/design_notes.md`) and is now the row
  `tail_loop_startup_cold`.
- On the extracted array of the release (commit 9b7eb8d, `9b7eb8d-dirty.md`): every row met at every
  crossing, with a trimmed gain of 2.79 to 4.38 dB. Flatness was not recorded then.
- After the passband work, the new notch order and network 1's larger resistors (commit 752d9c8,
  whose circuit is R4's, `752d9c8.md`, `make crossings CORES=5`): every row is met at every crossing
  and no figure is off its design target. The trimmed gain runs from 3.27 dB (ss, wcs, -40 C, 1.08 V,
  which is the slow_cold corner) to 4.28 dB (ff, bcs, -40 C, 1.32 V), untrimmed from 3.00 to 4.42 dB.
  Flatness is 0.41 to 0.66 dB trimmed and 0.52 to 1.28 dB untrimmed. The band rejection is at least
  60.5 dB trimmed and 58.2 dB untrimmed, IM3 at most -41.7 dBc, headroom at least 60 mV (ff, wcs,
  85 C, 1.08 V), and the core and tail currents move at most 2.4 % and 1.5 % from 1.08 to 1.32 V.

- With the second band (`d96504c.md`, `make crossings CORES=6`): every row is met at every crossing
  in both bands and no figure is off its design target. The run started on commit 90fa9ab and the
  record is named by the commit at its end, d96504c; the commits between change only the model's pair
  fit, the yield record and documents, none of which the crossing benches use. The trimmed gain at
  30 MHz runs from 2.37 dB (ss, wcs, 85 C, 1.08 V) to 3.99 dB (ff, bcs, -40 C, 1.32 V), and at 60 MHz
  from 2.55 to 4.53 dB at the same two crossings. Flatness is 0.44 to 0.74 dB in the first band and
  0.26 to 0.77 dB in the second, band rejection at least 60.2 and 58.3 dB, and IM3 at most -41.3 and
  -40.9 dBc (ss, wcs, -40 C, 1.08 V). It ran beside `make yield` and a CI run, in about 52 min.

- On the drawn macro (`51ecb68.md`, `make crossings CORES=3` on R8's commit 51ecb68, beside the
  release run and `make yield`, in 102 min): every row is met at every crossing in both bands and no
  figure is off its design target. The trimmed gain at 30 MHz runs from 2.80 dB (ss, wcs, 85 C,
  1.08 V) to 4.42 dB (ff, bcs, -40 C, 1.32 V), and at 60 MHz from 2.52 dB (ss, wcs, -40 C, 1.08 V) to
  4.56 dB (ff, bcs, -40 C, 1.32 V). Flatness is 0.51 to 0.81 dB in the first band and 0.23 to
  0.60 dB in the second, band rejection at least 60.5 and 58.7 dB, IM3 at most -41.2 and -41.1 dBc
  (ss, wcs, -40 C, 1.08 V), headroom at least 60 mV (ff, wcs, 85 C, 1.08 V), and the core and tail
  currents move at most 1.8 % and 1.5 % from 1.08 to 1.32 V. signoff 1.6c no longer names the
  netlist in its verdict lines, which stopped the record's tabulation after the runs had ended; the
  parser now takes the netlist from values.csv, and the record was tabulated from the same runs by
  `python3 -m patpoly.crossings --collect`, so its commit reads 51ecb68-dirty (that parser and the
  new yield record).

The boost follows the code, so the gain crossings keep their places: the highest is still ff, bcs,
-40 C, 1.32 V, which `gain_fast_cold` and `flatness_fast_cold` hold in CI. At the two common-mode
crossings (vcm +-50 mV at tt) the bias and headroom benches are not run, since the bias deck has no
mixer and the headroom deck sweeps that offset itself at every corner.

## Drawn array

`layout/ppf_array.py` draws the four networks left to right in signal order, each as a cross-quad of
four identical arm cells (I arms on one diagonal, Q arms on the other, mirrored about both axes),
with the resistor segments of a tile in one ABCD DCBA row between shorted dummies. Network 1's
resistor row holds 3.46/39.76 um segments (three times the area of the others), and its length sets
where the arms and supply lines sit in every tile, so those lines still run straight. The straps that
join each arm's two resistor halves run on Metal5, apart from each other, to keep the middle nodes
light.

In each arm the four fixed units sit in one row in A B B A order on a shared lag plate. Out reaches
half A's units from a TopMetal1 spine below the row and half reaches half B's from a spine above it,
so the two nets never cross. The seven bit columns each hold a half A unit with a half B unit above
it, and their two 4 um switches sit under them on either side of one well tie, with the same gate
strap down to the trim lines. The 8-finger band switch stands beside the last column with its drains
on out. The supply and control lines (vdd, band, trim2, trim1, trim0) run the length of the array,
and the five pin pulls stand upright at the left end, beside a substrate tie as tall as they are.
`make layout` writes `build/gds/ppf_array.gds`, and `layout/picture.py` made `doc/ppf_array.png`.

![ppf_array](doc/ppf_array.png)

The array is 640.7 x 164.2 um (0.105 mm2, 568.7 um long before the top cell widened its tile gaps), of which the MIM is 0.014 mm2. The extracted wiring
capacitance (C only, device capacitors excluded) from `signoff extract signoff/ppf_array.toml
ppf_array` and `$PYTHON_EXE layout/arm_capacitance.py` on commit 06c95b8:

| network | out net (fF) | lag net (fF) | half net (fF) | out to lag (fF) | out to half (fF) | spread over the four arms, out / lag / out to lag (%) |
|---|---|---|---|---|---|---|
| 1, 34 MHz | 40.6 | 68.1 to 68.2 | 23.7 | 3.80 to 3.97 | 8.73 | 0.1 / 0.3 / 4.3 |
| 2, 22 MHz | 44.9 to 45.0 | 69.8 to 69.9 | 27.1 | 4.64 to 4.83 | 10.23 | 0.2 / 0.1 / 4.0 |
| 3, 16 MHz | 51.1 to 51.2 | 77.5 to 77.6 | 32.2 | 5.70 to 5.89 | 12.62 | 0.2 / 0.1 / 3.3 |
| 4, 45 MHz | 38.0 to 38.1 | 60.2 to 60.3 | 23.0 | 3.63 to 3.82 | 8.52 | 0.3 / 0.2 / 5.1 |

Each lag figure is the whole input net, which the arm shares with the arm that takes that input.
The out-to-half coupling, about 3.8 fF of it inside the band switch's interleaved fingers, reaches
lag through half B when the band switch is off. Half A's fixed units are therefore a little smaller
than half B's (9.45 x 9.5 against 9.85 x 9.9 um in network 1), so that the second band holds half of the
first band's capacitance with the wiring counted (0.499 to 0.502 at three corners). The rppd bodies
extract as floating nets of a few fF and are not counted. The band line carries 246 fF. The layout
fault (`tests/faults/qn_capacitor_from_in.patch`, the qn arms' capacitors strapped to the in input)
is caught by LVS in `signoff/ppf_array.toml`.

## Drawn leaves

The gm stages, bias and followers are drawn like the array, each by its own script from the kit's
PCells, and each has its own configuration of kind analog with DRC, LVS, capacitance extraction and
one row on the block alone. All four leaves have their layout key in `signoff/patpoly.toml`, so every
row there is simulated on the four extractions joined by `cells/patpoly.spice`, with the route loads
of `build/route_loads.spice` on the nets between the blocks (below).

- `layout/ppf_gm.py` puts the two boost banks in the lower part of the stage, the I bank on the left
  and its mirror image for Q on the right, with identical switch wiring. Above them sit the tail row
  (two-finger units of 9 um, ABCD DCBA, with a dummy finger at each end), the input row (the four
  input devices as 32 single 5 um fingers, ABCD DCBA four times, with dummies and ties) and the rppd
  row (loads and degeneration between dummies). Every source, gate and drain track lies between vss
  shields. The gate tracks are on a 2 um pitch, because their wiring loads the network outputs, and
  the I nets take the outer tracks and the Q nets the inner ones, so a gradient up the tracks loads
  I and Q alike. The eight signal ports are Metal3 stubs at the top edge, and the rails and control
  lines run across the whole width on Metal2.
- `layout/ppf_bias.py` draws the core common-centroid (`xmc2 xmc2 xm2 xm2 xm1 xm2 xm2 xmc2 xmc2` with
  dummies), the four PMOS mirror devices interdigitated in two-finger units over four rows, and R_B
  and the replica's resistors in rows with dummies. A well tie follows every second mirror unit. The
  inner nets vn, vpb, sb, sref and sr1 are labelled, so benches reach them under a layout fault.
- `layout/ppf_follower.py` puts each phase in a column, its follower above its sink, with half-width
  dummies at both row ends, inputs at the top edge and 1 um outputs at the bottom edge.

![ppf_gm](doc/ppf_gm.png)

Each leaf passes DRC, LVS and extraction in its own configuration, and its own row there:

| leaf | size (um) | area (mm2) | MIM (mm2) | own row | R8, four corners |
|---|---|---|---|---|---|
| ppf_array | 640.7 x 164.2 | 0.1052 | 0.0142 | network 1's wanted over image at twice its notch, 2.97 to 3.03 | 2.984 to 3.010 |
| ppf_gm, each of four | 130.0 x 96.5 | 0.0125 | 0.0057 | I over Q pair gain at 30 MHz into the next network, -0.03 to 0.03 dB | 0.0006 to 0.0007 dB |
| ppf_bias | 98.4 x 114.4 | 0.0113 | 0.00005 | start-up from a held zero-current core, at most 10 us | 1.04 to 4.70 us |
| ppf_follower | 37.5 x 24.0 | 0.0009 | | gain at 60 MHz into 1 pF from 1.3 kohm, at least -2 dB | -1.84 to -1.56 dB |

The planted LVS fault of the gm stage, `tests/faults/gm_q_drain_on_i.patch` (one of xmq1's fingers
with its drain strapped to din in the finger table), is caught by LVS in `signoff/ppf_gm.toml`.

The array is 72 um longer than before the top cell, because the gaps between its tiles are now 27 um,
room for each stage's straps.

## Drawn macro

`layout/patpoly.py` places the four leaves in one cell, `patpoly`, and draws every net between them.
The array sits on top. Each gm stage sits under the gap behind its network's tile, so that its eight
ports on its top edge meet eight straps coming straight down the gap: the gates from the tile's
outputs and the drains up to the next tile's inputs, on Metal4 at the stage's 3 um pitch with a vss
shield on each side of every strap. Every strap of a group spans the same height and every jog runs
across its whole group, so the four phases of a net carry the same route whatever point they are
tapped at (their extracted route loads agree within 0.11 fF). The bias stands at the left end of the
stage row, upright like the stages, so its tail reference and replica face the same way as their
tails. A channel over it carries vdd, the stages' vss and the five control lines from the macro's
left edge to a drop beside the first stage, and the array's control straps come down into it. The
array's own ground (pulls, dummies, shields) runs on a column of its own from the vss pin, apart
from the pairs' ground. The rails and control lines bridge from stage to stage, and the followers,
turned a quarter, stand beside the last stage with their inputs facing its drain straps.

![patpoly](doc/patpoly.png)

| pin | side | layer | place (um from the lower left corner) |
|---|---|---|---|
| inip, inqp, inin, inqn | top | Metal4, 0.6 um | x = 41.5, 43.5, 45.5, 47.5 |
| outip, outqp, outin, outqn | right | Metal3, 1.0 um | y = 110.7, 117.7, 124.7, 131.7 |
| vcm | bottom | Metal3, 0.4 um | x = 102.4 |
| vdd | left | Metal2, 2.0 um | y = 115.9 |
| vss | left | Metal2, 2.0 um | y = 118.5 |
| trim2, trim1, trim0, band, bandn | left | Metal2, 0.4 um | y = 120.3, 121.3, 122.3, 123.3, 124.3 |

The macro is 744.8 x 291.2 um, 0.2169 mm2, against a design target of 0.16 mm2, which it misses (the
stretch row `macro_area` of `signoff/patpoly_macro.toml` prints it). The leaves alone already covered
0.156 mm2 before the top cell, so the target needs smaller leaves (`doc/design_notes.md`).

| part | area (mm2) | share of the macro | MIM (mm2) | share of the MIM |
|---|---|---|---|---|
| ppf_array | 0.1052 | 48.5 % | 0.0142 | 38.3 % |
| ppf_gm, four stages | 0.0502 | 23.1 % | 0.0229 | 61.6 % |
| ppf_bias | 0.0113 | 5.2 % | 0.00005 | 0.1 % |
| ppf_follower | 0.0009 | 0.4 % | | |
| routes and white space | 0.0494 | 22.8 % | | |
| patpoly | 0.2169 | | 0.0371 (17.1 %) | |

`make layout` writes `build/gds/patpoly.gds`, Magic's LEF of it in `build/lef/patpoly.lef` (every
labelled port a pin on its metal with its direction and use, the rest obstruction, `layout/lef.tcl`),
the macro's flat extraction and the route loads below. Neither the GDS nor the LEF is committed. The
chip's netlist takes `cells/patpoly.v`, a Verilog port view whose ports follow `cells/patpoly.spice`
(Icarus parses it in the tests). `signoff/patpoly_macro.toml` holds the whole macro: DRC, LVS of the
flat layout against `cells/patpoly.spice` and the leaves' schematics, extraction, the LEF, and one row
on the flat extraction at every corner, the band rejection after trim from the irr bench. Metal
density fill is left to the chip.

### Route loads

`cells/patpoly.spice` holds only the five block instances, because LVS of the drawn macro refuses
ideal elements. The capacitance of the routes between the blocks comes from the macro's own flat
extraction instead. `python3 layout/route_loads.py` reads `build/extracted/patpoly.spice`, the four
leaves' extractions beside it and `cells/patpoly.spice`, and writes `build/route_loads.spice`. For
every net of the top level other than vdd and vss, the route load is the net's total capacitance in
the macro's extraction, whatever the other terminal, less the total of every leaf port on that net
in the leaf's own extraction. A negative difference, where a top strap shields leaf wiring, is set to
zero and printed with both figures. A net without capacitance in any of these extractions, a
capacitor line that cannot be read or a missing file stops the script. It prints each net's three
figures in fF, and `--extracted DIR` reads the extractions from another folder.

The file holds one subcircuit, `patpoly_routes`, whose ports are vss and then every net, the macro's
pins in their port order followed by the internal nets as they first appear in
`cells/patpoly.spice`. Each net has one capacitor `croute_NET` to vss, written even when it is zero.
The decks `benches/receiver.sp` and `benches/pins.sp` include it and place one instance beside every
patpoly instance, with the pins on the bench's own nodes and the internal nets by their hierarchical
names (`xdut.g1ip`). The command benches add the same instance unless `$SIGNOFF_NETLIST` defines
patpoly itself, as the macro's own extraction does, since that already holds the routes. The model
takes its wire loads from the same file. A missing file stops every one of them.

R7 and every earlier run used floorplan estimates in `cells/patpoly.spice` instead: 8 fF on each
input, 16 fF on each network output, 20 fF on the drains of pairs 1 to 3, 12 fF on those of pair 4
and 80 fF on vbn, all to vss. The outputs, the control lines and vcm carried none.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| inip, inin, inqp, inqn | input | quadrature IF from the mixer, 800 ohm a leg, common mode at vcm |
| outip, outin, outqp, outqn | output | source-follower outputs, 1 pF each |
| trim2, trim1, trim0 | input | static RC code, CMOS levels; a set bit removes that bit's capacitors from all 16 arms and from the boost bank of all 8 pairs; weak pull to code 4 |
| vcm | output | replica of a stage output common mode for the mixer's common-mode loop, load at most 1 uA |
| band | input | static CMOS band select: low for 20 to 40 MHz, high for 40 to 80 MHz; weak pull to low |
| bandn | input | the complement of band from the same register, for the NMOS band switches at the pair sources; weak pull to high |

The controlling register should reset to code 4 (mid-scale), which is what "untrimmed" means here,
and to the first band. Code 0 gives the largest RC and code 7 the smallest. The register holds one
code for each band and writes it with the band, and it must drive band and bandn as complements. The
macro has no logic, so bandn is a pin rather than an inverter.

### Open control pins

Each control pin has an always-on pull in ppf_array towards its level at code 4 in the first band:
trim2 and bandn are pulled up by a 0.15/16 um PMOS, trim1 and trim0 down by a 0.15/60 um NMOS, and
band down by a 0.15/44 um NMOS, shorter because the band line carries the gates of 32 band switches. An open pin therefore settles at its
rail after power-up instead of leaving half-on switches, which cost about 5 dB for one MSB alone, and
an undriven macro runs at code 4. The pulls conduct most at ff, 1.32 V and -40 C, outside the
sign-off corners. There the band pin, with its shorter pull, takes the most current from its driver,
within the datasheet's 1 uA drive condition, so a pin driven through 1 kohm moves by under a
millivolt. That comes from a DC operating point of the whole macro's flat extraction with every pin
driven to the rail opposite its pull, made outside the project's benches; the pins bench has not
been run at that condition, so no figure is given.

The pins bench ramps the supply over 1 us with the five pins open, reads them 7 us after the ramp,
and measures each pull against a driver in a second whole macro, so the driver carries the gates of
the boost and band switches in the gm stages as well as the array's. In R8 every open macro read code
4 and the first band. The worst pin was trim1 at fast_hot, 7.2 % of vdd above vss, lifted by the gate
tunnelling current of the switches it drives and of its own pull. The largest pull into a driver was
0.60 uA, on band at fast_hot (trim2 rose from 0.47 to 0.53 uA there once the whole macro was held). During the ramp the switch
gates couple trim1 and trim0 up to 0.6 to 0.7 of vdd at slow_hot, so an open macro reads a higher code
until about 0.5 us after the ramp.

## Production trim

The tester procedure is `patpoly/trim.py`. At the corner's process, 27 C and 1.2 V it applies both
sequences at 22 and 38 MHz, takes the direction from the real part of rho(22 MHz) = M_i/W_w against
the sign that the ideal cascade predicts for a too-large RC, makes three binary steps from code 4, and
measures the one unseen neighbour in a fourth trial. The code whose worse rejection of 22 and 38 MHz
is better is kept, then held across supply and temperature. The benches drive ngspice in pipe mode,
so every trial of a mismatch sample shares one draw. The search steers the wrong way below 0.756 of
nominal RC (the kit's bcs corner is 0.81). The second band runs the same search at 44 and 76 MHz,
since its network is the first band's at twice each frequency. `patpoly/bands.py` holds the one table
of both bands (edges, centre, trim and two-tone frequencies) that the benches, the trim, the model,
the crossings and the plots read.

## Model

`patpoly/model.py` solves the four-phase cascade by nodal analysis at each frequency. Its 36 nodes
are the four input pins and the four phases at every network output and pair drain. It holds:

- the 800 ohm mixer legs and the route loads of `build/route_loads.spice` on the inputs, network
  outputs and pair drains;
- every arm as its R (with the small bridging capacitance that the rppd line shows) and its capacitor
  branch C(code) in series with the switch on-resistance, each net's capacitance to ground by code
  (which carries the off bits' loading), and the extracted coupling between the nets of a network;
- every pair at each code as its transconductance G (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), R_L with
  the device output conductance, and input, Miller and output capacitance;
- the drawn stage's capacitance between each port of its I pair and each port of its Q pair, as
  cross terms of the matrix;
- the followers as gain and pole into 1 pF, with their input admittance.

Each arm's R and C and each pair's gain carry their own mismatch factor, and C follows the code.
The parameters come from `patpoly/blocks.py`, which the model bench runs at the bench's own corner
through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the array is its extraction. The array sits in
its own ngspice process with its 32 ports held at the bias's vcm. At each code one run drives every
port together (each net's admittance to ground) and four runs drive one input leg in all four
networks at once (each arm's R and C). At code 4 four more runs drive the output legs (the coupling
between nets). The gm stages and followers sit on ppf_bias in a second process, gates at vcm and
drains held through 1 F. At each code four differential sweeps of five points from 20 to 60 MHz,
one pair at a time with the other held at zero, give every pair's admittances, and at code 4 eight
single-port runs give the coupling between the two pairs' ports. The transconductance is fitted over the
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

The table is R8's, transistors / model, first band at 30 MHz and second band at 60 MHz.

| figure in R8 | tt | slow_cold | fast_hot | slow_hot |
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

With the drawn stages the error grew from about 0.002 dB (R5, schematic stages) to these figures.
The stage's I and Q pairs couple through their shared wiring, and a model that held each pair alone
picked code 5 against the transistors' 6 in the second band at slow_cold, 3.47 dB off at 60 MHz.
The cross terms took that to 0.0084 dB with the same code. What is left is largest untrimmed at
fast_hot and slow_hot (0.30 to 0.36 dB in R8), where the rejection at code 4 is high and the capacitive
coupling is taken at mid-scale code and the band's centre only.

A first model without the coupling between nets was 0.9 dB high at tt, and a first pair fit with one
pole could not follow the boost's phase lead (`doc/design_notes.md`). The model and the transistors
pick the same code at every corner. The remaining gain difference at the band edges comes from the
pair's gate and drain terms, which are taken at 30 MHz only.

The model covers both bands. `blocks.characterise` sets the band pins and characterises the array
and the pairs at the band's centre (30 or 60 MHz), with the pair fit over five points of that band,
so the second band's model carries the off halves and the band switches as the circuit has them. The
model bench runs as `model` and `model_band2`.

## Trim yield

`make yield` (outside CI) measures the mismatch sigmas of arm R and arm C for each network and of pair
gain, in both bands, from 30 mismatch samples of the block runs at tt, runs the transistors' 30 samples
of the irr and irr_band2 benches, and then puts 1000 model dies at each corner through the tester's
trim in each band, holding the code at the corner's supply and temperature. Every die keeps its unit
deviations in both bands, each scaled by the band's own sigma. Its record is `runs/yield.md` (with
`runs/yield.json`), made on commit 51ecb68, R8's circuit with the drawn leaves and the route loads of
the drawn top, with seed 1 in 51 min, two simulations at a time beside `make crossings` and the
release run. Every die meets the 40 dB band row at every corner in both bands, trimmed and untrimmed.
The worst trimmed die gives 52.2 dB in the first band and 51.5 dB in the second, both at slow_cold,
and `runs/yield.md` has each corner and band.

At tt the model's dies give 60.9 dB mean and 1.5 dB sigma at 30 MHz against the transistors' 60.9
and 1.7 dB, and 59.2 and 1.3 dB at 60 MHz against 59.9 and 1.9 dB. The second band's capacitor
sigmas are about 1.5 times the first band's, since half of each bank stays on. On a mismatched die
the tester's choice is often not the best code (the trim loss exceeds 1 dB on a quarter to two
fifths of the dies in the first band), because the two trim frequencies do not see where the
converted image sets the band minimum. The specification's trim-loss row is judged on the corner's
own die without mismatch, where it is at most 0.47 dB in either band (R8).

## Running it

Two commands do all the set-up and work on a fresh machine:

- `make tt` runs the main job, the whole filter at the typical corner on the drawn leaves with the
  route loads of the drawn top, and prints its results table.
- `make test` runs the tests: pytest on the measurement, trim, runner, crossings, finger-merge,
  route-load and port-view code, then `make layout` and `signoff run` on every configuration in
  `signoff/`, all at once.

`make layout` draws the four leaves and the top cell, merges the leaves' fingers, writes Magic's LEF,
extracts the whole macro and writes the route loads, each only when its sources changed.
`make signoff SIGNOFF_FLAGS=--release` makes the release run.

CI (`.ci/run`) prints `signoff/pending` and calls `make test`. Longer records are make targets
outside CI:

- `make crossings` runs the shortest bench of each block at the 24 crossings of process, passives,
  temperature and supply and at the input common mode 50 mV either side of vcm, and writes
  `runs/crossings/COMMIT.md` (`CORES=N` runs N at once).
- `make yield` runs the model's 1000 dies at each corner and writes `runs/yield.md` and
  `runs/yield.json` (51 min for the recorded run, two simulations at a time beside other runs).
- `make order` puts the model's dies at tt through every order of the four networks, with one, two and
  four times the resistor area in the first network, and writes `runs/notch_order.md` (about 17 min,
  one simulation at a time). The record was made on the release's order (16, 22, 34, 45 MHz from the
  input), before the order changed, so it names orders from that drawing.
- `make plots RUN=FOLDER LABEL=NAME` draws the datasheet's curves in `doc/plots/` from a finished
  sign-off run folder and `runs/yield.json`. The committed plots were made with the run folder of R8
  (the release run of 51ecb68) and `LABEL="R8 on 51ecb68, drawn macro"`. The model's dies in the
  mismatch plot come from `runs/yield.json` (commit 51ecb68, the same circuit).
- `make layout-png` draws `doc/ppf_array.png`, `doc/ppf_gm.png` and `doc/patpoly.png` (with each
  block named) from the GDS files.

The project needs these tools on the machine:

- `signoff`, the sign-off command. It judges every row of the specification over corners and
  mismatch, and runs DRC, LVS and extraction of the drawn leaves and of the whole macro, and checks
  its LEF (`make layout` also calls its `signoff extract` for the netlists that
  `layout/merge_fingers.py` and `layout/route_loads.py` read). Its last line is the
  verdict, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
  that failed stands in `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`, whose KLayout PCells draw the leaves.
- Magic with the kit's magicrc, which writes the macro's LEF, and Icarus Verilog (`iverilog`), which
  parses the port view in the tests (`.ci/run` installs it from Debian's packages where it is missing).
- Python 3.11 with numpy, pytest, matplotlib and the klayout module (`make` installs what is
  missing). The model solves its nodal equations with numpy's linear solver and imports nothing
  from scipy, so scipy is not installed.

## CPU time

CI (`bash .ci/run` with `CI=true` and an empty HOME, in a fresh clone of commit 56633ca) passed in
21.2 min of wall time on 8 cores, with 137 min of CPU, every configuration SIGNOFF PASS and every figure
equal to R8's. Its parts: the package checks, pytest (240 tests, 13 s) and `make layout` (five scripts,
five `signoff extract` runs, the finger merge, Magic's LEF and the route loads) took 43 s together,
then the seven configurations ran at once. `patpoly` took 1036 s of spec rows and 192 s of planted
faults and set the time. `patpoly_macro` ended after 6.2 min (DRC 47 s, LVS 28 s, extraction 26 s,
LEF 4 s and its four irr runs on the flat extraction 370 s), the leaves' configurations within the
first 70 s (DRC 25 to 34 s) and `patpoly_schematic` after 66 s. About 70 min is expected on 2 cores.
`make tt` in the same clone with an empty HOME ended with its results table in 4.3 min.

Measured in R7 from the run folders' file times, one thread a run, with eight runs at once: the
function transient (6.4 us of the whole macro at a 0.2 ns step, with the trim search before it) took
281 to 313 s a corner and the mode change 226 to 265 s. One two-tone transient took 84 to 133 s in
either band, one start-up bench (three transients) 97 to 103 s, one mismatch sample of either irr
bench 12 to 100 s, the model benches 43 to 288 s in the first band and 39 to 178 s in the second, and
the pins bench, with its second whole macro, 19 to 26 s.

Magic extracts every finger as its own device, and the drawn leaves held 1,273 MOS instances against
501 before them. Simulated as extracted, the function transient took 797 s at tt. The benches now
simulate each leaf's extraction with its like fingers as one instance with m (247 instances), which
gives the same figures (function 61.4595 dB at tt both ways, the stages bench within 3e-5 dB) and
brought CI back under R5's 22.0 min.

## Documents

- `doc/design_review.rst`: the review table, one row for each fault found in the plan, the first cut or the release.
- `doc/design_notes.md`: design failures met on the way, with cause and fix.
- `doc/datasheet.md`: the product datasheet, with the curves in `doc/plots/`.
- `runs/yield.md`, `runs/notch_order.md` and `runs/crossings/`: the records of the make targets outside CI.
