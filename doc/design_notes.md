# Design notes

Each entry is a failure met while building the design, with its cause and the fix. Figures name the
bench and corner that showed them.

## First cut

- **Wanted gain below the 0 dB row.** With the first-cut sizes (R_L 2 kohm, R_S 2.5 kohm) the stages
  bench gave -2.4 dB at tt and -4.2 dB at slow_cold and slow_hot. Each pair came out about 1.1 dB below
  the budget and each network gave 2.1 to 2.3 dB instead of 2.7 dB, because code 4 sits half an LSB
  off nominal and the pair gates and off switches load the network outputs. We raised R_L to 2.4 kohm
  and lowered R_S to 2.2 kohm (gm R_S/2 about 1.7). The irr bench then gave 4.5 dB at tt and 1.7 dB at
  slow_hot after trim. The replica loads in ppf_bias follow R_L.
- **Gain spread over corners.** After trim the gain still spans about 3 dB (slow_hot lowest). The
  pairs sit in moderate inversion at 4.5 times the current density of the bias core, so gm does not
  follow 1/R_B exactly, and with gm R_S/2 near 1.7 about 37 % of any gm change reaches the gain. More
  degeneration with more tail current would narrow it. The bias repair below mended it.
- **Trim switch sized from a hand estimate.** A 6 um switch from the Vds = 0 conductance at ss
  predicted 0.94 % of a radian, but the trimbank bench measured 1.21 % at slow_cold (about 1.35 % at a
  0.85 V common mode). The switch is now 8 um, which gives 0.97 % (1.08 % at 0.85 V).
- **Off switches add almost nothing to the span.** The PSP model gives an off switch practically no
  drain-source capacitance, so an off bit only adds a shunt load at the network output (about 15 fF on
  stage 1 at code 4). It does not move the notch.
- **Start-up injector left slightly on at cold.** The first pull-up (0.5/10 um) against a 1 um
  pull-down left the start-up node at 0.74 V at slow_cold, above vn, so the injector passed 10 nA. A
  weaker pull-up (0.15/20 um) and a 4 um pull-down keep the node within 3 mV of ground at every corner.
- **Tail current 28 % high.** With R_B at l = 20 um the tails ran at 115 uA at tt, since the core is
  near weak inversion and its current goes as 1/R_B. R_B is now l = 26 um.
- **Tails carry more current than the mirror diode.** At l = 1 um DIBL gives the tails 15 to 19 % more
  current at their Vds than the diode at vbn. R_B and the sink widths were set from simulation, and
  the remaining tracking error is about 4.5 % over corners. A reference at the tails' drain voltage
  needs a level-shift loop, which the bias repair below added.
- **Follower sinks short of 80 uA.** 32 um sinks gave 76 uA at tt, so they are 34 um.

## Bias repair

- **Core and tails followed the supply.** From 1.08 to 1.32 V the bias bench gave 15.7 % more core
  current and 22.6 % more tail current at tt, and the gain left its row at a crossing (7.24 dB at ff,
  bcs, -40 C, 1.32 V against 1.54 dB at ss, wcs, 85 C, 1.08 V). Supply alone moved the gain by 1.5
  to 2.1 dB at those two points. M2 (L = 0.5 um) had its drain at vpb, which moves with vdd, and the
  tails sat at other drain voltages than their reference diode.
- **Longer tails were not enough.** A single tail device at 90 uA moved 10.4 % at L = 1 um, 8.5 % at
  2 um and 6.9 % at 4 um for Vds going from 0.45 to 0.69 V.
- **Cascoded tails did not fit at slow_hot.** With 72 um bottom and cascode devices the tail current
  moved 1.7 to 2.3 %, but the model's saturation voltage of 0.15 to 0.20 V at 85 C needs 0.41 to
  0.48 V for the stack, and slow_hot with the input 50 mV low gives 0.35 to 0.43 V.
- **An NMOS-input amplifier could not sense near vdd - 0.22 V at 1.08 V.** Its input devices sat
  100 to 170 mV short of saturation. The amplifier that went in has PMOS inputs and compares two
  nodes near 0.4 V instead: the reference device's drain and the replica tail's drain.
- **Tail reference latched with its amplifier starved.** In the first try of the loop the operating
  point at tt settled with the replica off, sr1 near vdd - Vt and both amplifier inputs above their
  range, so nothing drove gr (tails at 0.9 uA). A pull-up on gr from the core's PMOS mirror lifts gr
  until the replica conducts (0.1 uA at first, 1 uA after the cold crossing below).
- **Amplifier tail out of saturation at cold.** On the core's PMOS gate the amplifier tail had
  -41 mV of margin at ss, wcs, -40 C. It now has its own low-Vov gate (xmod) and 80 um inputs in weak
  inversion, which gave at least 70 mV.
