bidiramp datasheet
==================

Switchless bidirectional amplifier, 8 to 24 GHz, 9 dB either way, IHP SG13G2, 1.425 to
1.575 V, -40 to 85 C.

Design
------

bidiramp sits in the common leg of a half-duplex phased-array transceiver, between two
50 ohm blocks that take turns as source and load. Two common-emitter stages of 10 npn13G2
units each sit antiparallel between the port nodes. The pin DIR selects one of them: its
sg13_hv pfet header supplies its collector through the output port's shunt inductor, and the
bias mirror steers the reference current into its base bias, while the other stage has its
header and its base bias off. The same two pins therefore amplify RFA to RFB (forward, DIR
high) or RFB to RFA (reverse, DIR low) with no switch in the signal path. A transistor-level
control block decodes DIR and EN with break-before-make, so that the two stages never carry
current together.

Each port has a 15 fF pad, a series inductor, a MIM DC block, and a shunt inductor with a de-Q
resistor that is the collector load of one stage and the input shunt of the other. The emitter
strap of each stage returns to ground through an estimated 12 pH. A 5 ohm base stop in series
with each base cap holds Rollett K above 1 at the highest code. The bias mirror copies the
external PTAT reference into a fixed bank and 15 DAC units. The bank and every unit whose bit
is clear are steered into the reference array of the active stage, which runs at the stage
units' current density, so the code-0 current is a ratio of array sizes. Each unit whose bit
is set enters the same array through a 150 ohm resistor from the stage's bias node instead,
so each code step raises the stage current by a nearly fixed ratio and the gain by 0.2 to 0.46
dB. The code is chosen in production at 27 C and 1.5 V by the trim picker, the code whose
worse direction lies nearest 9 dB at 16 GHz, and held over supply and temperature.

The core (both stages, both headers, the bias and the DAC) is drawn as 76.4 by 384.0 um, with
the two stages a half-turn of each other about the core's centre, so that both directions see
the same parasitics. Every figure below comes from the extracted core (capacitance only) with
the control block as a schematic leaf and every npn13G2 self-heating, unless it is marked as
the model's.

Pins
----

=========  ====================  ======================================================
pin        kind                  use
=========  ====================  ======================================================
RFA, RFB   RF, 50 ohm            ports, DC-blocked inside, 15 fF pad each
VDD, VSS   supply                1.425 to 1.575 V
DIR        1.5 V CMOS input      high: RFA to RFB (forward), low: RFB to RFA (reverse)
EN         1.5 V CMOS input      high: active, low: idle with both stages off
CODE[3:0]  1.5 V CMOS inputs     trim code, binary, CODE3 is the MSB
IPTAT      reference current     50 uA at 27 C, proportional to absolute temperature,
                                 drawn out of the pin by an external sink
=========  ====================  ======================================================

The IPTAT pin sits at the voltage of the mirror input: 0.40 V at the slow corner (-40 C,
1.425 V), 0.53 V at tt and 0.66 V at fast, with 50 uA at 27 C (model bench of the clean-clone CI run of commit 2936778).
The external reference must hold its current with only 0.40 V across it at the slow corner,
so a sink that needs more compliance should run from a negative rail.

Operating conditions
--------------------

Power, settling and P1dB are from the clean-clone CI run of commit bed642e on 2026-12-24, whose full results follow.

======================  ==========================================================
supply                  1.425 to 1.575 V, 11.84 mW at code 15 (typical)
temperature             -40 to 85 C
reference               50 uA PTAT at 27 C on IPTAT
control inputs          DIR, EN, CODE[3:0], driven between VSS and VDD
direction change        within 1 dB of the final gain in 6.8 ns (slow), 5.8 ns (tt)
ports                   50 ohm source and load, output P1dB at 16 GHz -0.68 dBm (slow, model)
======================  ==========================================================

.. begin generated results

.. Written by python3 -m bidiramp.datasheet (make datasheet) from the clean-clone CI run of commit bed642e, 2026-12-24.

Results
-------

Every figure of the sign-off run (the clean-clone CI run of commit bed642e, 2026-12-24), each over the corners and, where the row
asks for it, the 8 mismatch samples of each corner. The sign-off report of that run
judges each row against its limit, and this table gives the spread. Where the source
reads extracted, the run simulated the extracted core with the control block as a
schematic leaf, which is why the report itself labels those rows as schematic.

