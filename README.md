# bidiramp

bidiramp is a switchless bidirectional amplifier hard macro on IHP SG13G2 for the common
leg of a half-duplex 8 to 24 GHz phased-array transceiver. Two common-emitter npn13G2
stages sit antiparallel between the ports RFA and RFB. The pin DIR picks the stage that is
biased and supplied, so the same two ports amplify A to B (forward) or B to A (reverse)
with no RF switch in the path. The gain is trimmed to 9 dB at 16 GHz by a 4-bit current
DAC in the shared bias mirror, and the trim code is chosen in production by the trim
picker in `bidiramp/trim.py`.

```
                   VDD                                          VDD
                    |                                            |
  ON_R --> [bda_header R]                          [bda_header F] <-- ON_F
                    | VCR                                    VCF |
              L_pA || R_pA                                L_pB || R_pB
                    |                                            |
 RFA -pad- L_sA - C_sA --+-- PA                      PB --+-- C_sB - L_sB -pad- RFB
                         |    |                        |    |
                         |    +--- coll [stage R] base -C_b-+
                         |                 |                |
                         +-C_b- base [stage F] coll --------+
                                   |           |
                                  R_B         R_B (in each bda_stage)
                                   |           |
                                 VREFF       VREFR
                                   |           |
   IPTAT, CODE[3:0] --> [bda_bias: PTAT mirror, steered bank, unit-cell DAC, reference arrays]
   DIR, EN          --> [bda_ctrl: break-before-make] --> ON_F, ONB_F, ON_R, ONB_R
```

Each stage is 10 separate npn13G2 units, few enough that 9 dB sits low on the stage's gain
curve, where the trim has slope to work with. The collector of each stage sits on the port
node of its output, and that node is fed from the stage's header through the port inductor
L_p, so one inductor and one de-Q resistor per port serve as collector load for one stage and
input shunt for the other. The emitters return to ground through the drawn strap and a via
stack (12 pH, estimated by hand), and a 5 ohm rsil base stop sits between each base cap and
its array to keep Rollett K above 1 at the highest code. The bias mirror copies the 50 uA PTAT
reference into a fixed 2.2 mA bank and fifteen 16.7 uA DAC units. A pfet pair steers the bank,
and every unit whose code bit is clear, into the 14-unit reference array of the active
direction, which runs at the same current density as the stage's units, so the code-0 current
is set by the ratio of 10 stage units to 14 reference units and not by any resistor. The units
whose bit is set enter the same array through a 150 ohm rppd from the stage's bias node, so
the array's current never changes with the code, while each LSB raises the drive by 2.5 mV at
27 C and multiplies the stage current by a nearly fixed ratio. Only that step follows the rppd
sheet. The control block decodes DIR and EN into ON_F and ON_R with an interlock: a side may
turn on only when the other side's predriver and ONB output both read off, DIR is at its level
and EN is high, which gives a dead time of 0.9 to 1.3 ns over the corners.

The core (both stages, both headers and the bias with its DAC) is drawn by one Magic script,
`layout/bda_core.tcl`, as 76.4 by 384.0 um with the two stages a half-turn of each other
about the core's centre. It is signed off on its own by `signoff/core.toml` (DRC, LVS, a
capacitance-only extraction and its supply power), and every row of the macro in
`signoff/bidiramp.toml` runs on that extraction. The control block stays a schematic leaf
outside the core. Every npn13G2 runs with the kit's self-heating on. The design and its
changes from the plan are in `doc/design_review.rst`, and the failures met on the way in
`doc/failures.rst`.

![drawn core](doc/layout_core.png)

## Results