- **M2 and its cascode shared too little room.** With the cascode gate from a plain diode, M2 had
  34 mV at cold while the cascode had -13 mV at ss, bcs, 85 C. The cascode gate is now a copy of M1
  plus a resistor drop, which tracks I R_B, and the wider PMOS mirror (96/4 um) raises vpb, which
  gave 71 mV and 75 mV at those points.
- **PMOS length against start-up.** PMOS devices of 192/8 um gave 2.3 % of core current over supply
  but more than 100 pF on vpb, and the core took 8 us to settle after a 1 us ramp. 96/4 um devices
  with M1 and M2 at L = 1 um give 1.6 to 2.3 % and start within 1 us at tt.
- **Supply-step overshoot lost its meaning.** Once the core no longer follows the supply, a 50 mV
  step moves it by about 0.4 %, and the overshoot ratio of that tiny step read 22 %. The stability
  rows now kick each loop with 1 uA (into the core's diode node and out of the tail reference's
  summing node) and take the overshoot against the kick's own step. Both loops settle without
  overshoot at tt and slow_hot.
- **Tail reference loop stayed off at a cold crossing.** The first crossings record (commit
  5a0fc7e) showed a 25 % core overshoot at ss, bcs, -40 C, 1.08 V and 16 % at ss, wcs, -40 C,
  1.08 V. The waveforms showed no ringing in the core. The tail loop had not started by 20 us (tails
  at 0.06 uA) and came up only when the core kick disturbed vpb. With the replica off, sr1 sat above
  the amplifier's input range, and the 0.1 uA pull-up needed tens of us to lift gr and the 9 pF on
  vbn. A 1 uA pull-up alone then latched the loop high, because the amplifier tail, biased by a
  1.2/0.5 um copy of M1, carried only 0.66 uA at that corner. The amplifier bias is now an eighth of
  M1 at M1's length (2.25/1 um), and the pull-up is 1 uA, a fifth of the amplifier tail at every
  corner. The loop starts within 1.5 us at tt and 3.6 us at slow_cold, and its start is a row
  (`tail_loop_startup`, with the failing crossing kept as `tail_loop_startup_cold`). The pull-up
  costs an amplifier offset of about 18 mV, which moves the tail current by under 1 %.
- **Gain after the repair.** With the extracted array the trimmed gain is 2.9 to 4.1 dB at the four
  corners, and 4.38 dB and 2.79 dB at the two crossings above in R2. The degeneration went from 2.2 to
  2.3 kohm to bring it under 4.5 dB at fast_hot.

## Passband

- **The wanted gain fell 5.9 dB across the band.** Every row passed, because gain is judged at
  30 MHz only. The stages bench at code 4 on the release circuit (commit ff9df64, with the stages
  deck that prints 20 and 40 MHz) put the tilt, gain at 20 MHz minus gain at 40 MHz, mainly in the
  pairs. Each pair drives R_L in parallel with the next network's input impedance, which falls with
  frequency, and the gate and wire capacitance at each network output lowers the top of the band.

  | block | tt (dB) | slow_cold (dB) |
  |---|---|---|
  | network 1, 16 MHz | 0.85 | 0.92 |
  | pair 1 | 1.15 | 0.99 |
  | network 2, 22 MHz | 0.63 | 0.78 |
  | pair 2 | 1.44 | 1.36 |
  | network 3, 34 MHz | 0.22 | 0.41 |
  | pair 3 | 1.48 | 1.48 |
  | network 4, 45 MHz | 0.01 | 0.19 |
  | pair 4, into the followers | -0.01 | -0.01 |
  | followers | 0.09 | 0.13 |
  | whole macro | 5.86 | 6.24 |

  The ideal networks alone ripple 0.49 dB over the band. Their share above is what the gate and
  wire capacitance takes from the 34 and 45 MHz networks' rise at the top of the band.
- **Stiffer loads alone cost too much gain.** Taking R_L from 2.4 to 1.85 kohm at tt (irr bench,
  schematic gm stages, extracted array) cut the tilt only from 5.86 to 5.17 dB and the gain at
  30 MHz from 3.60 to -2.96 dB.
- **An untrimmed boost swung the gain with the passives.** A 1.36 pF capacitor across each
  degeneration resistor with 2.05 kohm loads flattened tt to 1.07 dB at 3.62 dB of gain, but its
  R_S C_S followed the passives while the code trimmed only the networks. Gain went to 4.25 dB at
  slow_cold (wcs) and 2.58 dB at slow_hot (bcs), flatness to 2.07 dB at bcs, and at ff, wcs, -40 C,
  1.32 V the gain reached 5.05 dB, over the 5 dB crossing target at a crossing that no locked corner
  reaches, so no CI row could watch it. The boost is therefore trimmed with the code.