======================================================================================================================================================  ===============  ======================================  ======================================  ================
figure                                                                                                                                                  limit            least (where)                           greatest (where)                        source
======================================================================================================================================================  ===============  ======================================  ======================================  ================
trimmed S21 at 16 GHz, A to B, at each process corner, 27 C, 1.5 V (extracted)                                                                          8.5 to 9.5 dB    8.92 (tt temp=27 vdd=1.5)               9.03 (slow temp=27 vdd=1.5)             extracted
trimmed S12 at 16 GHz, B to A, at each process corner, 27 C, 1.5 V (extracted)                                                                          8.5 to 9.5 dB    8.93 (tt temp=27 vdd=1.5)               9.05 (slow temp=27 vdd=1.5)             extracted
trimmed S21 at 16 GHz, A to B, every mismatch sample at every process corner, 27 C, 1.5 V (extracted)                                                   8.5 to 9.5 dB    8.85 (tt temp=27 vdd=1.5 sample 6)      9.26 (fast temp=27 vdd=1.5 sample 1)    extracted
trimmed S12 at 16 GHz, B to A, every mismatch sample at every process corner, 27 C, 1.5 V (extracted)                                                   8.5 to 9.5 dB    8.74 (tt temp=27 vdd=1.5 sample 1)      9.23 (fast temp=27 vdd=1.5 sample 6)    extracted
largest gain change between adjacent codes, either direction, 16 GHz, 27 C, 1.5 V                                                                       at most 0.5 dB   0.41 (slow temp=27 vdd=1.5)             0.453 (fast temp=27 vdd=1.5)            extracted
largest gain change between adjacent codes, every mismatch sample, 16 GHz, 27 C, 1.5 V                                                                  at most 0.5 dB   0.397 (slow temp=27 vdd=1.5 sample 7)   0.463 (fast temp=27 vdd=1.5 sample 3)   extracted
gain at code 15 less gain at code 0, the smaller direction, 16 GHz, 27 C, 1.5 V                                                                         at least 4 dB    4.16 (slow temp=27 vdd=1.5)             5.06 (fast temp=27 vdd=1.5)             extracted
gain at code 15 less gain at code 0, every mismatch sample, 16 GHz, 27 C, 1.5 V                                                                         at least 4 dB    3.88 (slow temp=27 vdd=1.5 sample 7)    5.13 (fast temp=27 vdd=1.5 sample 5)    extracted
S21 at 16 GHz with the code trimmed at 27 C and 1.5 V, over supply and temperature (extracted)                                                          7.5 to 10.5 dB   8.52 (tt temp=85 vdd=1.425)             9.45 (slow temp=-40 vdd=1.575)          extracted
S12 at 16 GHz with the code trimmed at 27 C and 1.5 V, over supply and temperature (extracted)                                                          7.5 to 10.5 dB   8.54 (tt temp=85 vdd=1.425)             9.47 (slow temp=-40 vdd=1.575)          extracted
lowest S21 from 8 to 24 GHz, forward (extracted)                                                                                                        at least 4 dB    6.06 (slow)                             6.36 (fast)                             extracted
lowest S12 from 8 to 24 GHz, reverse (extracted)                                                                                                        at least 4 dB    6.07 (slow)                             6.38 (fast)                             extracted
highest \|S11\| from 8 to 24 GHz, forward (extracted)                                                                                                   at most -6 dB    -7.65 (fast)                            -6.86 (slow)                            extracted
highest \|S22\| from 8 to 24 GHz, forward (extracted)                                                                                                   at most -6 dB    -8.77 (fast)                            -7.58 (slow)                            extracted
highest \|S11\| from 8 to 24 GHz, reverse (extracted)                                                                                                   at most -6 dB    -8.61 (fast)                            -7.44 (slow)                            extracted
highest \|S22\| from 8 to 24 GHz, reverse (extracted)                                                                                                   at most -6 dB    -7.78 (fast)                            -6.98 (slow)                            extracted
highest reverse transmission \|S12\| from 8 to 24 GHz while forward is active (extracted)                                                               at most -15 dB   -18.86 (fast)                           -17.60 (slow)                           extracted
highest reverse transmission \|S21\| from 8 to 24 GHz while reverse is active (extracted)                                                               at most -15 dB   -18.86 (fast)                           -17.60 (slow)                           extracted
half the peak-to-peak group delay from 8 to 24 GHz, forward (stretch)                                                                                   at most 10 ps    15.52 (fast)                            16.90 (slow)                            extracted
half the peak-to-peak group delay from 8 to 24 GHz, reverse (stretch)                                                                                   at most 10 ps    15.52 (fast)                            16.90 (slow)                            extracted
noise figure at 16 GHz, A to B, 50 ohm source (extracted)                                                                                               at most 6 dB     4.26 (slow)                             5.48 (fast)                             extracted
noise figure at 16 GHz, B to A, 50 ohm source (extracted)                                                                                               at most 6 dB     4.25 (slow)                             5.47 (fast)                             extracted
lowest Rollett K from 1 to 60 GHz, forward, codes 0 and 15                                                                                              at least 1       1.15 (slow)                             1.41 (fast)                             extracted
lowest Rollett K from 1 to 60 GHz, reverse, codes 0 and 15                                                                                              at least 1       1.14 (slow)                             1.40 (fast)                             extracted
lowest Rollett K from 1 to 60 GHz, idle (EN low)                                                                                                        at least 1       6.08 (slow)                             7.90 (fast)                             extracted
highest \|S11 S22 - S12 S21\| from 1 to 60 GHz, forward, codes 0 and 15                                                                                 at most 1        0.876 (slow)                            0.913 (fast)                            extracted
highest \|S11 S22 - S12 S21\| from 1 to 60 GHz, reverse, codes 0 and 15                                                                                 at most 1        0.876 (slow)                            0.913 (fast)                            extracted
highest \|S11 S22 - S12 S21\| from 1 to 60 GHz, idle (EN low)                                                                                           at most 1        0.963 (slow)                            0.971 (fast)                            extracted
from the DIR edge to the forward gain at 16 GHz staying within 1 dB of final (transistors)                                                              at most 10 ns    5.06 (fast)                             6.78 (slow)                             extracted
from the DIR edge to the reverse gain at 16 GHz staying within 1 dB of final (transistors)                                                              at most 10 ns    4.74 (fast)                             6.44 (slow)                             extracted
largest peak-to-peak voltage at either port over the last 5 ns of an undriven window after each toggle (transistors)                                    at most 1 mV     0.00977 (slow)                          0.0112 (fast)                           extracted
settled 16 GHz tone gain A to B after a toggle, whole circuit at the trimmed code (transistors)                                                         7.5 to 10.5 dB   8.75 (tt)                               8.75 (tt)                               extracted
settled 16 GHz tone gain B to A after a toggle, whole circuit at the trimmed code (transistors)                                                         7.5 to 10.5 dB   8.82 (tt)                               8.82 (tt)                               extracted
settled 16 GHz tone gain A to B after a toggle, whole circuit at the trimmed code (transistors)                                                         7.5 to 10.5 dB   8.68 (fast)                             9.14 (slow)                             extracted
settled 16 GHz tone gain B to A after a toggle, whole circuit at the trimmed code (transistors)                                                         7.5 to 10.5 dB   8.76 (fast)                             9.22 (slow)                             extracted
mean emitter current of the idle npn13G2 with -11 dBm available at 16 GHz on the active input, code 15                                                  at most 1 uA     0.0709 (tt)                             0.231 (fast)                            extracted
peak collector-emitter voltage of the active npn13G2 under the same drive, below the kit's minimum BVcbo (base held at low impedance)                   at most 3.8 V    1.59 (slow)                             1.78 (fast)                             extracted
peak reverse emitter-base voltage of the idle npn13G2 under the same drive, below the kit's minimum BVebo                                               at most 1 V      0.276 (slow)                            0.311 (fast)                            extracted
supply power, forward, code 15, from a transient (schematic)                                                                                            at most 27 mW    11.80 (tt)                              11.80 (tt)                              extracted
supply power, reverse, code 15, from a transient (schematic)                                                                                            at most 27 mW    11.84 (tt)                              11.84 (tt)                              extracted
model S21 and S12 at 16 GHz against the transistors, at the trimmed code, larger direction                                                              at most 0.5 dB   0.001 (slow)                            0.0058 (fast)                           model, extracted
output 1 dB compression at 16 GHz at the trimmed code, lower direction (model) (stretch)                                                                at least -2 dBm  -0.68 (slow)                            8.21 (fast)                             model
largest current that both stages carry at the same time during either handover, averaged over one tone period (transistors)                             at most 10 uA    2.22 (fast)                             2.99 (slow)                             extracted
old ON_F below 10 % to new ON_R above 10 %, 100 fF loads (transistors)                                                                                  at least 0.4 ns  0.955 (fast)                            1.34 (slow)                             extracted
old ON_R below 10 % to new ON_F above 10 %, 100 fF loads (transistors)                                                                                  at least 0.4 ns  0.934 (fast)                            1.33 (slow)                             extracted
DIR at 50 % to ON_F at 90 %, 100 fF loads (transistors)                                                                                                 at most 3 ns     1.99 (fast)                             2.68 (slow)                             extracted
DIR at 50 % to ON_R at 90 %, 100 fF loads (transistors)                                                                                                 at most 3 ns     1.76 (fast)                             2.44 (slow)                             extracted
largest of min(ON_F, ON_R) over both toggles and an EN low window (transistors)                                                                         at most 0.15 V   0.00214 (slow)                          0.00229 (fast)                          extracted
smallest gain step between adjacent codes, both directions, slow corner at 85 C and 1.425 V (extracted)                                                 at least 0 dB    0.167 (slow temp=85 vdd=1.425)          0.167 (slow temp=85 vdd=1.425)          extracted
S21 at 16 GHz with the code trimmed at 27 C and 1.5 V, held at 85 C and 1.425 V, every mismatch sample of the slow corner (extracted)                   7.5 to 10.5 dB   8.47 (slow temp=85 vdd=1.425 sample 6)  8.75 (slow temp=85 vdd=1.425 sample 1)  extracted
S12 at 16 GHz with the code trimmed at 27 C and 1.5 V, held at 85 C and 1.425 V, every mismatch sample of the slow corner (extracted)                   7.5 to 10.5 dB   8.38 (slow temp=85 vdd=1.425 sample 1)  8.71 (slow temp=85 vdd=1.425 sample 6)  extracted
largest difference of model and transistors in the active direction's transmission, 8 to 24 GHz, codes 3 and 12, both directions (model and extracted)  at most 0.5 dB   0.0371 (fast)                           0.0819 (slow)                           model, extracted
largest difference of model and transistors in S11, 8 to 24 GHz, codes 3 and 12, both directions (model and extracted)                                  at most 1 dB     0.0633 (tt)                             0.111 (slow)                            model, extracted
largest difference of model and transistors in S22, 8 to 24 GHz, codes 3 and 12, both directions (model and extracted)                                  at most 1 dB     0.0655 (tt)                             0.112 (slow)                            model, extracted
======================================================================================================================================================  ===============  ======================================  ======================================  ================

