Design review
=============

The plan was reviewed before design by reading and hand calculation, with no simulation. A second
reading later added one case (R2-1). The first cut was then run at the crossings that CI leaves out,
and its netlists were read again, which gave R3-1 to R3-5. The release was read as netlists, layout
and curves, with AC runs at conditions that CI does not use, which gave R4-1 to R4-9. Running the
main job in a fresh clone gave R5-9. The review of the plan for the rest of the macro gave R5-1 to R5-8. The
drawn leaves (gm stages, bias and followers) close all of them but R5-4 and R5-7, and the drawn top
cell closes those two and R4-9. The minor findings without a tag follow the table. Each row below gives the case that failed on the plan, how bad
it was, what was changed, and the test or run that now covers it. A row whose cover is not built yet
says so, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Tag
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Rejection taken as the wanted component under wanted drive over the wanted component under
       image drive. A symmetric macro maps each sequence onto itself, so the denominator is zero at
       every code and a bcs die at code 7 (38.3 dB real rejection) would pass.
     - serious
     - Rejection is ``|W_w| / (|M_i| + |W_i|)`` and the trim ratio is ``rho = M_i / W_w``.
     - ``tests/test_measure.py`` and ``tests/test_ideal.py`` (9.54 dB for one stage at x = 2, 62.4 dB
       band minimum at nominal RC, 38.3 dB at 0.596); the trim bench prints the band rejection of
       every code.
   * - DR2
     - IM3 budgeted on the fourth pair alone. The products of all four pairs are wanted-sequence and
       add in phase, so an undegenerated design lands at -33 to -35 dBc at slow_cold.
     - serious
     - Every pair is degenerated between split tails and IM3 is budgeted as the in-phase sum.
     - im3 bench at every corner, which also prints the IM3 at each stage's gates
       (``im3_gate1_dbc`` to ``im3_drain4_dbc``).
   * - DR3
     - Gain chain ignored the next network's input impedance, so pairs 1 to 3 drove about 1.1 kohm
       and the total gain moved 3.5 dB for 10 % of gm.
     - serious
     - Degenerated pairs, so each stage gain is a ratio of rppd resistors, and R raised to 6 kohm.
     - stages bench (each pair's wanted gain at 30 MHz in the macro, loaded by the real next
       network) and the gain row at every corner.
   * - DR4
     - Headroom rule below the tails' own Vdsat, and checked at the wrong corner. At ss, bcs, 85 C
       and 1.08 V the tails ran into triode, and the vcm replica sat about 40 mV low.
     - serious
     - slow_hot added as a corner, tails and sinks from a separate low-Vov mirror, a full replica
       half-circuit for vcm, L at least 0.5 um.
     - headroom bench at every corner, inputs at vcm and at vcm - 50 mV (rows ``headroom`` and
       ``vcm_tracking``).
   * - DR5
     - Matching effort aimed at the fourth stage, where the image is already 65 dB down. Network 1
       and pair 1 set the mismatch figure.
     - serious
     - Stage 1 gets the matching effort first.
     - irr bench prints ``image_leak_30m_db``, ``image_converted_30m_db`` and the converted image at
       every network output and pair drain for each of the 30 mismatch samples. ``make yield`` gives
       each stage's share of the converted image on 1000 model dies a corner (``runs/yield.md``).
   * - DR6
     - Arm orientation undefined. With the customary labels the wanted sequence is notched.
     - minor
     - Pin-level wiring table, and both pairs of a stage invert alike.
     - network bench (row ``network_ratio``: wanted over image of network 1 alone is 3 at twice its
       notch) and ``network1_db`` in the stages bench.
   * - DR7
     - Power-up code claimed without a mechanism. The trim pins drive PMOS gates directly, so an open
       pin floats.
     - minor
     - The claim is dropped. The pins must be driven and code 4 is the controlling register's reset
       value.
     - None in CI. The requirement is stated in the README and will be in the datasheet.
   * - DR8
     - CPU time of the function transient and start-up ramps never measured.
     - minor
     - Time one function transient and one mismatch sample.
     - README, section CPU time, and CI's own duration.
   * - R2-1
     - irr_band is about the extracted array, but the only configuration is kind models on the
       schematic. An array drawn with unequal I and Q wiring (35 dB) would still print about 62 dB
       on the identical schematic arms, and no planned configuration asks for DRC or LVS.
     - serious
     - The array is drawn (``layout/ppf_array.py``). ``signoff/patpoly.toml`` gives ppf_array its
       layout key, so every row, irr_band included, is judged with the extracted array joined to the
       schematic stages, and ``signoff/ppf_array.toml`` (kind analog) runs DRC, LVS and extraction.
     - Every locked row in ``signoff/patpoly.toml`` on the extracted array; ``network_ratio`` and
       the wrong-phase capacitor fault (caught by LVS) in ``signoff/ppf_array.toml``.
   * - R3-1
     - Gain left its row at a crossing. With the code chosen at 27 C and 1.2 V, ff, bcs, -40 C,
       1.32 V gave 7.17 dB trimmed (8.09 untrimmed) and ss, wcs, 85 C, 1.08 V gave 1.46 dB. The
       core held its own device's gm at a quarter of the pairs' density, and core and tails followed
       vdd.
     - serious
     - M1 at the pairs' current per square, tails held to the core over supply (R3-2), degeneration
       2.3 kohm. With the extracted array the crossings give 4.38 and 2.79 dB in R2.
     - Rows ``gain_fast_cold`` and ``gain_slow_hot_wcs`` (``at`` on fast_hot and slow_cold), the
       gain row at every corner, and ``make crossings`` (``runs/crossings/``).
   * - R3-2
     - From 1.08 to 1.32 V the core current rose 16 % and the tail current 23 % at tt. M2's drain
       moved with vdd, and the tails sat at other drain voltages than their reference diode.
     - serious
     - M2 cascoded with its gate from a copy of M1 plus a resistor drop, 96/4 um PMOS mirror, and a
       tail reference device held at the replica tail's drain voltage by a PMOS-input amplifier
       (Miller-compensated, its output filtered to the tails).
     - Rows ``bias_core_supply`` and ``bias_tail_supply`` (at most 3 %), ``bias_settling`` and
       ``tail_loop_settling`` (1 uA kicks into each loop), ``headroom`` at every corner.
   * - R3-3
     - The start-up bench could not fail. Without the injector it reported full current at three
       corners, and it picked the worse ramp by settling time alone.
     - serious
     - Each ramp is judged on its own, a run below 0.5 mA is never settled, and a third run releases
       the core from its zero-current state with the supply up. The stop of the 1 ms ramp at
       slow_cold was the core starting by itself on a numerical edge (``doc/design_notes.md``).
     - ``startup`` bench at every corner and the fault ``tests/faults/startup_injector_left_out.patch``,
       which fails ``startup_time`` at tt, slow_cold and slow_hot. At fast_hot leakage starts the core
       in 2.1 us, so that corner cannot show it.
   * - R3-4
     - The per-stage gain budget rested on sizes that were not built, and two errors cancelled.
     - serious
     - Per-stage gains are taken from the stages bench, never from hand figures.
     - ``stages`` bench at every corner (``pair1_gain`` to ``pair4_gain``), quoted in the README.
   * - R3-5
     - The nets between the array and the gm stages, bias and followers had no wire load, and they
       stay outside the array's extraction.
     - minor
     - Floorplan-sized loads in ``cells/patpoly.spice`` (8 to 20 fF a net, 80 fF on vbn), equal on
       the four phases, each with its route length.
     - irr and stages benches, which include them.
   * - R4-1
     - The wanted gain fell about 6 dB across the band after trim at every corner (6.77 to 0.91 dB at
       tt), while every row passed because gain was judged at 30 MHz only.
     - serious
     - A degeneration boost in every pair, trimmed on the array's code, with stiffer loads (2.12
       kohm). The boost bits hang from both sources to vdd behind PMOS switches on the trim pins.
     - Rows ``flatness`` at every corner, ``flatness_fast_cold`` and ``flatness_slow_hot_wcs`` at the
       two gain crossings (at most 3 dB), the stretch row ``flatness_target`` (1.5 dB), the stages
       bench's tilt per block, the datasheet's gain curve and ``make crossings``.
   * - R4-2
     - The second band could not be built on the release stages (0.06 dB of gain at 60 MHz at tt,
       -1.42 dB at slow_cold on the model).
     - serious
     - The boost keeps 0.68 of its first-band time constant in the second band: 0.32 of every boost
       capacitor is a first-band part, the fixed part behind NMOS switches on the complement pin
       ``bandn`` (the sources sit too low for a PMOS), the bits behind one PMOS band switch a side on
       ``band``. The code still moves R_S C_S by the arms' ratio in both bands.
     - Rows ``gain_band2`` at every corner, ``gain_band2_fast_cold`` and ``gain_band2_slow_hot_wcs``
       at the two gain crossings, ``flatness_band2`` and its crossings, ``gain_band2_target_corners``
       and ``make crossings`` in both bands.
   * - R4-3
     - Undriven trim pins floated, and a half-on MSB costs about 5 dB.
     - minor
     - Always-on long-L pulls in ppf_array to code 4 (trim2 up, trim1 and trim0 down), at most 1 uA
       against a driver.
     - ``pins`` bench at every corner with rows ``open_trim2`` to ``open_trim0``, ``open_code`` and
       ``pull_trim2`` to ``pull_trim0``.
   * - R4-4
     - CI time grows with every drawn block and band, against CI's aim of 30 minutes.
     - minor
     - A budget of 25 minutes with the second band and 30 with the macro drawn, and CI's measured time
       in the README with its commit. The second band's mode change runs as a bench of its own
       (``modechange``) beside the first band's function transient (R5-8).
     - CI's own time, in the README.
   * - R4-5
     - The notch order put the 16 MHz network first, where pair 1 sees the image only 10 dB down, and
       spent mismatch margin.
     - minor
     - Order 34, 22, 16, 45 MHz with four times the resistor area in network 1, chosen on the model's
       dies (``make order``, ``runs/notch_order.md``).
     - ``irr_mismatch`` with its 30 samples on the extracted array, ``make yield``.
   * - R4-6
     - The second band's trim span falls below 25 % on the extraction, because wiring does not shrink
       with the capacitors.
     - serious
     - Half B of every arm is sized on the extraction so that the second band holds half of the first
       band's capacitance with the wiring counted. Half A's fixed units shrink and half B's grow by
       the same amount, since the out-to-half coupling inside the band switch reaches lag through
       half B when it is off.
     - Rows ``trim_span_band2`` and ``trim_step_band2`` on the extraction at every corner, beside
       ``trim_span`` and ``trim_step``.
   * - R4-7
     - The off half of each arm would load every gate net in the second band with the band switch at
       the lag end.
     - serious
     - The band switch sits at the gate end of half B in every arm (32 um, about 1.7 % of a radian at
       each first-band notch at ss), so the off half hangs from the lag input. The model is
       characterised with the band pins set, so it carries the off halves and the band switches.
     - Rows ``gain_band2`` and ``flatness_band2`` on the extracted array, ``model_band2`` at tt, and
       the planted fault ``ip_arm_band_switch_shorted.patch``, caught by ``irr_band2``.
   * - R4-8
     - An untrimmed degeneration boost swings the gain about 2 dB each way over the passives corners.
       Tried here, it gave 5.05 dB at ff, wcs, -40 C, 1.32 V, a crossing that no locked corner reaches.
     - serious
     - The boost capacitor is a bank on the array's code with the array's ratios, so R_S C_S follows
       the trimmed RC.
     - Gain rows at every corner and at the two gain crossings, ``gain_target_corners``, and
       ``make crossings`` after the change.
   * - R4-9
     - LVS of a drawn macro would refuse the estimated wire capacitors in ``cells/patpoly.spice``, and
       top-extracted loads would count the blocks' own wiring twice.
     - serious
     - ``cells/patpoly.spice`` holds the five block instances and nothing else. The route loads come
       from the drawn top: ``layout/route_loads.py`` takes each top-level net's capacitance in the
       macro's flat extraction less that of the leaf ports on it in the leaves' own extractions,
       clamps a negative difference at zero and reports it, and ``make layout`` writes the result to
       ``build/route_loads.spice`` before any bench runs.
     - LVS of the whole macro in ``signoff/patpoly_macro.toml``, and ``tests/test_routes.py`` (known
       answer, two nets exchanged, a clamp, missing and garbled inputs).
   * - R5-1
     - The datasheet's curves were the release's (gain.png labelled R3 with its 6 dB fall), while the
       datasheet said they came from R4.
     - serious
     - Every curve is remade by ``make plots`` from the CI run that the tables cite, after the last
       circuit change, and labelled with that run.
     - The label in the upper right corner of every plot in ``doc/plots/``, against the run named
       above the tables.
   * - R5-2
     - The pins bench held a second array against drivers, so the boost and band switches' gates in
       ppf_gm were not in the pull rows.
     - minor
     - The pins bench holds a whole second macro, every control pin at the rail opposite its pull.
     - Rows ``pull_trim2`` to ``pull_trim0``, ``pull_band`` and ``pull_bandn`` on the whole macro at
       every corner (trim2 at fast_hot rose from 0.47 to 0.53 uA).
   * - R5-3
     - The boost banks hold more MIM than the array and couple the supply into the pair sources, and
       no supply rejection was given.
     - minor
     - A supply bench (differential output over a vdd ripple) at tt with 30 mismatch samples in both
       bands, and each drawn block's area and MIM share in the README and datasheet. With the banks'
       vdd side on a quiet supply the worst sample is lower, not higher, so the banks do not set the
       figure (design notes).
     - Stretch rows ``supply_rejection`` and ``supply_rejection_band2``.
   * - R5-4
     - The macro's own row would count the route capacitance twice if the benches included the route
       loads beside its flat extraction.
     - serious
     - A bench includes the route loads only where ``$SIGNOFF_NETLIST`` does not define patpoly, and
       stops where the file is missing. The macro's own configuration simulates its flat extraction
       alone.
     - Row ``irr_band_macro`` on the whole extraction at every corner, beside ``irr_band`` of
       ``signoff/patpoly.toml`` (README), and ``tests/test_routes.py`` for both branches.
   * - R5-5
     - The headroom, bias and follower decks read device quantities, which an extracted leaf does not
       have.
     - serious
     - Tail and sink currents come from each block's own supply, the core current from R_B's drop, and
       Vds - Vdsat moved to ``signoff/patpoly_schematic.toml``. On the extraction ``tail_low_cm``
       watches the same margin, and ``vcm_tracking`` has its own deck.
     - Every bias, follower and common-mode row on the extracted leaves at every corner, ``headroom``
       on the schematic at every corner.
   * - R5-6
     - The two circuit faults patched schematics whose cells are now drawn, so they would no longer
       reach the simulation.
     - serious
     - Each patches the leaf's layout script and its schematic alike, so LVS still matches, and is
       built with ``make layout REBUILD=CELL``, which redraws that leaf whatever its GDS's time.
     - ``q_pair_degeneration_mistyped.patch`` on ``irr_band`` and ``startup_injector_left_out.patch``
       on ``startup_time`` in CI, each with the drawn leaf. The new LVS fault
       ``gm_q_drain_on_i.patch`` in ``signoff/ppf_gm.toml`` guards the gm layout.
   * - R5-7
     - The model read its wire loads from the schematic top, which the drawn top will not have.
     - serious
     - The model reads its wire loads from ``build/route_loads.spice``, which lists every net that it
       names, the input pins' straps included.
     - Rows ``model`` and ``model_band2`` with the macro drawn, and the model's wire tests on
       ``tests/cases/model/``.
   * - R5-8
     - The longer function transient and the serial configurations would have put CI over its budget.
     - serious
     - The second band's mode change runs as a bench of its own, every configuration runs at once in
       ``make signoff``, and the benches simulate each leaf's extraction with like fingers as one
       instance with m (``layout/merge_fingers.py``), which took the function transient at tt from 797
       to 238 s with the same figure.
     - CI's time in a fresh clone, with its parts, in the README.
   * - R5-9
     - ``make tt`` printed every row and then failed to find its results table, because signoff
       shortens the run folder's name once the bench list grows.
     - minor
     - The main job gives its run the folder ``build/tt`` and prints the table from there.
     - ``make tt`` in a fresh clone of 6a6c39d, which ended with the results table and exit 0.

