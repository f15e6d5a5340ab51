Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification
and the plan, and its budgets were recomputed against the kit's model files. The table keeps
each fault they could show, with the fix and the run or row of the sign-off configuration
that covers it. The lower part lists what was found while building the first cut, and the
cases of a second reading of the plan. Severity is high where a binding row fails without the
fix.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Every npn13G2 instance draws its own area factor (10 % sigma). With a separate
       reference in each stage, forward minus reverse gain has a sigma near 1 dB, so one code
       cannot hold both directions within 9 +/- 0.5 dB.
     - high
     - One shared PTAT mirror and DAC for both directions. Every matched HBT is an array of
       separate instances (16 per RF stage, 8 per reference array). The build changed the
       shared voltage reference into a steered current (see B below), so the two reference
       arrays now add their own mismatch.
     - Rows trim_gain_fwd_mismatch and trim_gain_rev_mismatch (8 samples at each corner); the
       trim bench prints balance_db, forward minus reverse gain at the trimmed code.
   * - 2
     - A uniform current DAC gives a gain span of 2 to 3 dB because the gain rises only as a
       small power of the collector current.
     - high
     - The DAC current flows through an rppd in the reference emitter, so each LSB is a fixed
       voltage step and each code multiplies the current by one ratio.
     - Rows trim_step, trim_span and their mismatch rows; the per-code table in each trim run's
       log. Still short, see F.
   * - 3
     - S12 through the collector-base capacitance of both arrays in parallel reaches -14.4 dB
       for two large devices.
     - high
     - Two arrays of 16 unit emitters (about 60 fF together).
     - Rows isolation_fwd and isolation_rev; the sparam bench prints the inactive direction's
       transmission from 8 to 24 GHz as iso_max_fwd_db and iso_max_rev_db.
   * - 4
     - A 1.5 pF bias bypass as the RF ground of the port inductor resonates between 4 and
       9 GHz and shorts the port near 8 GHz.
     - high
     - Bases are AC-coupled and fed through R_B. In the build the port inductor returns to the
       header output, whose 4 pF cap sits at VDD in both states (keeper resistor), so its
       resonance with 0.7 nH is at 3.0 GHz and no grounding cap swings on a toggle.
     - Rows band_gain_*, band_s11_*, band_s22_*; the sparam bench prints gain_8g_*, s11_8g_fwd_db
       and s22_8g_fwd_db; rows toggle_settle_*.
   * - 5
     - At the slow corner with code 0, decode, dead time and a wide header take about 3 ns, and
       self-heating creeps the current with a time constant near 9 ns.
     - medium
     - Logic budgeted from hv gate delays, the new header closes as the new pull-down releases,
       RF devices spread over 16 instances, bench runs 30 ns after each edge.
     - Rows toggle_settle_fwd and toggle_settle_rev at every corner; the toggle bench prints
       vb_settle_fwd_ns and vb_settle_rev_ns for the base node. Self-heating is not simulated
       yet, see D.
   * - 6
     - With -11 dBm available at the fast corner and code 15, the idle junction reaches 1 uA.
     - low
     - Internal port swing kept low; the AC-coupled idle base self-biases negative.
     - Rows idle_stage_off and breakdown_veb_idle; the swing bench also prints
       vbe_idle_peak_v, the forward peak on the idle junction.
   * - 7
     - The CI recount on 2 cores is 36 minutes.
     - medium
     - The picker runs as one ngspice process with alterparam; benches stay short.
     - The CI wall time recorded in the README for each recorded run.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - A DC block between each collector and its port node, with the collector inductor to the
       decoupled header output, forms a series resonance at 11 GHz through the idle stage and
       notches S21 to -0.6 dB at 10 GHz.
     - high
     - Collectors sit on the port nodes and the port inductor feeds them from the header output.
     - Rows band_gain_fwd and band_gain_rev.
   * - B
     - A pfet or nfet pass switch cannot carry a 0.85 V reference on sg13_hv devices, whose
       threshold is 0.8 to 0.9 V (2.3 to 4.2 kohm for 100 um devices).
     - high
     - The reference current is steered by a pfet pair near 1.1 V into one of two reference
       arrays, and the DAC current by nfets near 0.1 V into the active reference emitter.
     - Rows trim_gain_*, function_tt_*, toggle_settle_*.
   * - C
     - Switching a mirror bank at its gate leaves the stage off for more than 20 ns, because
       only the 50 uA reference discharges the bank gate.
     - high
     - One bank with series steering, so the mirror line never moves.
     - Rows toggle_settle_fwd and toggle_settle_rev, power_fwd and power_rev.
   * - D
     - With npn13G2 self-heating on, ngspice's operating point reports NaN in the thermal
       limiter of the idle arrays and lands on different solutions for the two symmetric
       directions (8.2 and 9.4 mA).
     - medium
     - Fixed under finding 10 below: guesses on every interlock node and nodesets that start
       every unit cold.
     - Every row; the design failure notes list the attempts.
   * - E
     - The idle header output floats, so its first toggle steps the port node by 0.44 V.
     - low
     - 10 kohm keeper from VDD.
     - Row toggle_no_oscillation.
   * - F
     - The gain of one common-emitter stage with resistive port match flattens near 9 dB, so
       a fixed step per LSB cannot give steps of at most 0.5 dB and a span of 4 dB together.
     - high
     - Redesigned under finding 8 below.
     - Rows trim_step, trim_span and their mismatch rows.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - If the old base is still on for 1 ns after the new one rises, the two stages form a loop
       of about 18 dB that rings and dies out before the last 5 ns of the undriven window, so
       ring_mv and the settling rows would still pass.
     - medium
     - The toggle bench reads the collector current of one unit of each stage through the
       whole run and reports both_on_ua, the larger of the two currents' minimum after one
       tone period of averaging. The project's own row toggle_no_overlap holds it to 10 uA.
     - Row toggle_no_overlap.
   * - 2
     - A 50 ohm source resistor at the circuit temperature (358 K at the fast corner) makes the
       noise figure read low, and the load's noise must not count.
     - medium
     - The noise bench uses ngspice's S-parameter ports, whose 50 ohm is noiseless, and adds
       the source noise at 290 K, 4 k 290 K 50 ohm, whatever the circuit temperature. The load
       port adds nothing.
     - Rows noise_fwd and noise_rev.

