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

Each stage is 16 separate npn13G2 units with its own emitter return (L_e, 22 pH). The
collector of each stage sits on the port node of its output, and that node is fed from the
stage's header through the port inductor L_p, so one inductor and one de-Q resistor per port
serve as collector load for one stage and input shunt for the other. The bias mirror copies
the 50 uA PTAT reference into one 0.25 mA bank, which a pfet pair steers into the reference
array of the active stage; the DAC current is steered by nfets into that array's 180 ohm
emitter resistor, so each LSB raises the reference by 3 mV at 27 C and multiplies the stage
current by a fixed ratio. The design and its changes from the plan are in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.rst`.

## Results

Typical corner (tt, 1.5 V, 27 C), schematic netlists with estimated wire loads, from the
sign-off run `signoff run signoff/bidiramp.toml` of 2026-12-19 (RESULTS_RUN). No layout is
drawn yet, so no figure is extracted. Figures at the slow and fast corners and over
mismatch are in that run's `build/signoff/bidiramp/spec/table.md`; every row that misses at
any corner is listed in `signoff/pending`.

RESULTS_TABLE

## Use

The main bench, the S-parameters of one direction at the trimmed code:

    make bench CORNER=tt DIR=forward

The tests and the whole sign-off, as CI runs them:

    make check

`make netlist` builds the leaf netlists from xschem, `make trim CORNER=slow SEED=3` runs the
trim picker and holds its code at the corner's own supply and temperature.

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

The flow needs ngspice 45 with the kit's OSDI models, xschem, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with numpy and pytest, and `signoff`, the project's sign-off command.
Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means
every failure is listed in `signoff/pending` and the macro is not signed off yet.