- **NMOS boost switches at the sources barely turned on.** The first trimmed boost put each bit
  across the sources behind an NMOS switch driven by a complement pin. At slow_cold the sources sit
  near 0.51 V and the switches saw about 0.57 V of gate drive, so a 2 um switch was about 30 kohm on
  (5.6 kohm at tt), an omega R C near 0.9 rad at 45 MHz instead of 2 %. The model bench's one-pole
  pair fit stopped on it. Each bit is now a capacitor from each source to vdd behind a PMOS switch
  whose source is at vdd, so the switch sees the whole supply and takes the trim pin itself (on
  with its gate low, like the array's). That costs four times the capacitor area of a bit across the
  sources, and it removed the three complement pins.
- **Braces in a behavioural source expanded before the arithmetic.** The receiver's complement
  drives were written `v = {1-code2}*v(vdd)`, which ngspice read as 1 - code2 v(vdd), so trim2b sat
  at -0.2 V and the stages bench gave 2.41 dB where the irr bench gave 3.82 dB. The complement pins
  have since gone.
- **The second band on these stages falls short of the 0 dB gain floor.** `make band2` builds the
  second band from the model characterised on the extracted array, without a circuit: every arm's
  capacitance halved, the off half hung from the lag input as C(code)/2 in series with an estimated
  50 fF inner node, an estimated 4 fF band-switch junction on each gate net, the boost's time
  constants halved as a band switch on half of its capacitors would do, and the trim at 44 and 76 MHz.
  On commit c2af1da, whose circuit is that of dee00e2:

  | figure, second band | tt | slow_cold |
  |---|---|---|
  | trim code | 4 | 5 |
  | wanted gain at 60 MHz (dB) | -0.39 | -0.93 |
  | wanted gain at 40 and 80 MHz (dB) | 1.35, -1.20 | 0.72, -1.58 |
  | flatness 40 to 80 MHz (dB) | 2.55 | 2.31 |
  | image rejection 40 to 80 MHz (dB) | 58.9 | 59.0 |
  | wanted gain at 60 MHz without the off half's loads (dB) | -0.03 | -0.55 |

  Flatness holds within 3 dB, but the gain at 60 MHz is 0.4 to 0.9 dB under the floor, because the
  gate and wire capacitance is twice as large against C. The second band needs one to two dB more
  gain at 60 MHz than these stages give, for example from a band-switched part of the degeneration.
  Its boost can be halved with PMOS band switches of the array's polarity on the capacitors to vdd,
  but the fixed part, now across the sources, would then need part of it moved to vdd as well.

## Second band

The last bullet of the passband notes is history: `make band2` and its estimate are gone, and the
model now characterises the circuit in either band. The failures below were met while building the
second band on commits d75c2ad to 5c8d09d. Unless said otherwise the figures are from `signoff sim
signoff/patpoly.toml irr_band2` (or `irr`) at one corner, run on the tree of the commit named.

- **The second band needs about 0.68 of the first band's boost, not half.** On d75c2ad's array
  schematic the model of the first band's blocks with every time constant of the boost scaled by k gave
  -0.39 dB at 60 MHz for k = 0.5 (falling 2.6 dB across the band), 7.2 dB for k = 1 (rising 2.3 dB)
  and 2.4 to 3.8 dB with 0.4 to 0.6 dB of flatness at the three corners for k = 0.7. The extra gate
  and wire capacitance against the halved arms is what the larger boost makes up for.
- **Switching only the boost's fixed part spread the second band's gain.** With 0.42 pF of the
  1.04 pF fixed capacitor behind NMOS switches on bandn and the bits untouched (d75c2ad, schematic),
  the gain at 60 MHz went from 2.14 dB at slow_cold (code 6) to 5.42 dB at fast_hot (code 1). The
  bits were then 37 % of the second band's boost instead of 26 %, so each code step moved R_S C_S by
  about 10.7 % where the arms move 7.5 %. Now 0.32 of every boost capacitor, bits included, is a
  first-band part, and the spread on the extraction is 2.50 to 4.51 dB (0d5c0dd with 5c8d09d's
  boost).
- **The band switches load the gate nets in the first band too.** Each 32 um band switch puts its
  channel and junction on an out net while it is on. With the first band's boost unchanged from the
  flat passband, the first band fell 0.7 dB across the band at tt and 1.2 dB at slow_cold on the
  schematic. The first band's boost is now 7.75 % larger than before (the second band's is unchanged
  by this), which gives 0.62 dB at tt and 0.77 dB at slow_cold on the extraction.
- **Every operating point of the second band fell to source stepping.** The off half's node, the
  boost's off parts and the band switches' inner nodes have no DC path, so gmin stepping failed in
  both forms and one irr_band2 run took 168 s. `rshunt=1e12` in the configuration's options gives
  them one. The run now takes 21 s, and the figures moved by 0.003 dB of rejection and 0.03 dB of
  gain at tt.
- **The open band pin sat at 14.7 % of vdd at fast_hot.** The band line carries the gates of 16 array
  band switches and 16 boost band switches, whose tunnelling current lifted the pin through a pull
  sized like trim1's. The pull is now 44 um long instead of 60 um and the boost's band switches 32 um
  wide instead of 48 um. The pin sits at 6.7 % at fast_hot and pulls 0.60 uA against a driver.
