# Design notes

Each entry is a failure met while building the first cut, with its cause and the fix. Figures name the
bench and corner that showed them.

## Circuit

- **Wanted gain below the 0 dB row.** With the first-cut sizes (R_L 2 kohm, R_S 2.5 kohm) the stages
  bench gave -2.4 dB at tt and -4.2 dB at slow_cold and slow_hot. Each pair came out about 1.1 dB below
  the budget and each network gave 2.1 to 2.3 dB instead of 2.7 dB, because code 4 sits half an LSB
  off nominal and the pair gates and off switches load the network outputs. We raised R_L to 2.4 kohm
  and lowered R_S to 2.2 kohm (gm R_S/2 about 1.7). The irr bench then gave 4.5 dB at tt and 1.7 dB at
  slow_hot after trim. The replica loads in ppf_bias follow R_L.
- **Gain spread over corners.** After trim the gain still spans about 3 dB (slow_hot lowest). The
  pairs sit in moderate inversion at 4.5 times the current density of the bias core, so gm does not
  follow 1/R_B exactly, and with gm R_S/2 near 1.7 about 37 % of any gm change reaches the gain. More
  degeneration with more tail current would narrow it. This is left for the next pass.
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
  needs a level-shift loop and is not in the first cut.
- **Follower sinks short of 80 uA.** 32 um sinks gave 76 uA at tt, so they are 34 um.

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

## Procedure limits

- **Trim direction fails below 0.756 of nominal RC.** rho(22 MHz) has its predicted sign only for RC
  between 0.727 and 1.545 of nominal. Code 4 puts RC at 0.9625 of the process value, so a die below
  0.756 is steered the wrong way (at 0.75 the search ends on code 6 and loses 22.9 dB). The kit's bcs
  corner is 0.81, inside the range. `tests/test_trim.py` records the edge.
