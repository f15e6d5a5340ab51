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

Each stage is 10 npn13G2 units. The collector of each stage sits on the port node of its output,
fed from its header through the port's shunt inductor, so one inductor and de-Q resistor per
port serve as the collector load of one stage and the input shunt of the other. The bias mirror
copies the 50 uA PTAT reference into a fixed bank and fifteen DAC units, steered into the
14-unit reference array of the active direction, which runs at the stage units' current density,
so the code-0 current is set by the ratio of the arrays. The units whose code bit is set enter
that array through a 150 ohm rppd from the stage's bias node, so each LSB multiplies the stage
current by a nearly fixed ratio. The core (both stages, both headers and the bias with its DAC)
is drawn as 76.4 by 384.0 um and every row of the macro runs on its capacitance-only extraction,
with the control block as a schematic leaf and every npn13G2 self-heating. The Verilog-A model,
`model/bidiramp.va`, has the macro's pins, its two-ports fitted at codes 0, 5, 10 and 15 and its
compression at those codes and the trimmed one. `doc/datasheet.rst` has the design, pins,
model and every figure, `doc/design_review.rst` the review findings and `doc/failures.rst`
the design failures and the history of the sign-off runs.

![drawn core](doc/layout_core.png)

## Results

From `bash .ci/run` on a clean clone of commit bed642e (2026-12-24), alone on an 8-core machine:
1206 s of wall time and 131.5 core-minutes of user time (1.6 of system time). The 278 tests
passed, the check of the kit's wide-line space rule Mn.e, which the sign-off's DRC does not
report (`make wide-space`), found no violation on Metal2 to Metal5, the core's own sign-off
(`signoff/core.toml`: DRC, LVS of 145 devices, extraction, supply power) ended in SIGNOFF PASS,
and the macro's (`signoff/bidiramp.toml`) in SIGNOFF OPEN: 50 of its 51 rows met and both
planted circuit faults caught, with the one miss listed in `signoff/pending`. The macro is
therefore not signed off. Every row runs on the extracted core at tt (1.5 V, 27 C), slow (ss,
wcs, 1.425 V, -40 C) and fast (ff, bcs, 1.575 V, 85 C), the trim rows also over 8 mismatch
samples a corner. `doc/datasheet.rst` has every row's spread from the same run.

| row | limit | tt | worst over the corners and samples | status |
|---|---|---|---|---|
| trimmed gain at 16 GHz, forward and reverse | 8.5 to 9.5 dB | 8.92, 8.93 dB (code 10) | 8.74 dB, tt sample 1; 9.26 dB, fast sample 1 | met |
| largest step between adjacent codes | at most 0.5 dB | 0.43 dB | 0.46 dB, fast sample 3 | met |
| gain span, code 0 to code 15 | at least 4 dB | 4.60 dB | 4.16 dB slow; 3.88 dB, slow sample 7 | samples missed, pending |
| trimmed code held over supply and temperature | 7.5 to 10.5 dB | 8.52 to 9.29 dB | 8.52 dB, tt at 85 C and 1.425 V | met |
| held at slow, 85 C and 1.425 V, 8 samples (own rows) | 7.5 to 10.5 dB | | 8.38 dB, slow sample 1 | met |
| smallest step between codes at slow, 85 C and 1.425 V (own row) | at least 0 dB | | 0.167 dB | met |
| lowest gain, 8 to 24 GHz | at least 4 dB | 6.06 dB | 6.06 dB, slow | met |
| highest S11 and S22, 8 to 24 GHz | at most -6 dB | -7.26 dB | -6.86 dB, slow | met |
| inactive-direction transmission, 8 to 24 GHz | at most -15 dB | -18.1 dB | -17.6 dB, slow | met |
| noise figure at 16 GHz | at most 6 dB | 4.93 dB | 5.48 dB, fast | met |
| Rollett K, 1 to 60 GHz, codes 0 and 15 and idle | at least 1 | 1.27 | 1.14, slow | met |
| magnitude of delta, 1 to 60 GHz | at most 1 | 0.97 | 0.97, fast | met |
| toggle settling to 1 dB, forward and reverse | at most 10 ns | 5.8, 5.4 ns | 6.8, 6.4 ns, slow | met |
| port ringing after a toggle, undriven | at most 1 mV | 0.010 mV | 0.011 mV, fast | met |
| current both stages carry at once in a handover (own row) | at most 10 uA | 2.6 uA | 3.0 uA, slow | met |
| toggled tone gain, whole macro | 7.5 to 10.5 dB | 8.75, 8.82 dB | 8.68 dB, fast | met |
| control dead time, both orders (own row) | at least 0.4 ns | 1.08 ns | 0.93 ns, fast | met |
| DIR to new ON at 90 %, 100 fF loads (own row) | at most 3 ns | 2.25 ns | 2.68 ns, slow | met |
| idle stage current at -11 dBm, code 15 | at most 1 uA | 0.07 uA | 0.23 uA, fast | met |
| peak Vce of the active stage | at most 3.8 V | 1.69 V | 1.78 V, fast | met |
| peak reverse Veb of the idle stage | at most 1 V | 0.29 V | 0.31 V, fast | met |
| supply power, code 15 | at most 27 mW | 11.84 mW | (typical only) | met |
| group delay, half peak-to-peak (stretch) | at most 10 ps | 16.1 ps | 16.9 ps, slow | stretch, missed |
| model S21 at 16 GHz, trimmed code | at most 0.5 dB | 0.005 dB | 0.006 dB, fast | met |
| model S21, 8 to 24 GHz, codes 3 and 12 (own row) | at most 0.5 dB | 0.05 dB | 0.08 dB, slow | met |
| model S11 and S22, 8 to 24 GHz, codes 3 and 12 (own rows) | at most 1 dB | 0.07 dB | 0.11 dB, slow | met |
| output P1dB at 16 GHz, trimmed code (model, stretch) | at least -2 dBm | 6.54 dBm | -0.68 dBm, slow | met |

The trimmed code lies at 9 to 11 at tt and 8 to 13 over every corner and sample. Forward less
reverse gain at the trimmed code spans -0.32 to +0.47 dB over the samples of this core, against
a design target of +/-0.35 dB. The sign-off cost more than the 100 core-minutes and 20 minutes
aimed at; the design failure notes give its breakdown. `make crossed`, outside CI, still misses
two trim rows at two crossings of transistor and passive corners (`doc/crossed_corners.md`,
listed in `signoff/pending`).

## Use

The main bench, the S-parameters of one direction at the trimmed code:

    make bench CORNER=tt DIR=forward

The tests and the whole sign-off, as CI runs them:

    make check

The flow needs ngspice 45 with the kit's OSDI models, OpenVAF, xschem, Magic, netgen and
KLayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy, pytest and the klayout module
(matplotlib for `make plots`), and `signoff`, the project's sign-off command. Only a `signoff
run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure
is listed in `signoff/pending`. The other make targets are described in `doc/datasheet.rst`.