- **A shorter pull lost its gate.** The layout placed every NMOS pull's gate contact at a fixed height,
  which missed the 44 um device, and LVS found a floating gate on vdd. The contact now follows the
  device's own length.
- **The mode change's last window ended past the last sample.** 5.1 us plus 0.5 us rounds above the
  5.6 us that the transient was asked for, and the DFT refused the window. The transient now runs
  10 ns longer.
- **The first split of the fixed units missed half by about 1 %.** The out-to-lag wiring of the new
  drawing is 3.7 to 5.8 fF an arm (8 to 10 fF before), but the out-to-half coupling (8.5 to 12.6 fF,
  about 3.8 fF of it inside the band switch) reaches lag through half B in the second band. The
  second band held 0.8 to 1.1 % more than half of the first. Half A's fixed units now shrink and half
  B's grow by the same amount, so the first band keeps its capacitance and the second holds half of
  it within 0.2 % at three corners.
- **The second band's pair fit found an unstable pole at slow_cold.** In the CI run of 4a528da the
  model bench stopped in the second band at slow_cold: at code 5 the one-pole fit left more than
  0.02 % unexplained, and the two-pole fit put its second pole in the right half-plane. The fit now
  keeps the one-pole fit where the two-pole one is unstable and one pole explains the values within
  1 %. On a8639bd the bench gives 0.0061 dB at slow_cold.
- **TopMetal1 spines broke a spacing rule.** A capacitor's top plate can sit 0.035 um inside its MIM,
  so the half and out spines passing the units failed TM1.b until the gap was widened.

## Notch order and network 1's resistors

- **The 16 MHz network in front spent mismatch margin.** Behind it the image is only about 10 dB down
  at 30 MHz when it reaches pair 1. `make order` (commit dd5c787, `runs/notch_order.md`) put 1000 model
  dies at tt through every order and through one, two and four times network 1's resistor area. The
  network in front sets almost all of it. With 34 MHz in front and the other three as 22, 16, 45 the
  first percentile at 30 MHz rose from 51.9 to 55.1 dB, and to 56.4 and 56.9 dB at twice and four
  times the area. The record recommends 22 MHz in front, because 34 MHz in front cost the release
  stages 1.1 dB of gain. We took 34-22-16-45, since the stiffer loads of the passband work return that
  gain (3.57 dB at tt on the extraction).
- **Four times the area failed the network ratio.** Network 1 alone, wanted over image at twice its
  notch, came to 3.0303 at fast_hot on the extraction against the 3.03 row (3.0254 on the schematic).
  The rppd line's own capacitance grows with its area, and with the 34 MHz network in front the ratio
  is taken at 68 MHz instead of 32 MHz. In the layout, the straps that join each arm's two halves
  added the rest, and moving them onto Metal5 only brought 3.0328 down to 3.0303.
- **Twice the area left the worst sample 0.2 dB short.** At 2.8/32.14 um the ratio was 3.0151, but
  the worst of the 30 mismatch samples at tt gave 57.8 dB at 30 MHz against our 58 dB target. Its
  converted image (-63.3 dB) came mostly from network 1, next to the image leak of -64.4 dB that the
  code-4 notches leave at 30 MHz. Three times the area (3.46/39.76 um halves) gives 58.1 dB and a
  ratio of 3.0229 (irr bench with 30 samples and `signoff run signoff/ppf_array.toml`, commit
  dee00e2).

## Control pins

- **fast_hot is not where the pulls conduct most.** The long pull devices carry about 1.5 times more
  at ff, -40 C, 1.32 V than at fast_hot, and a 0.15/10 um PMOS reached 1.06 uA there. The pulls are
  sized at that crossing (0.15/16 um PMOS, 0.15/60 um NMOS, 0.15/44 um NMOS on band) to stay within
  the 1 uA that a driver must sink or source.
- **Pins pulled low sit 43 to 54 mV above vss at fast_hot.** A pull alone with its drain open sits at
  43 mV, so most of it is the NMOS pull's own gate tunnelling current.
- **The ramp couples the low pins up.** During a 1 us supply ramp the switch gates lift trim1 and trim0
  to 0.6 to 0.7 of vdd at slow_hot, and they fall back below vdd/2 about 0.5 us after the ramp. Read
  at 4 us, trim2 was still 4.3 % off its rail, so the pins bench reads at 8 us.
- **A large NWell pulled in buried layer.** The first drawing of the pulls failed DRC rule NBL.a,
  because the kit generates buried layer under a large NWell. The ntap now sits well inside the well.

## Start-up