Every row of the macro runs on the extracted core (capacitance only, the control block as a
schematic leaf), with self-heating on, at tt (1.5 V, 27 C), slow (ss and wcs, 1.425 V,
-40 C) and fast (ff and bcs, 1.575 V, 85 C), and the trim rows also over 8 mismatch samples
a corner. The figures are from the sign-off run `signoff run signoff/bidiramp.toml` that
`bash .ci/run` made on a clean clone of commit a6524ca on 2026-12-20; that run's
`build/signoff/bidiramp/spec/table.md` holds every row, and `doc/datasheet.rst` gives each
row's spread with its corner and source, the trim steps per corner and the model against the
transistors, all from the same run. Every binding row and every project row was met. That run
ended in SIGNOFF FAIL for one reason only: `signoff/pending` still listed trim_span_mismatch,
which the run met, and a pending row under which nothing fails must go.

The present commit draws the same circuit with longer fingers (212 MOS in the extracted core
against 318), so its mismatch samples draw differently. In its clean-clone run the trim
searches of every corner and sample gave the same nominal codes (10, 13 and 9), gains of 8.71
to 9.24 dB, steps up to 0.46 dB, but a span of 3.88 dB in slow sample 7 (the other slow samples
4.02 to 4.22 dB), so trim_span_mismatch stands in `signoff/pending` again. That run met the
other 47 items of the macro and both planted faults, and ended in SIGNOFF FAIL on that row
alone, because it ran before the row went back on the pending list.

| row | limit | tt | worst of tt, slow, fast and samples | status |
|---|---|---|---|---|
| trimmed gain at 16 GHz, forward and reverse | 8.5 to 9.5 dB | 8.93, 8.94 dB (code 10) | 8.83 dB, tt sample 8; 9.19 dB, fast sample 6 | met |
| largest step between adjacent codes | at most 0.5 dB | 0.43 dB | 0.46 dB, fast sample 1 | met |
| gain span, code 0 to code 15 | at least 4 dB | 4.59 dB | 4.15 dB slow; 4.06 dB, slow sample 6 | met; samples pending at the present commit |
| trimmed code held over supply and temperature | 7.5 to 10.5 dB | 8.53 to 9.30 dB | 8.53 dB, tt at 85 C and 1.425 V | met |
| trimmed code held at slow, 85 C and 1.425 V, 8 samples (own rows) | 7.5 to 10.5 dB | | 8.40 dB, slow sample 2 | met |
| smallest step between codes at slow, 85 C and 1.425 V (own row) | at least 0 dB | | 0.166 dB (0.169 dB at 27 C) | met |
| lowest gain, 8 to 24 GHz | at least 4 dB | 6.06 dB | 6.06 dB, slow | met |
| highest S11 and S22, 8 to 24 GHz | at most -6 dB | -7.28 dB | -6.88 dB, slow | met |
| inactive-direction transmission, 8 to 24 GHz | at most -15 dB | -18.1 dB | -17.6 dB, slow | met |
| noise figure at 16 GHz | at most 6 dB | 4.92 dB | 5.47 dB, fast | met |
| Rollett K, 1 to 60 GHz, codes 0 and 15 and idle | at least 1 | 1.27 | 1.15, slow | met |
| magnitude of delta, 1 to 60 GHz | at most 1 | 0.97 | 0.97, fast | met |
| toggle settling to 1 dB, forward and reverse | at most 10 ns | 5.7, 5.4 ns | 6.7, 6.4 ns, slow | met |
| port ringing after a toggle, undriven | at most 1 mV | 0.010 mV | 0.011 mV, fast | met |
| current both stages carry at once in a handover | at most 10 uA (own row) | 2.6 uA | 3.0 uA, slow | met |
| toggled tone gain, whole macro (function rows) | 7.5 to 10.5 dB | 8.77, 8.81 dB | 8.71 dB, fast | met |
| control dead time, both orders | at least 0.4 ns (own row) | 1.08 ns | 0.93 ns, fast | met |
| DIR to new ON at 90 %, 100 fF loads | at most 3 ns (own row) | 2.25 ns | 2.68 ns, slow | met |
| idle stage current at -11 dBm, code 15 | at most 1 uA | 0.11 uA | 0.24 uA, slow | met |
| peak Vce of the active stage | at most 3.8 V | 1.69 V | 1.78 V, fast | met |
| peak reverse Veb of the idle stage | at most 1 V | 0.29 V | 0.31 V, fast | met |
| supply power, code 15 | at most 27 mW | 11.85 mW | (typical only) | met |
| group delay, half peak-to-peak (stretch) | at most 10 ps | 16.1 ps | 16.9 ps, slow | stretch, missed |
| model S21 against the transistors at 16 GHz, trimmed code (model and extracted) | at most 0.5 dB | 0.006 dB | 0.006 dB, tt and slow | met |
| output P1dB at 16 GHz, trimmed code (model, stretch) | at least -2 dBm | 6.54 dBm | -0.71 dBm, slow | met |