Minor findings without a tag
----------------------------

The review of the flat passband and the plan for the drawn macro, and the review of the drawn leaves,
each closed with findings too small for a row. Those that belong to the top cell are listed here
with what was done.

- The array's layout fault would not apply once the array was redrawn, and a fault built with
  ``make layout`` rebuilt the whole macro in every copy. The fault was regenerated with the second
  band, and ``make layout REBUILD=CELL`` redraws the patched leaf and only what depends on it (the
  top cell, its LEF, its extraction and the route loads). All three faults of
  ``signoff/patpoly.toml`` were caught in the release run R8.
- The route loads turn coupling between nets into capacitance to ground. The macro's own row sees
  the coupling: ``irr_band_macro`` gave 60.4 to 60.8 dB in R8, within 0.06 dB of ``irr_band`` at
  every corner.
- A route load can come out negative where a top strap shields leaf wiring. ``layout/route_loads.py``
  clamps it at zero and prints it; no net was clamped in R8's ``make layout``.
- ``signoff/ppf_array.toml`` had three corners. It and ``signoff/patpoly_macro.toml`` now hold all
  four.
- Four devices interdigitated finger by finger share no diffusion, so their drain junctions and gate
  wiring exceed the schematic's areas. The extraction carries them and LVS does not compare them. No
  change.
- The leaves alone covered 0.156 mm2 against the macro's 0.16 mm2 design target. The drawn macro is
  0.2169 mm2, reported with each block's share in the README and the datasheet, and the stretch row
  ``macro_area`` prints the miss. Reaching the target needs smaller leaves (design notes).
- The datasheet's key figures gave limits where a reader wants what the macro achieves. Each key
  figure now leads with R8's worst corner beside its limit.
- The clamp on vbn behind its 10 kohm filter belongs to the power-down mode, which is not built yet.
- The README gave a trim pin's 0.69 uA, from an earlier commit, as the largest pull current at ff,
  1.32 V and -40 C. The band pin takes the most there; the figure was withdrawn and none replaces it.