Trim steps
----------

Gain at 16 GHz in dB for every code at each corner, 27 C and 1.5 V, from the trim bench
of the same run (the clean-clone CI run of commit bed642e, 2026-12-24).

====  ======  ======  ========  ========  ========  ========
code  tt fwd  tt rev  slow fwd  slow rev  fast fwd  fast rev
====  ======  ======  ========  ========  ========  ========
0     5.43    5.44    5.22      5.24      5.50      5.52
1     5.86    5.88    5.63      5.65      5.95      5.97
2     6.28    6.29    6.02      6.03      6.39      6.41
3     6.67    6.69    6.39      6.40      6.81      6.83
4     7.05    7.07    6.73      6.75      7.21      7.23
5     7.41    7.42    7.06      7.07      7.60      7.62
6     7.74    7.76    7.36      7.38      7.97      7.98
7     8.06    8.08    7.65      7.66      8.32      8.34
8     8.37    8.38    7.92      7.93      8.65      8.67
9     8.65    8.67    8.17      8.19      8.97 *    8.99 *
10    8.92 *  8.93 *  8.41      8.42      9.27      9.29
11    9.17    9.19    8.63      8.65      9.56      9.58
12    9.41    9.42    8.84      8.85      9.83      9.85
13    9.63    9.64    9.03 *    9.05 *    10.09     10.11
14    9.84    9.85    9.22      9.23      10.33     10.35
15    10.03   10.05   9.39      9.40      10.56     10.57
====  ======  ======  ========  ========  ========  ========

