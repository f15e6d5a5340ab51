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
   IPTAT, CODE[3:0] --> [bda_bias: PTAT mirror, steered reference, DAC, reference arrays]
   DIR, EN          --> [bda_ctrl: break-before-make] --> ON_F, ONB_F, ON_R, ONB_R
```

Each stage is 10 separate npn13G2 units, few enough that 9 dB sits low on the stage's gain
curve, where the trim has slope to work with. The collector of each stage sits on the port
node of its output, and that node is fed from the stage's header through the port inductor
L_p, so one inductor and one de-Q resistor per port serve as collector load for one stage and
input shunt for the other. The emitters return to ground through the drawn strap and a via
stack (12 pH, estimated by hand). The bias mirror copies the 50 uA PTAT reference into one
0.48 mA bank, which a pfet pair steers into the 30-unit reference array of the active stage.
The DAC current is steered by nfets into that array's 125 ohm emitter resistor, so each LSB
raises the reference by 2.1 mV at 27 C and multiplies the stage current by a nearly fixed
ratio. The control block decodes DIR and EN into ON_F and ON_R with an interlock: a side may
turn on only when the other side's predriver and ONB output both read off, DIR is at its
level and EN is high, which gives a dead time of 0.9 to 1.3 ns over the corners.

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

Typical corner (tt, 1.5 V, 27 C), schematic netlists with estimated wire loads, from the
sign-off run `signoff run signoff/bidiramp.toml` that `bash .ci/run` made on a clean clone on
2026-12-19. The core is drawn now (`doc/layout_core.png`) and passes its own sign-off, but
these rows still run on the schematic core, so no figure here is extracted. Figures at the
slow and fast corners and over mismatch are in that run's
`build/signoff/bidiramp/spec/table.md`; every row that misses at any corner is listed in
`signoff/pending`.

| row | limit | tt | worst of tt, slow, fast | status |
|---|---|---|---|---|
| trimmed gain at 16 GHz, forward and reverse | 8.5 to 9.5 dB | 9.07 dB (code 13) | 8.96 dB, slow | met |
| the same, 8 mismatch samples per corner | 8.5 to 9.5 dB | | 8.85 dB, fast sample 1 | met |
| forward minus reverse gain at the trimmed code | (finding 1) | 0.00 dB | -0.18 to +0.17 dB over the samples | printed |
| largest step between adjacent codes | at most 0.5 dB | 0.41 dB | 0.49 dB, fast sample 2 | met |
| gain span, code 0 to code 15 | at least 4 dB | 3.80 dB | 3.05 dB, slow sample 3 | pending |
| trimmed code held over supply and temperature | 7.5 to 10.5 dB | 8.51 to 9.41 dB | 8.09 dB, slow at 85 C and 1.425 V | met |
| lowest gain, 8 to 24 GHz | at least 4 dB | 6.56 dB | 6.21 dB, fast | met |
| gain, S11 and S22 at 8 GHz | (finding 4) | 6.90, -8.1, -10.6 dB | | printed |
| highest S11 and S22, 8 to 24 GHz | at most -6 dB | -6.58 dB | -6.18 dB, slow | met |
| inactive-direction transmission, 8 to 24 GHz | at most -15 dB | -17.9 dB | -17.4 dB, slow | met |
| noise figure at 16 GHz | at most 6 dB | 4.59 dB | 5.24 dB, fast | met |
| Rollett K, 1 to 60 GHz, codes 0 and 15 and idle | at least 1 | 1.39 | 1.27, slow | met |
| magnitude of delta, 1 to 60 GHz | at most 1 | 0.98 | 0.98, fast | met |
| toggle settling to 1 dB, forward and reverse | at most 10 ns | 5.7, 5.4 ns | 7.6, 7.4 ns, slow | met |
| port ringing after a toggle, undriven | at most 1 mV | 0.004 mV | 0.004 mV, fast | met |
| current both stages carry at once in a handover | at most 10 uA (own row) | 3.3 uA | 3.8 uA, slow | met |
| toggled tone gain, whole macro (function rows) | 7.5 to 10.5 dB | 9.00 dB | 8.82 dB, fast | met |
| control dead time, both orders | at least 0.4 ns (own row) | 1.09 ns | 0.93 ns, fast | met |
| DIR to new ON at 90 % | at most 3 ns (own row) | 2.25 ns | 2.68 ns, slow | met |
| idle stage current at -11 dBm, code 15 | at most 1 uA | 0.26 uA | 0.26 uA, tt | met |
| peak Vce of the active stage | at most 3.8 V | 1.62 V | 1.70 V, fast | met |
| peak reverse Veb of the idle stage | at most 1 V | 0.21 V | 0.21 V, tt | met |
| idle junction forward peak, output port node peak | (finding 6) | 0.20 V, 0.27 V | | printed |
| supply power, code 15 | at most 27 mW | 13.5 mW | (typical only) | met |
| group delay, half peak-to-peak (stretch) | at most 10 ps | 21.5 ps | 21.9 ps, slow | stretch, missed |
| model agreement, output P1dB (stretch) | 0.5 dB, -2 dBm | | | pending, no model yet |

The whole CI run (`bash .ci/run` on a clean clone, finding 7) took 294 s of wall time and
25 core-minutes on 8 cores, so about 13 minutes on 2 cores.

## Use

The main bench, the S-parameters of one direction at the trimmed code:

    make bench CORNER=tt DIR=forward

The tests and the whole sign-off, as CI runs them:

    make check

`make netlist` builds the leaf netlists from xschem, `make trim CORNER=slow SEED=3` runs the
trim picker and holds its code at the corner's own supply and temperature. Both run on the
extracted core, as sign-off does, unless `CORE=schematic` is given.

`make crossed` runs the control, trim, S-parameter, power and swing benches once at each of
the crossed corners in `bidiramp/corners.py` (slow at high supply, fast at low supply, and
transistors of one corner with passives of the other) on the extracted core, three runs at a
time for about 15 minutes. These corners are outside sign-off and CI. The table goes to
`build/crossed/crossed_corners.md`, and the last one is kept in `doc/crossed_corners.md`.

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

The flow needs ngspice 45 with the kit's OSDI models, xschem, Magic, netgen and KLayout, the
IHP SG13G2 kit under `PDK_ROOT`, Python 3 with numpy and pytest (matplotlib for `make plots`), and `signoff`, the
project's sign-off command. Only a `signoff run` whose last line reads `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, and the
macro is not signed off yet.