Trim over the corners, from the trim bench of the same run (27 C and 1.5 V, extracted). The
gains at codes 0 and 15 are the smaller direction's, and the balance is forward less reverse
gain at the trimmed code of each sample:

| corner | trimmed code, nominal and over 8 samples | gain at code 0 | gain at code 15 | step max | span | balance over samples |
|---|---|---|---|---|---|---|
| tt | 10, 10 to 11 | 5.45 dB | 10.04 dB | 0.43 dB | 4.59 dB | -0.17 to +0.16 dB |
| slow | 13, 12 to 13 | 5.24 dB | 9.39 dB | 0.41 dB | 4.15 dB | -0.16 to +0.13 dB |
| fast | 9, 9 to 10 | 5.53 dB | 10.57 dB | 0.45 dB | 5.04 dB | -0.18 to +0.18 dB |

The smallest step between adjacent codes at slow, 85 C and 1.425 V is 0.166 dB, against
0.169 dB at slow and 27 C, so no step there falls under half its 27 C value. Each stage draws
3.69 mA in both directions at tt at the trimmed code, hot (`stage_fwd_ma` and `stage_rev_ma`
of the S-parameter bench).

The design margins asked of the redesign, against the same run: the trimmed code lies at 10
to 11 at tt (asked: 5 to 10) and 9 to 13 at every locked corner and sample (asked: 2 to 13);
the span is at least 4.06 dB, and 3.88 dB in one slow sample of the present commit (asked:
4.3 dB), and the step at most 0.46 dB (asked: 0.45 dB);
the direction balance stays within -0.18 to +0.18 dB (asked: +/-0.35 dB). The design failure
notes give the trade between step and span. The crossed corners and their figures are in
`doc/crossed_corners.md`. Two crossings still miss a trim row and stand in `signoff/pending`.

The drawn core passes its own sign-off, `signoff run signoff/core.toml`, on the layout of the
present commit (run while drawing it): zero DRC errors, an LVS match of 145 devices, and
13.56 mW of supply power on the extracted core at code 15 (forward, tt). The clean-clone run of
a6524ca stopped before the core's sign-off, because the macro's run failed on the stale
pending row.

The clean-clone CI run of a6524ca took about 55 minutes of wall time on 8 cores, 3123 s of it
in the macro's specification rows and 213 s in its faults, against the 25 minutes asked. Every
MOS finger of the flat extracted core is a device of its own, and that core had 318 MOS. The
present core draws the headers, the bank and the steering pfets in longer fingers and has
212 MOS, which made a trim search at tt 37 % shorter in a side-by-side run (98 s of CPU against
156 s) and the power bench 36 % shorter. Its clean-clone CI run took 60 minutes of wall time
and 224 core-minutes of user time, but it shared the machine with `make crossed` and another
sign-off run, so only the core-minutes say much: 3453 s of the run went to the macro's
specification rows and 135 s to its faults. The longest runs are the toggle benches (21 to 26 minutes a
corner on the 318-MOS core), the swing benches and the 16 searches of slow mismatch samples.
On 2 cores the 224 core-minutes would take close to the 2 hours that CI allows; this is an
estimate from the run above, not a run, and it is the first thing to mend.

## Use

The main bench, the S-parameters of one direction at the trimmed code:

    make bench CORNER=tt DIR=forward