Review of the first cut
-----------------------

The first cut was read against the specification and the kit's model files by a reviewer who
had no part in it, and two of the three findings were measured on the landed design. The
fixes below were then built; the figures are from the runs named in the design failure notes
and the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - Trim range off centre: the trimmed code was 12 to 15 of 15, because 9 dB sat on the
       flat top of the gain curve (9.35 dB at code 15) and the mirror did not copy the
       stage's degeneration, so the span was 3.23 dB at slow and 2.95 dB in the worst of
       30 slow samples.
     - high
     - Ten denser RF units instead of sixteen and a port network retuned on the extracted core
       put 9 dB low on the gain curve (code 15 reaches 9.6 to 10.2 dB), and 30-unit reference
       arrays on a 0.48 mA bank hold the direction balance that the steeper curve would
       otherwise spread. The span is met at every corner and in most samples; the slow
       samples stay short (signoff/pending), because the reference offset follows the rppd
       corner and the slope at 9 dB differs by 28 % between the HBT corners.
     - Rows trim_step, trim_span and their mismatch rows; the trim bench prints code,
       balance_db and the gain table at each corner and sample.
   * - 9
     - Port passives modelled at one frequency: Q of 10 at 8 GHz and 30 at 24 GHz, and no
       bottom plate of the DC block on the port node, while |S11| at slow had 0.01 of margin
       in |Gamma|.
     - medium
     - The inductor model holds Q at 19.1 to 20.0 from 8 to 24 GHz (spice/inductor.spice), the
       DC blocks' bottom plates (11.1 fF) sit on the port nodes, and the port network was
       retuned on the extracted core, the series inductors last for margin at 24 GHz.
     - Rows band_s11_*, band_s22_*, band_gain_*, noise_*; S11 at 24 GHz at slow in the README.
   * - 10
     - Self-heating off: each RF unit rises about 8 K, the new stage starts cold after a toggle
       and creeps up over the settling window, and the operating point failed at slow.
     - medium
     - Every npn13G2 runs with self-heating on. Nodesets hold every thermal node at 0 K rise
       and set every interlock node, so the operating point converges at every corner and
       sample. The toggle bench starts the new stage cold and reads its gain 15 to 20 ns after
       the edge, within 0.1 dB of hot.
     - Every row; rows toggle_settle_* carry the thermal tail; the sparam bench prints
       stage_fwd_ma and stage_rev_ma.