- **The 1 ms ramp at slow_cold stopped with 'timestep too small' when the injector was removed.** We
  ran the first cut's netlist again at slow_cold with the injector taken out and the waveforms kept.
  It was not a hang. The core sat at 20 to 35 nA until the supply reached about 0.53 V at 0.49 ms,
  where its loop gain in weak inversion passed one and it turned itself on (vn rising through
  0.15 V, vpb falling). The solver failed on that regenerative edge at the stage 1 input node,
  whose only load then was the mixer's 800 ohm and a few fF. With the 20 fF input wire loads moved
  from the array to the top level (8 fF on the inputs), the same run goes through the edge at
  0.492 ms and settles at 1.08 mA. The stop was therefore numerical, and it hid a core that starts
  without its injector on a slow ramp.
- **A core held at zero current also starts by itself at three corners.** Held with vn at 0 V and
  vpb at vdd, supply up, and released, the first cut without its injector reached full current in
  3.9 us at tt, 1.6 us at slow_hot and 0.14 us at fast_hot. Only at slow_cold did it stay at 6.5 nA
  for 200 us. In weak inversion M2 carries four times the current of M1 at equal Vgs, so the
  subthreshold current of the off devices is enough to restart the loop wherever it exceeds the
  junction leakage.
- **The start-up fault is not caught at fast_hot.** With the repaired core (cascoded M2) and the
  injector removed, the held core stays dead at slow_cold (0.22 uA) and needs 39.7 us at tt and
  15.2 us at slow_hot, so the start-up rows fail there. At fast_hot the subthreshold current of the
  96 um PMOS mirror devices starts it in 2.1 us, within the 10 us row. That corner cannot show the
  fault, and the design is not changed for it.

## Array layout

- **Unequal coupling between channel lines.** The first drawn array passed DRC and LVS but gave only
  49.8 dB band rejection joined to the stages at tt, with the converted image at -53 dB. Adjacent
  lines coupled some phase pairs only (13.6 fF between ip and qp, 25 to 26 fF between three of the
  four input pairs). A vss line now runs between every two channel lines, the lines stop at half the
  tile, the input straps have equal length with vss between them, and facing arms are 8 um apart.
  The converted image is now -78.9 dB at tt and the four arms of each stage agree within 0.5 % of
  their wiring capacitance.
- **A common-centroid second cut was worse.** Putting one fixed unit of every arm in each quadrant
  (exact common centroid, the units over the channel under a Metal4 vss plane) made each unit face
  the next arm's plate on one side only, so the converted image rose to -68.8 dB. The full-length
  lines under the plane nearly tripled the output wiring (132 fF on stage 1), costing 1.7 dB of gain,
  and the output spread grew to 2 to 4.5 %, for 17 % less area. We kept the first cut. A third cut
  needs the same neighbour on every side of every unit (a dummy or shield between units) and a
  lighter way to bring all eight nets to each quadrant. Bit units stay grouped per arm, because each
  bit's units share one node and interleaving them would need eight more routed nets a tile.
- **Pull NMOS beyond the latch-up distance.** The array's one substrate tie beside its pulls was a
  1 um square at their foot, so the upper 24 to 40 um of the three NMOS pulls' 45.7 and 61.7 um
  actives lay more than 20 um from a tie, against the kit's LU.b rule. The kit's own deck flags an
  active only when no part of it is within reach, so signoff's DRC passed it. The tie now runs the
  pulls' whole height, 1.4 to 7.4 um from their actives.

## Leaf layouts

- **Neighbouring I and Q tracks in the gm stage unbalanced the pairs.** The first passing ppf_gm
  gave -0.019 dB between its I and Q pair gains on the extraction (the row allows 0.03 dB), because
  adjacent tracks coupled one phase pair only (din to gqn 7.3 fF, si1 to sq1 14.3 fF, about 10 fF
  between drain tracks; `signoff run signoff/ppf_gm.toml` on the first cut, before 1c4fbec). A vss
  shield now runs between every two tracks, which brought it to +0.003 dB (1c4fbec). Standard via pads on the 0.3 um shields came 0.2 um from the tracks (M2.b), so the
  shields take their own vias with pads no taller than the shield.
- **The shielded gate tracks cost 0.5 dB of gain, and 1.2 dB in the second band.** With the three
  drawn leaves joined to the extracted array (irr and irr_band2 at slow_cold on 1c4fbec), slow_cold
  gave 2.16 dB at 30 MHz (2.68 in R5) and 1.42 dB at 60 MHz in the second band (2.57 in R5), under
  the 2.5 dB design target. The pair
  gains themselves were a little higher than the schematic's (-1.54 against -1.61 dB at tt on the
  stage's own bench), and every network lost about 0.18 dB. Each gate net carried 33 to 39 fF,
  28 fF of it to the shields 0.25 um away along the 63 um input row, and a network output sees its
  gate wiring in the denominator only. The gate tracks now sit on a 2 um pitch (20 to 29 fF), which
  gave back 0.35 dB in the second band, and R_L went from 2.12 to 2.20 kohm (16.64 um) in the
  stages and in the bias's replica for the rest (fa4085a: 2.51 dB at slow_cold and 4.49 dB at
  fast_hot at 60 MHz, irr_band2 at one corner each).