The trimmed code of each corner is marked *. Step, span and direction balance (forward
less reverse gain at the trimmed code) at each corner:

- tt: code 10, largest step 0.43 dB, span 4.60 dB, balance -0.29 to +0.44 dB over 8 samples
- slow: code 13, largest step 0.41 dB, span 4.16 dB, balance -0.25 to +0.40 dB over 8 samples
- fast: code 9, largest step 0.45 dB, span 5.06 dB, balance -0.32 to +0.47 dB over 8 samples

Model against transistors
-------------------------

From the model bench of the same run (the clean-clone CI run of commit bed642e, 2026-12-24), at each corner's own supply and
temperature. The gain is the model's, forward then reverse, at the trimmed code. The
errors are the larger direction's, those at unfitted codes the largest from 8 to 24 GHz
at codes 3 and 12 in dB, and the P1dB the lower direction's. The IPTAT pin voltage is the
transistors' with the bench's reference sink.

======  ====  ==========  ===============  ================  =====================================  =================  =========
corner  code  gain (dB)   error at 16 GHz  error over codes  S21, S11, S22 error at unfitted codes  output P1dB model  IPTAT pin
======  ====  ==========  ===============  ================  =====================================  =================  =========
tt      10    8.91, 8.93  0.005 dB         0.017 dB          0.05, 0.06, 0.07 dB                    6.54 dBm           0.531 V
slow    13    9.30, 9.31  0.001 dB         0.018 dB          0.08, 0.11, 0.11 dB                    -0.68 dBm          0.404 V
fast    9     8.86, 8.88  0.006 dB         0.016 dB          0.04, 0.07, 0.07 dB                    8.21 dBm           0.664 V
======  ====  ==========  ===============  ================  =====================================  =================  =========