Found while closing the corners
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G
     - With the steeper gain curve, forward minus reverse gain spread to 0.43 dB sigma over 9
       samples, mostly from the 8-unit reference arrays, whose units run at low density where
       no degeneration damps their mismatch.
     - high
     - 30 reference units per direction (0.23 dB sigma over 9 samples).
     - Rows trim_gain_fwd_mismatch and trim_gain_rev_mismatch.
   * - H
     - The extracted core adds 31 fF on each port node, 24 fF on each emitter and 28 fF on
       each base, and |S11| fell to -5.9 dB at tt on the network tuned for the estimates.
     - high
     - Port network retuned on the extraction; every row of the macro runs on it.
     - Rows band_s11_*, band_s22_*.
   * - I
     - The extracted core is flat, so the thermal nodesets and the probes of inner nets that
       named schematic instances found nothing, and the overlap current read from the emitter
       return counted displacement current (17.4 uA with no conduction).
     - medium
     - The bench runner and trim picker read the run's netlist for the units and the inner
       net names, and sum the collector current of each stage's units.
     - Rows toggle_no_overlap and every row at slow; tests/test_bench.py.
   * - J
     - With slow transistors and fast passives, a crossing outside the locked corners, the
       reference offset (set by IPTAT in an rppd) falls with the rppd sheet while the stage
       needs more current, and code 15 reaches only 6.97 dB.
     - high
     - Open: a bias current that follows 1/R, or an offset set by the array ratio, would
       change the bias architecture. Listed in signoff/pending.
     - `make crossed` and doc/crossed_corners.md, outside sign-off.

Found while building the model
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K
     - The active direction's reverse transfer (|S12| near -17 dB against 9 dB of gain) closes
       a loop through the port networks, so scaling the model's transfer admittance by the
       gain ratio missed the transistors by up to 0.95 dB at code 0.
     - medium
     - The scale of each code is solved on the transistors' two-port at 16 GHz, and the
       compression limit on the fitted two-port with the limiter's describing function.
     - Row model_agreement; the model bench prints error_codes_db.
   * - L
     - Reading a tone in a transient with 2 ps steps gives 0.1 dB less gain than the AC
       analysis at the slow corner, and there the gain hovers near 1 dB of compression from
       -10 to -4 dBm available, so the output P1dB moved by 2 dB with the reference taken.
     - medium
     - Every compression run starts with a small-signal step at -35 dBm, and the compression
       is read against it, so the reading cancels.
     - Row output_p1db (stretch); doc/sweeps.rst.
   * - M
     - The first compression law scaled the limit with the stage current, but the transistors'
       output P1dB falls as the code rises (8.66 dBm at code 0 and 6.49 dBm at code 15 at tt).
     - low
     - The limit is a straight line in code. Sign-off fits it at the trimmed code alone, and
       ``make sweeps`` fits its slope to codes 0 and 15 and checks one more code.
     - doc/sweeps.rst.

Review of the built macro
-------------------------

