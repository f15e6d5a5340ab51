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
`layout/bda_core.tcl`, as 73.6 by 301.9 um with the two stages a half-turn of each other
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
`bash .ci/run` made on a clean clone of commit 2936778 on 2026-12-20; that run's
`build/signoff/bidiramp/spec/table.md` holds every row, and `doc/datasheet.rst` gives each
row's spread with its corner and source, the trim steps per corner and the model against the
transistors, all from the same run. It ends in SIGNOFF OPEN with 44 of 45 items met; the open
item stands in `signoff/pending`.

| row | limit | tt | worst of tt, slow, fast and samples | status |
|---|---|---|---|---|
| trimmed gain at 16 GHz, forward and reverse | 8.5 to 9.5 dB | 9.08 dB (code 13) | 8.66 dB, fast sample 6; 9.48 dB, fast sample 7 | met |
| largest step between adjacent codes | at most 0.5 dB | 0.42 dB | 0.47 dB, fast sample 2 | met |
| gain span, code 0 to code 15 | at least 4 dB | 4.84 dB | 4.02 dB slow; 3.90 dB, slow sample 7 | met; samples pending |
| trimmed code held over supply and temperature | 7.5 to 10.5 dB | 8.25 to 9.50 dB | 7.86 dB, slow at 85 C and 1.425 V | met |
| lowest gain, 8 to 24 GHz | at least 4 dB | 6.41 dB | 6.21 dB, slow | met |
| highest S11 and S22, 8 to 24 GHz | at most -6 dB | -6.62 dB | -6.37 dB, slow (24 GHz) | met |
| inactive-direction transmission, 8 to 24 GHz | at most -15 dB | -17.5 dB | -16.9 dB, slow | met |
| noise figure at 16 GHz | at most 6 dB | 4.50 dB | 4.98 dB, fast | met |
| Rollett K, 1 to 60 GHz, codes 0 and 15 and idle | at least 1 | 1.16 | 1.04, slow | met |
| magnitude of delta, 1 to 60 GHz | at most 1 | 0.97 | 0.97, fast | met |
| toggle settling to 1 dB, forward and reverse | at most 10 ns | 6.2, 6.0 ns | 8.1, 7.8 ns, slow | met |
| port ringing after a toggle, undriven | at most 1 mV | 0.009 mV | 0.047 mV, slow | met |
| current both stages carry at once in a handover | at most 10 uA (own row) | 2.7 uA | 3.0 uA, slow | met |
| toggled tone gain, whole macro (function rows) | 7.5 to 10.5 dB | 8.85, 8.92 dB | 8.61 dB, fast | met |
| control dead time, both orders | at least 0.4 ns (own row) | 1.08 ns | 0.93 ns, fast | met |
| DIR to new ON at 90 % | at most 3 ns (own row) | 2.25 ns | 2.68 ns, slow | met |
| idle stage current at -11 dBm, code 15 | at most 1 uA | 0.12 uA | 0.15 uA, slow | met |
| peak Vce of the active stage | at most 3.8 V | 1.68 V | 1.76 V, fast | met |
| peak reverse Veb of the idle stage | at most 1 V | 0.28 V | 0.28 V, fast | met |
| supply power, code 15 | at most 27 mW | 6.93 mW | (typical only) | met |
| group delay, half peak-to-peak (stretch) | at most 10 ps | 15.4 ps | 16.1 ps, slow | stretch, missed |
| model S21 against the transistors at 16 GHz, trimmed code (model and extracted) | at most 0.5 dB | 0.003 dB | 0.005 dB, slow | met |
| output P1dB at 16 GHz, trimmed code (model, stretch) | at least -2 dBm | 6.79 dBm | 0.30 dBm, slow | met |

The drawn core passes its own sign-off, `signoff run signoff/core.toml`, in the same run:
zero DRC errors, an LVS match of 142 devices, and 7.49 mW of supply power on the extracted
core at code 15.

Trim over the corners, from the trim bench of the same run (27 C and 1.5 V, extracted):

| corner | trimmed code, nominal and over 8 samples | gain at code 0 | gain at code 15 | step max | span |
|---|---|---|---|---|---|
| tt | 13, 12 to 13 | 4.70 dB | 9.55 dB | 0.42 dB | 4.84 dB |
| slow | 13, 12 to 13 | 5.39 dB | 9.42 dB | 0.37 dB | 4.02 dB |
| fast | 14, 13 to 14 | 3.64 dB | 9.28 dB | 0.46 dB | 5.64 dB |

Each stage draws 3.43 mA in both directions at tt at the trimmed code, hot (`stage_fwd_ma` and
`stage_rev_ma` of the S-parameter bench). The toggle settles within 1 dB in 8.1 ns at the slow
corner, which counts the thermal tail: the new stage starts cold and its gain 15 to 20 ns
after the edge, within 0.1 dB of hot, is the final value. At the slow corner |S11| at 24 GHz
is -6.37 dB on the extracted core (0.37 dB of margin, the highest point of the band) and
-8.18 dB on the schematic core without wire loads, whose highest point is -6.22 dB at 8 GHz
(`make bench CORE=schematic CORNER=slow`, trimmed code 9).

The design margins asked of the redesign are not all reached. Over every corner and sample
the trimmed code lies at 12 to 14 (asked: 5 to 10 at tt, 2 to 13 everywhere), the step stays
at or under 0.47 dB (asked: 0.45 dB), the span goes down to 3.90 dB (asked: 4.3 dB), |S11|
and |S22| reach -6.37 dB (asked: -6.5 dB) and K goes down to 1.04 (asked: 1.1). The design
failure notes give the cause, the spread between corners of the reference offset and of the
gain slope, and `doc/crossed_corners.md` a crossing of slow transistors with fast passives
that the bias cannot trim (listed in `signoff/pending`).

The whole CI run (`bash .ci/run` on a clean clone of commit 2936778, with the model bench and
the two circuit faults) took 1216 s of wall time and 130 core-minutes (7759 s of user time) on
8 cores. On 2 cores the same work would take about 65 minutes; this is an estimate from the
core-minutes, not a run. Two later clean-clone runs gave the same verdict and figures: 1443 s
and 157 core-minutes with the model bench listed first (commit 0833b8b), and 1390 s and 150
core-minutes with the bench order of 2936778 (commit 07dde91), so the run time varies by about
15 % between runs of the same work on this machine.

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
results are kept in `doc/sweeps/` and summarised in `doc/sweeps.rst`. A point whose simulation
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