.. end generated results

Verilog-A model
---------------

``model/bidiramp.va`` is a behavioural model of the whole macro with the same pins, for system
simulations such as four macros cascaded with attenuators and phase shifters. ``make model``
compiles it with OpenVAF into ``build/model/bidiramp.osdi``. Each corner has a fitted card in
``model/cards/`` (``bidiramp_tt.spice``, ``bidiramp_slow.spice``, ``bidiramp_fast.spice``),
written by the model bench, ``python3 -m bidiramp.model --corner CORNER``, on the present core
at that corner's own supply and temperature. Sign-off fits the model afresh at every corner. A
card is used in ngspice as follows::

    .control
    pre_osdi build/model/bidiramp.osdi
    .endc
    .include model/cards/bidiramp_tt.spice
    N1 RFA RFB VDD VSS DIR EN CODE3 CODE2 CODE1 CODE0 IPTAT bidiramp_fit

For each direction the model holds the macro's two-port at codes 0, 5, 10 and 15, each fitted
from 0.5 to 60 GHz by vector fitting with fourteen poles common to every code and term, which
it realises as seven second-order sections driven by each port voltage. Between those codes it
takes the two-ports in straight lines, so port match, isolation and bandwidth change with the
code as the transistors' do. A transfer scale for each code then sets its gain at 16 GHz to
the transistors'. The scale is solved on the transistors' own two-ports taken between the
fitted codes in the same way, so it stays within about 0.1 % of 1 and the fit's error at
16 GHz stays in the comparison. The transfer current passes a tanh limiter, whose limit at
each fitted code and at the trimmed code is set so that the model's output P1dB at 16 GHz
equals the transistors' at that code. The limit is taken between the fitted codes in straight
lines and bent towards the trimmed code's own value between the two fitted codes around it,
because at the slow corner the output P1dB falls by 6 dB from code 10 to code 13 and then
flattens. DIR and EN blend the
two directions and switch the transfer term through smooth steps of 50 mV, and CODE[3:0] are
read as smooth bits. The supply current is a straight line in code for each direction, with
its idle value when EN is low, and IPTAT is a resistor to VDD that gives the pin's voltage at
the reference current. ``model/bidiramp.va`` is written by ``python3 -m bidiramp.va``, which
also holds the same equations in Python for the fit.