The tests and the whole sign-off, as CI runs them:

    make check

`make netlist` builds the leaf netlists from xschem, `make trim CORNER=slow SEED=3` runs the
trim picker and holds its code at the corner's own supply and temperature. Both run on the
extracted core, as sign-off does, unless `CORE=schematic` is given.

`make crossed` runs the control, trim, DAC sweep, S-parameter, stability, power and swing
benches once at each of the crossed corners in `bidiramp/corners.py` (slow at high supply, fast
at low supply, and transistors of one corner with passives of the other) on the extracted core,
three runs at a time. These corners are outside sign-off and CI. The table goes to
`build/crossed/crossed_corners.md`, and the last one is kept in `doc/crossed_corners.md`.

The sign-off bench `dac` (`python3 -m bidiramp.trim sweep`) gives the gain of every code at
the run's own supply and temperature without a search, with the smallest signed step between
adjacent codes (`step_min_db`), which sign-off holds at 0 dB or more at slow, 85 C and 1.425 V.

`make model` compiles the Verilog-A model, `model/bidiramp.va`, with OpenVAF into
`build/model/bidiramp.osdi`. The model has the macro's pins, a two-port for each direction
fitted to the transistors from 0.5 to 60 GHz, the gain of every code at 16 GHz and a saturating
transfer with the transistors' output P1dB. Its fitted cards for tt, slow and fast are in
`model/cards/`, and `doc/datasheet.rst` shows how to use it. Sign-off fits it again at every
corner (bench `model`, `python3 -m bidiramp.model`) and compares it with the extracted core.

`make sweeps` runs the longer grids at tt, slow and fast on the extracted core: the gain at
16 GHz of every code in both directions at -40, 27 and 85 C and 1.425, 1.5 and 1.575 V, the
trim picker at 27 C and 1.5 V, and the S-parameters from 1 to 60 GHz at codes 0, 15 and the
trimmed code at each corner's own supply and temperature. It also fits the model at each
corner, writes its card to `model/cards/`, fits the slope of its compression limit to the
transistors at codes 0 and 15, checks it at one more code, and takes the output P1dB of every
code from it. Three ngspice runs go at a time (`SWEEPS_JOBS`) for the grids, for about 21
minutes, and the model runs take about 15 minutes before them, outside sign-off and CI. The
results are kept in `doc/sweeps/` and summarised in `doc/sweeps.rst`. The committed
results and the model cards in `model/cards/` were made on the bias before its redesign and
have not been run again on the present core. A point whose simulation
fails stays there with its reason, and the command then exits with status 1.

`make datasheet LABEL='commit abc1234, 2026-12-20'` writes the results, trim and model tables
of `doc/datasheet.rst` from the figures of a sign-off run (`build/signoff/bidiramp` unless
`SIGNOFF_RUN` is given).

`make layout` draws the core with `layout/bda_core.tcl` into `build/layout/bda_core.gds`.
`signoff run signoff/core.toml` checks the drawn core alone: DRC, LVS against the netlist that
`make core-netlist` writes, a capacitance-only extraction and the supply power on the extracted
core. The device sizes sit in one table at the top of the script, in the schematics' terms.

## Pins

| pin | kind | meaning |
|---|---|---|
| RFA, RFB | RF, 50 ohm | ports, 15 fF pad each, DC-blocked inside |
| VDD, VSS | supply | 1.425 to 1.575 V |
| DIR | 1.5 V CMOS input | high: A to B (forward), low: B to A (reverse) |
| EN | 1.5 V CMOS input | high: active, low: idle with both stages off |
| CODE[3:0] | 1.5 V CMOS inputs | trim code, binary, CODE[3] is the MSB |
| IPTAT | current | bias reference, 50 uA at 27 C proportional to absolute temperature, drawn out of the pin |

## Tools

The flow needs ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, netgen and KLayout, the
IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for `make plots`), and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, and the
macro is not signed off yet.