- **A gradient up the tracks loaded Q more than I.** With the tracks in the order ip, qp, in, qn,
  each higher track's risers were longer, so the gate loads rose 33.3, 35.2, 37.0 and 38.8 fF (`signoff extract` on
  1c4fbec) and Q carried 3.7 fF more than I at every network output. The I nets now take the outer tracks and the
  Q nets the inner ones (gates and drains alike), so a linear gradient loads both the same: 48.3 fF
  for each pair of gates, and the stage's own I over Q figure went to 0.0007 dB (fa4085a).
- **A mistyped resistor shorted onto a drain track and Magic never finished.** Trying the
  degeneration fault (13.7 um for 17.3 um) with the resistors aligned at their bottoms moved xrsq's
  far end onto dip's drain track. signoff's extraction then ran for over 11 minutes at full load
  with no time-out and was stopped by hand. Every body is now aligned at its top, so the far ends
  stay above the tracks whatever the lengths.
- **NMOS boost switches' gate risers made a notch.** A 0.16 um riser joined a contact pad and a via
  pad 0.14 um apart (M1.b). The risers are 0.3 um wide.
- **The bias mirror's PMOS were too far from a well tie.** Every point of a PMOS active must lie
  within 20 um of a tie inside the NWell (LU.a), and ties at the row ends and middle left 26, then
  14 errors. A tie now follows every second mirror unit.
- **Device probes stop on an extracted leaf.** headroom, bias and follower read `@n...[vsat]` and
  `[ids]`, which signoff's renumbered extraction does not have. The tail and sink currents now come
  from each block's own supply, the core current from R_B's drop (`v(xb.sb)`, M2's current, so the
  supply figure reads 1.40 % at tt on c3dff24 where M1's drain current read 1.85 % in R5), and Vds - Vdsat moved to
  `signoff/patpoly_schematic.toml`. On the extraction, `tail_low_cm` watches the same margin as the
  tails' current change with the input common mode 50 mV low (-1.70 % at tt on c3dff24).

- **Magic's extraction made the transients 2.5 times slower.** Magic gives every finger its own
  instance, so the four drawn stages held 736 MOS instances against 112 in their schematics, and the
  whole macro 1,273 against 501 in R5. The function transient at tt took 797 s (315 s in R5) and the
  mode change 709 s (`signoff sim` at tt on a1012a6), which would have put CI near 38 minutes. Merging the fingers into one wide
  device with ng was wrong by 9 % of the input pairs' gate capacitance (143.6 against 157.6 fF for
  eight 5 um fingers at the operating point), because the kit's PSP model does not scale every
  term by the finger count, and network 1's gain moved 0.11 dB. `layout/merge_fingers.py` therefore
  writes each set of like fingers (same nets, w, l and junction geometry) as one instance with m,
  which the kit's model multiplies in every term and whose mismatch it scales by the total area.
  signoff/patpoly.toml simulates those netlists through each leaf's `extracted` key: 247 instances,
  the stages bench equal within 3e-5 dB, and the function transient at tt 238 s with the same
  61.4595 dB (both at tt on 38cb834).

- **The model chose another code in the second band at slow_cold.** With the drawn stages CI's
  model rows (R6, the CI run of ddd319a) read 0.10 dB at tt in the first band (0.0014 in R5) and 3.47 dB in the second band at
  slow_cold, where the model took code 5 and the transistors code 6 (`model_band2_corners`, a stretch
  row). The drawn stage couples its I and Q pairs' ports by 0.2 to 1.6 fF each (din to dqn 1.57 fF,
  din to dqp 0.30 fF), a pattern that is not the same around the four phases, and the model held
  each pair as a two-port of its own. The pairs are now characterised one at a time with the other
  held at zero, and the cross capacitances between the two pairs' ports, measured at mid-scale code,
  go into the nodal matrix as off-diagonal terms. The second band at slow_cold then read 0.0084 dB
  with code 6 in both, and the first band at tt 0.065 dB (b0a258d, and the same in R7).

- **The receiver drove bandn to 1.0 V in the first band.** `benches/receiver.sp` wrote the complement
  as `{1-band}*v(vdd)`, which ngspice expands as text into 1-0*v(vdd), the same trap as the old
  complement trim pins. Since the second band (R5), the decks built on the receiver (stages, supply,
  idd, start-up and the common-mode decks) held the first-band boost switches at 1.0 V on the gate
  instead of vdd, so the stages bench gave 2.55 dB at code 4 at tt in R6 where the irr bench, which drives
  its own pins, gave 3.57 dB, and a tilt of 2.42 dB against a flatness of 0.69 dB. It was found by
  reading the two benches side by side. The difference now has its own parentheses, and the stages
  bench gives 3.5733 dB (5834b29, and R7). The benches that judge the locked rows (irr, noise, im3, func, trim, model)
  drive their own pins and were not affected, and the DC rows do not see the boost switches.