The macro as landed (drawn core, model, faults, sweeps, datasheet) was read by a reviewer who
had no part in it, with the specification, the kit's model files and the logs of a
clean-clone CI run. Six findings could be shown. The bias cell was then redesigned, and the
fixes below are that design. Its figures come from the runs named in the design failure notes
and the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The DAC was not monotonic hot at low supply: every steering switch was 4 um whatever
       its bit's weight, so at slow, 85 C and 1.425 V the MSB source sat in triode and the
       gain fell by 0.09 dB from code 7 to code 8.
     - high
     - The DAC is 15 identical unit cells, each a 16.7 uA source with its own pair of 8 um
       switches, and the full-scale DAC steering pfets are 240 um. At ss, 85 C, 1.425 V and
       code 15 every unit source keeps 0.32 V and the fixed bank 0.31 V.
     - Project row dac_monotonic_hot (bench dac, every code at slow, 85 C and 1.425 V).
   * - 12
     - The hold rows never saw a mismatch sample, and slow sample 7 held at 85 C and 1.425 V
       kept 0.04 dB of margin.
     - medium
     - Finding 11, and the code trimmed at 27 C held at that point over every slow sample.
     - Project rows hold_gain_fwd_mismatch_hot and hold_gain_rev_mismatch_hot.
   * - 13
     - Each direction's own reference array and 60 mV emitter offset set the direction
       balance (0.31 dB sigma at fast, 0.66 dB in fast sample 7).
     - medium
     - No absolute offset any more (finding 16), and 14 reference units a direction drawn as
       one common-centroid block with their resistors side by side. The balance is a design
       target of +/-0.35 dB over every sample, reported and not locked.
     - Rows trim_gain_fwd_mismatch and trim_gain_rev_mismatch; balance_db of the trim bench.
   * - 14
     - The model row cannot fail: each code's transfer scale is solved so that its 16 GHz gain
       equals the transistors', and only the transfer term scales with code, so away from
       16 GHz at code 0 the model misses by several dB.
     - medium
     - The two-ports are fitted at codes 0, 5, 10 and 15 with common poles and taken between
       them in straight lines, so port match, isolation and bandwidth follow the code, and
       the compression limit comes from a run at each of those codes. Three project rows
       compare model and transistors from 8 to 24 GHz at codes 3 and 12, which the fit never
       sees. The clean-clone run of bed642e met them with at most 0.082 dB in S21 and 0.112 dB
       in S11 and S22 over tt, slow and fast.
     - Project rows model_codes, model_codes_s11 and model_codes_s22.
   * - 15
     - K at the crossing of fast transistors with slow passives fell to 0.928 at code 15, and
       a centred code raises the gain at code 15 at every corner.
     - high
     - A 5 ohm rsil base stop between each base cap and its array, and the stability bench at
       codes 0 and 15 at every crossing of ``make crossed``. K is 1.063 or more at every
       crossing and 1.15 or more at the locked corners.
     - Rows stability_k_* at the locked corners; ``make crossed`` (doc/crossed_corners.md).
   * - 16
     - The stage ran at exp(I R/VT) times the reference density with I a copy of IPTAT and R an
       absolute rppd, so the code range followed the resistor corner, and slow transistors
       with fast passives trimmed to 6.97 dB at code 15.
     - high
     - The reference arrays run at the stage units' density and carry a fixed current (the
       bank plus every DAC unit that is off), so code 0 is set by the ratio of 10 stage units
       to 14 reference units. Only the DAC units that are on flow through the 150 ohm rppd
       between the reference and the stage's bias node, so only the step follows the sheet.
       The crossings still miss for other reasons (findings Q and R).
     - Rows trim_*; ``make crossed``.

Found while redesigning the bias
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N
     - With 40 um DAC steering and 2 um unit switches, the unit sources kept 0.12 V at ss,
       85 C, 1.425 V and code 15, and the top codes lost current at every corner, which
       flattened the top of the range.
     - high
     - 240 um DAC steering, 8 um unit switches and 640 um bank steering.
     - Project row dac_monotonic_hot; trim_span.
   * - O
     - A centred code raised the gain at code 15 by 1 to 1.5 dB, and K at slow (code 15,
       -40 C) fell to 1.009, with 0.90 at the crossing of fast transistors and slow passives.
     - high
     - A 5 ohm rsil base stop in series with each base cap (K 1.15 at slow, 1.07 at that
       crossing, on the design netlist).
     - Rows stability_k_*; ``make crossed``.
   * - P
     - Reference arrays of 7 units a direction spread the direction balance to 0.80 dB in one
       of 8 fast samples, so the reverse direction trimmed to 8.49 dB.
     - high
     - 14 units a direction. Their fixed current at the stage's density is 2.5 mA with the
       DAC, against the plan's 1.5 mA for the reference and DAC, which raises the supply power
       at code 15 by about 2 mW. The macro stays well under the plan's 16 mW.
     - Rows trim_gain_fwd_mismatch and trim_gain_rev_mismatch; power_*.
   * - Q
     - The crossings pair slow transistors with fast passives, whose smaller DAC step and
       flatter gain curve leave code 15 short of 8.5 dB, and fast transistors with slow
       passives, whose larger step on the steepest curve exceeds 0.5 dB at the lowest codes.
       Both come from the step following the rppd sheet, which is what holds the span at slow
       and the step at fast among the locked corners.
     - medium
     - Open, listed in signoff/pending with the figures of ``make crossed``.
     - ``make crossed`` (doc/crossed_corners.md).

Review of the redesigned bias
-----------------------------