Sign-off compares the model with the transistors at codes 3 and 12, which the fit never sees,
from 8 to 24 GHz in both directions (rows model_codes, model_codes_s11 and model_codes_s22).

The model has no noise and no thermal or bias transient after a direction change (it switches
in the time of its control edges). Between the fitted and trimmed codes its output P1dB can
miss the transistors' by several tenths of a dB (0.66 dB low at tt and code 12). Its
compression comes from the forward direction alone,
since the two stages are drawn alike, and it has one compression law: at the slow corner the
transistors lose about 1 dB softly and then hold their gain until a hard limit, which the
single tanh does not follow beyond its P1dB.

.. image:: model_tt.png

Model (dashed) against the extracted transistors at the typical corner, forward, at code 10,
which the fit uses, and at code 12, which it does not, from ``make plots``.

Sweeps
------

``make sweeps`` records what is too long for CI: the gain of every code over the supply and
temperature grid, the S-parameters from 1 to 60 GHz at codes 0, the trimmed code and 15, and the
output P1dB of every code from the model. Its results and failures are in ``doc/sweeps/`` with
their summary in ``doc/sweeps.rst``. Those results, the output P1dB from the earlier model fitted
at one code among them, were made on the bias before its redesign and have not been run again on
the present core.

Make targets
------------

Besides ``make bench`` and ``make check`` in the README, the Makefile has these targets. They
run on the extracted core, as sign-off does, unless ``CORE=schematic`` is given.

==========================  ===================================================================
target                      what it does
==========================  ===================================================================
``make netlist``            leaf netlists from xschem
``make layout``             the core drawn by ``layout/bda_core.tcl`` into
                            ``build/layout/bda_core.gds``; ``signoff run signoff/core.toml``
                            then checks it alone (DRC, LVS, extraction, supply power)
``make wide-space``         the kit's rule Mn.e on Metal2 to Metal5 of the drawn core: 0.24 um
                            beside a line wider than 0.39 um over a run of more than 1.0 um,
                            which the sign-off's DRC does not report; ``make check`` runs it
``make trim CORNER=slow``   the trim picker's short search, its code held at the corner's
``SEED=3``                  own supply and temperature
``make model``              ``model/bidiramp.va`` compiled by OpenVAF into
                            ``build/model/bidiramp.osdi``
``make crossed``            the control, trim, hold, DAC sweep, S-parameter, stability, power
                            and swing benches at each crossed corner of
                            ``bidiramp/corners.py``, three runs at a time, into
                            ``build/crossed/crossed_corners.md`` (kept in
                            ``doc/crossed_corners.md``)
``make sweeps``             the gain of every code over supply and temperature, the
                            S-parameters to 60 GHz, the model's card of each corner in
                            ``model/cards/`` and the output P1dB of every code, into
                            ``doc/sweeps/`` and ``doc/sweeps.rst``; a failed point stays
                            there with its reason and makes the target fail
``make plots``              the plots of this page, from typical-corner runs
``make datasheet``          the generated tables of this page from a sign-off run
                            (``LABEL='commit abc1234, 2026-12-20'``, ``SIGNOFF_RUN``)
==========================  ===================================================================

Main curves
-----------

.. image:: sparam_tt.png

S-parameters at the trimmed code in both directions at the typical corner, from ``make plots``.

.. image:: trim_tt.png

Gain at 16 GHz for every code at the typical corner, from the trim search of ``make plots``.

.. image:: toggle_tt.png

Base bias nodes and collector currents of both stages while DIR toggles at 2, 22, 42 and 57 ns
with a 16 GHz tone until 42 ns, from ``make plots`` on the present core. The old stage is off
about 4 ns after the edge, because each ONB line now drives the bias cell's 880 um of steering
gate, and the new one starts cold and settles within 1 dB in 5.8 ns.

.. image:: layout_core.png

The drawn core from ``make layout-plot``: the two stages a half-turn of each other about the
centre, the two directions' reference arrays in one common-centroid block, the mirror and the
DAC unit cells, and the two header decoupling caps at the ends.