## Top cell

`layout/patpoly.py` places the four leaves and draws the routes between them. The array sits on top,
each gm stage under the gap behind its network's tile, the bias at the left end of the stage row and
the followers turned a quarter beside the last stage. Figures here come from `build/route_loads.log`
of `make layout` on 330caff, which is the same on 51ecb68 in the release run R8's clone, unless a run
is named.

- **The tiles' 3 um gaps had no room for a stage's straps.** A network's outputs leave its tile at the
  right edge half way up the array, two above the resistor row and two below it, and the next tile's
  inputs start 3 um further on. A gm stage has its eight ports together on its top edge at a 3 um
  pitch, so the eight straps and the nine vss shields between and beside them need about 24 um from
  the middle of the array down to the stage. The gap between tiles is now 27 um (`TILE_GAP` in
  `layout/ppf_array.py`), which adds 72 um to the array and nothing else to its circuit.
- **Equal routes on the four phases.** The output lines' order (ip, qp above the row, qn, in below it)
  and the next tile's input order (ip, qp, in, qn) are not the stage's port order (ip, qp, qn, in).
  Rather than crossing straps, every strap of a group spans the same height, from the stage up to the
  highest line of its group, and every jog from a line runs across all four straps of its group, so
  each net has the same Metal3 and Metal4 length and the same vss neighbours wherever it is tapped.
  The route loads of a group agree within 0.11 fF (table below).