The redesigned bias was read by a reviewer who had no part in it, with the specification,
the schematics and the design notes. The reviewer ran the trim, sweep, noise and power benches
and a transient of its own on the design netlist (the extracted RF core with the new bias as a
schematic), but not the toggle or swing benches, which name inner nets of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R
     - The crossings of finding Q still miss: slow transistors with fast passives trim to code
       15 at 8.12 dB with a 3.86 dB span, and fast transistors with slow passives step by
       0.538 dB (8.02 dB and 0.535 dB on the drawn core of 5274d52, ``make crossed``).
     - high if those crossings count as process corners, outside sign-off as defined here
     - Open. A drive per LSB that grows with the code (the upper bits through a longer
       resistor) would flatten the steps in dB, but it gives up the fixed current ratio per
       LSB that the DAC keeps. Listed in signoff/pending.
     - ``make crossed``.
   * - S
     - Each ONB line now drives 880 um of steering pfet gate against the 100 fF of the control
       bench. In the macro at slow, DIR to the new ON at 90 % takes 3.15 and 3.40 ns, and the
       new ONB reaches 10 % at 4.2 and 4.4 ns.
     - medium, no binding row
     - Open. The toggle settling rows, which see the real load, keep 2.9 ns of margin at slow
       (7.1 ns). Buffering the steering gates in the bias cell would bring the handover back
       under 3 ns.
     - Rows toggle_settle_*; rows ctrl_delay_* with their 100 fF loads.
   * - T
     - At ss, 85 C, 1.425 V and code 0 the fixed bank keeps 0.290 V against a saturation
       voltage of 0.293 V, and the DAC units that return to the bank sit in triode at
       18.0 uA against 19.3 uA, so the reference current moves by 1.3 % between codes 0 and 15.
     - low
     - None. The gain there still rises by at least 0.166 dB a code.
     - Project row dac_monotonic_hot.
   * - U
     - With EN low the sum dump sinks the DAC units whose bit is set, 0.19 to 0.30 mA.
     - low, no row
     - None, as before the redesign.
     - None.

Checked by the reviewer and held: no node floats in idle or in the dead time, and the
stages never conduct together; after a toggle the reference nodes settle within 1 ns of the
new ONB edge and the stage bases within 3 ns, and the stage current is 3.5 % low 10 ns after
the edge at slow; the bank mirror's gate line recovers from each toggle with a time constant
near 25 ns, which works against the thermal creep; the smallest gain step is 0.166 dB at
slow, 85 C and 1.425 V and 0.164 dB over the slow samples; the noise figure is 5.44 dB at
fast, of which the base stop costs 0.54 dB; the supply draws 7.56 mA at tt and code 15
(11.3 mW).

Review of the ratio-set bias
----------------------------

The redesigned bias was reviewed again with an operating-point sweep over the codes on the
extracted core at tt, slow, fast and two crossings. Findings 17 and 18 are the trim law's and
are open. Finding 19 was worked on with the model and sign-off time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The reference arrays carry a fixed current, so they copy the stage's density only at
       code 0, and each LSB's drive is partly spent in emitter resistance, base current and
       self-heating that the reference does not copy. The stage current spans 66 % of the
       ideal exponent at slow and 80 % at fast.
     - high
     - Open. A trim law set by device ratios, with a reference that copies the stage at every
       code.
     - trim_span_mismatch and crossed_corners in signoff/pending.
   * - 18
     - No retune of the present law meets both trim rows at the crossings (step 0.535 dB with
       fast transistors and slow passives, span 3.861 dB with slow transistors and fast
       passives, ``make crossed`` on 5274d52).
     - high
     - Open, as finding 17.
     - ``make crossed``; crossed_corners in signoff/pending.
   * - 19
     - The sign-off took 153 core-minutes and 23 minutes of wall time on 8 cores, about 60 full
       trim searches among them, and the slow operating point at 27 C and 1.5 V took about
       five times a cold or hot one.
     - medium
     - The benches that need only the trimmed code find it with a short search that picks the
       same code as the full table. The trim deck's gmin of 0.1 pS lets every forward point at
       slow finish dynamic gmin stepping (design failure notes, forward operating point at the
       slow corner). The swing runs at 3 ps, and the code-bus fault is caught by the DAC row.
       The model's compression runs stop past the 1 dB point. Still open: with the model's
       compression at four or five codes a corner the clean-clone runs of 7a975aa and f507d1a
       took 165 and 157 core-minutes, 1535 and 1402 s, and that of bed642e on another machine
       131 core-minutes and 1206 s (design failure notes, sign-off time with the per-code
       model).
     - The clean-clone CI run's own user time, printed by ``.ci/run``; tests of the short
       search against the full tables in tests/cases/trim/.
   * - V
     - In the forward state NORM, the inner node of the IDLE NOR gate's pfet stack in bda_bias,
       is held only by about 48 fA of leakage, as in any NOR stack. The circuit works, but the
       operating point at slow could not finish dynamic gmin stepping.
     - low, simulation only
     - The trim deck's gmin (finding 19). The other benches keep the default and fall back to
       true gmin stepping at slow, which costs time and not accuracy.
     - Every sign-off run at slow.