- **Route loads against the floorplan estimates.** No net is off its estimate by more than a factor of
  two. The drains and vbn carry less than estimated because the straps run on Metal4, 1.1 um from
  their shields, where the estimate assumed Metal2 at about 0.2 fF/um, and vbn's route between the
  stages is the short bridges only (its run through each stage belongs to the stage's extraction).
  The inputs carry more, because their straps run 52 um from the top edge to the first tile between
  vss straps.

| nets | floorplan estimate (fF) | route from the extraction (fF) |
|---|---|---|
| inip to inqn | 8 | 10.99 to 11.09 |
| g1ip to g1qn | 16 | 16.43 to 16.54 |
| g2 to g4, four phases each | 16 | 15.50 to 15.71 |
| d1 to d3, four phases each | 20 | 11.18 to 11.29 |
| d4ip to d4qn | 12 | 6.59 to 6.80 |
| vbn | 80 | 42.30 |
| vcm | none | 2.23 |
| outip to outqn | none | 0.35 to 0.38 |

- **A stale leaf extraction inflated four route loads.** The first route-load run read a macro drawn
  with the widened array against the array's extraction from before the change, so the longer trim
  and band lines counted as route: 71.1 fF on trim2 against 48.0 fF with the matching extraction, and
  23 to 24 fF too much on trim1, trim0 and band. `build/route_loads.spice` now depends on every
  leaf's extraction, which depends on its GDS, so make remakes them together.
- **The start-up fault's shorter bias broke the top cell.** The first release run stopped on
  `startup_injector_left_out.patch`: without its injector the bias is 0.8 um shorter and its vcm
  track sits 1.6 um lower, while the top script had the bias's track heights typed in, so the
  channel's vdd line missed the bias's rail and the vcm strap missed its track, and the macro's LVS
  in the fault's build failed (release run on 330caff). The script now takes the bias's tracks and
  size from its labels and bounding box, checks the gm stage's ports and lines against where it
  lands on them, and stops where they differ. The unpatched macro's GDS is the same as before.
- **Magic's first LEF had no directions.** `port makeall` makes every label a pin of class default,
  and the LEF gave no DIRECTION or USE. `layout/lef.tcl` now sets the inputs and outputs as analog,
  the trim and band pins as signal, vdd as power and vss as ground.
- **The lighter drain routes lifted the second band's gain past its target.** The drawn drains carry
  11 fF against the 20 fF estimated, so the first release run (on 330caff) gave 4.54 dB at 60 MHz at
  fast_hot against the 4.5 dB design target, with 2.57 dB at slow_cold. The spread over the corners,
  1.97 dB, leaves 0.03 dB of the 2 dB window, and the gain moves about 0.22 dB for 1 % of R_L at both
  ends (16.50 um gave 4.35 and 2.38 dB, irr_band2 at one corner each). The loads, and the replica's
  with them, went from 16.64 to 16.60 um (0.24 % less), which gives 4.49 dB at fast_hot and 2.52 dB
  at slow_cold (irr_band2 at one corner each on 51ecb68).
- **The macro misses its area target.** The macro is 744.8 x 291.2 um, 0.2169 mm2 against the
  0.16 mm2 design target. The leaves take 0.1675 mm2 of it (the array 0.1052 with its wider gaps,
  the four stages 0.0502, the bias 0.0113, the followers 0.0009), and routes and white space the
  other 0.0494 mm2. Most of that is the last stage's 78 um past the array's end, where its gate straps
  come down beside the array, and the 18 um by which the bias stands above the stages, which sets the
  channel's height over the whole stage row. The bias is kept upright so that its tail reference and
  replica face the same way as the stages' tails, and the leaves alone already cover 0.156 mm2 as
  drawn before this cell, so the target needs smaller leaves (the boost banks and the array's arms
  hold most of their white space). The stretch row `macro_area` prints the miss.

## Supply rejection

The banks put each bit's capacitors between the pair sources and vdd, so a supply ripple reaches
the sources as common mode. To see their share we ran `supply` at tt with 30 samples, all cells
from their schematics (`--schematic`, commit 5834b29), once as drawn and once on a copy where the
banks' vdd side was a quiet supply. The worst sample went from 44.6 to 42.1 dB at 30 MHz and from
43.8 to 39.8 dB at 60 MHz, so the banks do not set the figure, and their common-mode path partly
cancels the rest. The loads put the ripple straight onto every drain, and it reaches the
differential output through the mismatch of the loads and the networks. A first try of the same
comparison ran with the receiver's bandn at 1.0 V (the bug above) and gave the same conclusion.

## Model

- **Arms alone left the model 0.9 dB high.** The first model held each arm as R, C(code) with its
  switch resistance, and each net's capacitance to ground, all from the extracted array. At tt it
  gave 63.65 dB at 30 MHz against the transistors' 62.73 dB. Node by node the image leak agreed to
  0.02 dB, so the gap was the converted image, which the transistors put at -78.9 dB with no
  mismatch. It comes from the extracted coupling between nets that no arm element joins (0.3 to
  0.6 fF, unequal between arms). The model now takes that coupling for each network from one
  more set of runs at code 4 with the outputs driven, and agrees to 0.001 dB at tt, slow_cold and
  fast_hot (model bench through `signoff sim`, commit f47fdf7).
- **The one-pole pair fit could not follow the boost.** With the boost each pair's transconductance
  leads in phase at 30 MHz, and the fit that took one pole from the phase at 30 MHz stopped the model
  bench. Each pair is now measured at every code over five points from 20 to 60 MHz and fitted by
  least squares as G (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2), with one zero and one pole where they
  leave under 0.02 % of it unexplained. The drain capacitance also follows the code (52 to 83 fF at
  tt from code 7 to code 0 with the first boost), so the other pair terms are taken at every code.
- **Block runs were slow in one deck.** Every AC point redid the operating point of the bias loops,
  gm stages and followers (0.7 s a point), so the 52 runs took 82 s. The array now runs in its own
  ngspice process with its ports held at the bias's vcm, which brings one characterisation to about
  20 s.
- **The resistor's own capacitance reads as a negative bridge.** The column of an arm's own input
  has a positive imaginary part of about 2 fF (times omega) where a capacitor across R would give a
  negative one. It is the distributed capacitance of the rppd line to its body, which the model
  keeps as a negative bridge capacitance rather than dropping.

## Benches and tools

- **`ac lin 2` returns one point in ngspice-45.** The trim trials at 22 and 38 MHz got one row and the
  scale check stopped the bench. A pair of frequencies is now swept with its midpoint, which is
  dropped.
- **Noise read from the wrong plot.** After a one-point `noise` the spectral density plot is the
  current one and has no fixed name, so asking for `noise1` failed. The bench reads the current plot.
- **Start-up time printed as -0.** When the supply current is settled by the end of the ramp, the
  product of a negative time and a zero flag gave -0. The figure is now the absolute value.
- **Pipe-mode output.** The prompt can share a line with an error, and a missing vector is only a
  warning ("is not available"). The runner strips the prompt and treats those warnings as failures.
  A busy ngspice ignores `quit`, so a command that times out kills the process.
- **Control-language traps.** `vecmin(a, b)` builds a complex number, `j*(x)` is invalid (use `j(x)`),
  `destroy all` removes vectors made in the analysis plot, `echo` drops commas, and vectors made with
  `let` belong to the current plot and are lost at the next analysis unless kept in a variable.

- **signoff 1.6c dropped the netlist from its verdict lines.** `make crossings` on 51ecb68 ran every
  crossing and then stopped on its first log, since its parser wanted "met on the schematic:" where
  signoff now prints "met:". The parser takes the netlist from values.csv when the verdict leaves it
  out (both forms are in `tests/test_crossings.py`), and the record was tabulated again from the same
  runs with `--collect`.

## Procedure limits

- **Trim direction fails below 0.756 of nominal RC.** rho(22 MHz) has its predicted sign only for RC
  between 0.727 and 1.545 of nominal. Code 4 puts RC at 0.9625 of the process value, so a die below
  0.756 is steered the wrong way (at 0.75 the search ends on code 6 and loses 22.9 dB). The kit's bcs
  corner is 0.81, inside the range. `tests/test_trim.py` records the edge.
